#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
TYPICAL_TEMP = 27
SHOWN_DIGITS = 5         # signoff prints five significant digits


class CrossingError(RuntimeError):
    pass


# CROSSINGS

@dataclass
class Crossing:
    letter: str
    name: str
    process: str
    vdd: float
    temp: float
    passives: str        # res and cap corner together

    @property
    def coil_q(self):
        return coil_q(self.passives, self.temp)


def coil_q(passives, temp):
    """The coil is metal, so its Q falls with its resistance corner and with heat."""
    if passives == "high" and temp > TYPICAL_TEMP:
        return 10
    if passives == "low" and temp < TYPICAL_TEMP:
        return 12
    return 11


COIL_Q_RULE = (f"coil_q is 10 with high resistors above {TYPICAL_TEMP} C, 12 with low resistors "
               f"below {TYPICAL_TEMP} C, and 11 otherwise")

CROSSINGS = [
    Crossing("A", "ss_cold", "ss", 1.71, -40, "high"),
    Crossing("B", "ff_hot_low_supply", "ff", 1.71, 125, "low"),
    Crossing("C", "ss_low_passives", "ss", 1.71, 125, "low"),
    Crossing("D", "ff_high_passives", "ff", 1.89, -40, "high"),
    Crossing("E", "ff_hot_low_supply_high_passives", "ff", 1.71, 125, "high"),
]

# Shortest first, so a broken block shows before the model bench has run.
SPECIFICATION_CORNERS = ("tt", "slow", "fast")

RUNS = [
    ("signoff/amrpll.toml", "bias_check", []),
    ("signoff/amrpll.toml", "pump_match", []),
    ("signoff/amrpll.toml", "divider_chain", []),
    ("signoff/cml_div2.toml", "quadrature", ["--samples", "0"]),
    ("signoff/amrpll.toml", "vco_range", []),
    ("signoff/amrpll.toml", "loop", []),
]


# SCRATCH CONFIGURATION

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise CrossingError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def configuration(source):
    """A configuration and the locked limits that it includes."""
    project = tomllib.loads((ROOT / source).read_text())
    return project, tomllib.loads((ROOT / project["include"]).read_text())


def scratch_config(source, crossings):
    """The project's configuration with the crossings added to its corners, and no rows."""
    project, limits = configuration(source)
    unknown = (set(project) - {"include", "vars", "library", "cell", "bench", "fault"}) | \
              (set(limits) - {"kind", "kit", "models", "corner", "spec"})
    if unknown:
        raise CrossingError(f"{source}: keys {sorted(unknown)} have no place in the scratch configuration")

    lines = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    for name in ("models", "vars", "library"):
        table = limits.get(name) or project.get(name)
        if table:
            lines += toml_table(f"[{name}]", table)
    for cell in project.get("cell", []):
        lines += toml_table("[[cell]]", cell)

    # Kind analog will not read a configuration without its typical corner, so the locked corners come
    # along and the run picks the crossings by name.
    locked = limits.get("corner", [])
    with_q = any("coil_q" in corner.get("params", {}) for corner in locked)
    for corner in locked:
        lines += toml_table("[[corner]]", corner)
    names = {corner["name"]: corner for corner in locked}
    for crossing in crossings:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
                  "res": crossing.passives, "cap": crossing.passives}
        if with_q:
            corner["params"] = {"coil_q": crossing.coil_q}

        # A crossing that the limits file already holds as a corner runs as that corner
        if crossing.name in names:
            if names[crossing.name] != corner:
                raise CrossingError(f"crossing {crossing.letter} differs from the locked corner {crossing.name}")
            continue
        lines += toml_table("[[corner]]", corner)
    for bench in project["bench"]:
        lines += toml_table("[[bench]]", bench)
    return "\n".join(lines)


def rows_of(source, bench):
    """The locked rows of bench that hold at every corner of the specification, by which a no-mismatch run
    at a crossing is judged. Rows named at one corner alone, or at the loop-gain crossings alone, are not."""
    _, limits = configuration(source)
    return [row for row in limits.get("spec", [])
            if row["figure"].split(".")[0] == bench and not row.get("stretch")
            and set(row.get("corners", SPECIFICATION_CORNERS)) >= set(SPECIFICATION_CORNERS)]


