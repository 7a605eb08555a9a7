"""Sequencer testbenches in Icarus, with their figures printed as name = number."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pa_sequencer.sv"
TESTBENCHES = {
    "pa_sequencer_tb": ["failures", "checks"],
    "pa_sequencer_reset_tb": ["unknown_outputs", "reset_checks"],
}
COUNTS = ["checks", "reset_checks"]
SHOWN_LINES = 20


class BenchError(Exception):
    pass


def run(argv, log):
    try:
        done = subprocess.run([str(word) for word in argv], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{argv[0]} did not start: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{argv[0]} exited with {done.returncode} ({' / '.join(tail)}); see {log}")
    return done.stdout


def figures(text, names, log):
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} lines '{name} = ...' in {log}, where one was expected")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise BenchError(f"'{name} = {lines[0]}' in {log} is not a count")
        found[name] = int(lines[0])
    return found


def simulate(folder, top):
    source = ROOT / "tb" / f"{top}.sv"
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", program, source, RTL], folder / f"{top}.compile.log")
    log = folder / f"{top}.log"
    text = run(["vvp", "-n", program], log)

    # Only the testbench's own findings go to the bench's log, never lines of the form name = value.
    findings = [line for line in text.splitlines() if line.startswith(("case ", "mismatch ", "unknown output "))]
    for line in findings[:SHOWN_LINES]:
        print(line)
    if len(findings) > SHOWN_LINES:
        print(f"and {len(findings) - SHOWN_LINES} more lines in {log}")
    return figures(text, TESTBENCHES[top], log)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for top in TESTBENCHES:
        results |= simulate(folder, top)
    for name, value in results.items():
        print(f"{name} = {value}")

    if empty := [name for name in COUNTS if results[name] == 0]:
        raise BenchError(f"{', '.join(empty)} is 0, so nothing was checked")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
