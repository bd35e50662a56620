#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# A deck calls this from its .control section (shell python3 $ROOT/benches/ngspice_cpu.py) after its
# analyses. ngspice's own "Total analysis time" is wall-clock time here, so the CPU time is read from
# the kernel's record of the ngspice process that started this one.
PROGRAM = "ngspice"
SEARCH_DEPTH = 4


class StatError(ValueError):
    pass


def parse_stat(text):
    """Command name, parent id and user plus system clock ticks of one /proc/PID/stat line."""
    head, separator, tail = text.rpartition(")")
    if not separator or "(" not in head:
        raise StatError(f"no command name in {text[:60]!r}")
    name = head.split("(", 1)[1]
    fields = tail.split()
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise StatError(f"unreadable fields after {name!r}") from None
    if user < 0 or system < 0:
        raise StatError(f"negative clock ticks for {name!r}")
    return name, parent, user + system


def simulator_seconds(read_stat, start, ticks_per_second):
    """CPU seconds of the nearest ngspice among the ancestors of process `start`."""
    process = start
    for _ in range(SEARCH_DEPTH):
        name, parent, ticks = parse_stat(read_stat(process))
        if name == PROGRAM:
            return ticks / ticks_per_second
        if parent <= 1:
            break
        process = parent
    raise StatError(f"no {PROGRAM} among the {SEARCH_DEPTH} nearest ancestors of process {start}")


def main():
    def read_stat(process):
        try:
            return Path(f"/proc/{process}/stat").read_text()
        except OSError as error:
            raise StatError(str(error)) from None

    try:
        seconds = simulator_seconds(read_stat, os.getppid(), os.sysconf("SC_CLK_TCK"))
    except StatError as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