# READING FIGURES

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
STATISTICS = re.compile(r"^\s*Total (analysis|elapsed) time")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_log(path):
    """(name, value) in printed order from a run's log, value None where it is not a number.

    ngspice's closing statistics include `Stack = 0 bytes.`, so reading stops at them.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    figures = []
    for line in text.splitlines():
        if STATISTICS.match(line):
            break
        found = FIGURE_LINE.match(line)
        if found:
            figures.append((found[1], number(found[2])))
    return figures


def read_summary(text, bench, corner):
    """signoff sim's line for bench at corner: shown names with their (least, greatest) values, and the
    number of names left off.

    A name printed more than once is shown as its range (`ta=6.01e-09..6.33e-09`), and one that is not a
    number as `none`, kept here as (None, None). A line whose text is not a list of figures is the reason
    the run failed.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"signoff printed {len(lines)} result lines for {bench} at {corner}")
    body, more = lines[0].strip(), 0
    tail = re.search(r" and (\d+) more$", body)
    if tail:
        body, more = body[:tail.start()], int(tail[1])
    shown = []
    for part in body.split(", "):
        pair = re.fullmatch(r"([A-Za-z_]\w*)=(\S+?)(?:\.\.(\S+))?", part)
        if not pair:
            raise CrossingError(f"{bench} failed at {corner}: {lines[0].strip()}")
        least, greatest = number(pair[2]), number(pair[3] or pair[2])
        if (least is None) != (greatest is None) or (pair[2] != "none" and least is None):
            raise CrossingError(f"{bench} at {corner}: cannot read '{part}' in signoff's line")
        shown.append((pair[1], (least, greatest)))
    return shown, more


def ranges(figures):
    """(least, greatest) of each name in order of its first line, (None, None) if any value is not a number."""
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return [(name, (None, None) if None in values else (min(values), max(values)))
            for name, values in found.items()]


def figures_of(summary, logs, bench, corner):
    """Every figure of one run, from its logs in order, once they agree with what signoff printed."""
    shown, more = read_summary(summary, bench, corner)
    if not logs:
        raise CrossingError(f"{bench} left no log at {corner}")
    figures = [figure for log in logs for figure in read_log(log)]
    names = ranges(figures)
    log = " and ".join(str(path) for path in logs)
    if len(names) != len(shown) + more:
        raise CrossingError(f"{log} hold {len(names)} names and signoff counted {len(shown) + more}")
    for (name, values), (shown_name, shown_values) in zip(names, shown):
        same = name == shown_name and all(
            (value is None and seen is None) or (value is not None and seen is not None and
                                                 math.isclose(value, seen, rel_tol=10 ** (1 - SHOWN_DIGITS)))
            for value, seen in zip(values, shown_values))
        if not same:
            raise CrossingError(f"{log}: {name} = {values} where signoff printed {shown_name} = {shown_values}")
    return figures


def missed_rows(rows, figures):
    """{figure name: [row names]} for every printed value outside a row's bounds."""
    missed = {}
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        for figure, value in figures:
            if figure == name and value is not None and \
                    (("min" in row and value < row["min"]) or ("max" in row and value > row["max"])):
                label = row["name"] + (" (no mismatch)" if "samples" in row else "")
                missed.setdefault(figure, [])
                if label not in missed[figure]:
                    missed[figure].append(label)
    return missed


def absent_rows(rows, figures):
    printed = {figure for figure, _ in figures}
    return [row["name"] for row in rows if row["figure"].split(".", 1)[1] not in printed]


# RUNS

def run_bench(source, bench, options, crossings, cores):
    """One signoff sim of bench at every crossing, with its printout and exit status kept beside it."""
    folder = OUT / Path(source).stem
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(scratch_config(source, crossings))
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner",
               ",".join(crossing.name for crossing in crossings), "-j", str(cores),
               "--out", str((folder / bench).relative_to(ROOT))] + options
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    (folder / f"{bench}.exit").write_text(f"{done.returncode}\n")
    print(done.stdout + done.stderr, end="", flush=True)


