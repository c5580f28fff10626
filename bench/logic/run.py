#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

# Paths stay relative to the project root, where make and signoff start, so a
# copy of the project never writes into the original.
ROOT = Path(__file__).parents[2]
SOURCES = [ROOT / "bench/logic/gaspar_cfg_tb.sv", ROOT / "rtl/gaspar_cfg.sv"]
FIGURES = ["failures", "reset_unknowns"]

# Guard against a hung simulator only; the bench itself ends by count.
HANG_SECONDS = 300


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    return 1


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "gaspar_cfg_tb.vvp"

    # COMPILE
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        return fail(f"iverilog exited with {compiled.returncode}")

    # SIMULATE
    try:
        run = subprocess.run(["vvp", "-n", image.name], cwd=work, capture_output=True, text=True,
                             timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        return fail(f"vvp still running after {HANG_SECONDS} s")
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    (work / "logic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return fail(f"vvp exited with {run.returncode}")

    # FIGURES
    # A run that stops early never prints its closing pair of lines.
    lines = run.stdout.strip().splitlines()[-len(FIGURES):]
    closing = [rf"{name} = \d+" for name in FIGURES]
    if len(lines) < len(FIGURES) or not all(map(re.fullmatch, closing, lines)):
        return fail("the run did not end with a 'failures = N' and a 'reset_unknowns = N' line")
    return 0


if __name__ == "__main__":
    sys.exit(main())
