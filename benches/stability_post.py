"""Stability figures from the four-port S-parameters of the stability deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirouette_pa.records import figure_lines  # noqa: E402
from pirouette_pa.stability import stability_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("stability_post: SIGNOFF_DIR is not set")
    try:
        figures = stability_figures(Path(folder) / "stability_s.txt")
    except ValueError as error:
        sys.exit(f"stability_post: {error}")
    print("\n".join(figure_lines(figures)))


if __name__ == "__main__":
    main()
