#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

# ngspice adds up the CPU time of every analysis of the run in this line. A deck run from .control
# must end with `rusage time` to print it; a batch deck prints it by itself. Parsing the kit is not in it.
ANALYSIS_LINE = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")


class LogError(ValueError):
    pass


def analysis_seconds(text):
    """CPU seconds of every analysis of one ngspice run, from the last total that its log prints."""
    found = ANALYSIS_LINE.findall(text)
    if not found:
        raise LogError("the log has no 'Total analysis time' line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise LogError(f"unreadable analysis time {found[-1]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise LogError(f"analysis time {seconds} is not a time")
    return seconds


def main(arguments):
    if len(arguments) > 2:
        print("usage: ngspice_cpu.py [LOG]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("ngspice_cpu: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        seconds = analysis_seconds(path.read_text(errors="replace"))
    except (OSError, LogError) as error:
        print(f"ngspice_cpu: {path}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
