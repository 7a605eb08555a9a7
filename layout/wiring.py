"""Wiring capacitance of an extracted netlist, in total and net by net."""

import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(text):
    text = text.lower()
    if text.endswith("ff") or (text.endswith("f") and text[-2:-1].isalpha()):
        text = text[:-1]
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wiring(path):
    pairs = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        nets = tuple(sorted(words[1:3]))
        pairs[nets] = pairs.get(nets, 0.0) + farads(words[3])
    return pairs


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wiring.py EXTRACTED_NETLIST")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"wiring: {path} not found")
    pairs = wiring(path)
    for (first, second), value in sorted(pairs.items()):
        print(f"{first:>8} {second:<8} {value * 1e15:8.2f} fF")
    print(f"wiring_fF = {sum(pairs.values()) * 1e15:.2f}")


if __name__ == "__main__":
    main()