def collect(source, bench, crossings):
    """A table row for each figure or failure of the runs that run_bench left.

    A run kept from before exit statuses were written is judged by its printout alone.
    """
    folder = OUT / Path(source).stem
    out = folder / bench
    try:
        summary = (folder / f"{bench}.log").read_text()
    except OSError as error:
        raise CrossingError(f"{bench} has not been run: {error.strerror}") from None
    status = folder / f"{bench}.exit"
    returncode = int(status.read_text()) if status.exists() else 0

    rows = rows_of(source, bench)
    table = []
    for crossing in crossings:
        # a deck prints into run.log and its post script into post.log, a command into command.log
        run = out / "spec" / bench / crossing.name
        logs = [run / name for name in ("run.log", "post.log", "command.log") if (run / name).exists()]
        try:
            figures = figures_of(summary, logs, bench, crossing.name)
            if not figures:
                raise CrossingError(f"{bench} printed no figures at {crossing.name}")
        except CrossingError as error:
            table.append(entry(crossing, bench, failure=str(error)))
            continue
        missed = missed_rows(rows, figures)
        for name, value in figures:
            failure = "" if value is not None else "not a number"
            table.append(entry(crossing, bench, name, value, " ".join(missed.get(name, [])), failure))
        for name in absent_rows(rows, figures):
            table.append(entry(crossing, bench, failure=f"no figure for the row {name}"))
    if returncode != 0 and not any(line["failure"] for line in table):
        table.append(entry(None, bench, failure=f"signoff sim exited {returncode}"))
    return table


def entry(crossing, bench, figure="", value=None, missed="", failure=""):
    """One line of the table. A failure of the whole run has no crossing and stands as `all`."""
    where = {"crossing": "all", "corner": "", "process": "", "vdd": "", "temp_c": "", "passives": "", "coil_q": ""}
    if crossing:
        where = {"crossing": crossing.letter, "corner": crossing.name, "process": crossing.process,
                 "vdd": crossing.vdd, "temp_c": crossing.temp, "passives": crossing.passives,
                 "coil_q": crossing.coil_q}
    return {**where, "bench": bench, "figure": figure,
            "value": "" if value is None else f"{value:.6g}", "missed_rows": missed, "failure": failure}


def write_table(table, crossings, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    lines = ["Crossings", ""]
    for crossing in crossings:
        lines.append(f"{crossing.letter} {crossing.name}: {crossing.process}, {crossing.vdd} V, {crossing.temp} C, "
                     f"{crossing.passives} resistors and capacitors, coil_q {crossing.coil_q}")
    lines += ["", COIL_Q_RULE, "", "Rows missed"]
    lines += [f"{line['crossing']} {line['bench']}.{line['figure']} = {line['value']}: {line['missed_rows']}"
              for line in table if line["missed_rows"]] or ["none"]
    lines += ["", "Failures"]
    lines += [f"{line['crossing']} {line['bench']}{'.' + line['figure'] if line['figure'] else ''}: "
              f"{line['failure']}" for line in table if line["failure"]] or ["none"]
    path.with_suffix(".txt").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="only this crossing letter (repeatable)")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--collect", action="store_true", help="read the runs left in build/crossings, run nothing")
    options = parser.parse_args(arguments)

    crossings = [crossing for crossing in CROSSINGS if not options.crossing or crossing.letter in options.crossing]
    runs = [run for run in RUNS if not options.bench or run[1] in options.bench]
    if not crossings or not runs or (options.bench and len(runs) != len(set(options.bench))):
        parser.error("no such crossing or bench")

    OUT.mkdir(parents=True, exist_ok=True)
    table = []
    for source, bench, extra in runs:
        try:
            if not options.collect:
                run_bench(source, bench, extra, crossings, options.cores)
            table += collect(source, bench, crossings)
        except (CrossingError, OSError, KeyError, ValueError) as error:
            table.append(entry(None, bench, failure=f"{type(error).__name__}: {error}"))

    name = "crossings" if not (options.bench or options.crossing) else "crossings_part"
    print(write_table(table, crossings, OUT / f"{name}.csv"))
    return 1 if any(line["failure"] for line in table) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
