"""The memory bench's thresholds at every point that `signoff sim` ran, judged against the memory row."""
import argparse
import math
import os
import re
import sys

from . import readers
from ..numbers import NUMBER_FORM, read_number

GENERATOR = "python -m runmatch.study.memory"
BENCH = "memory"
ROW = "memory"
AFTER_HIGH = "threshold_after_high_mv"
AFTER_LOW = "threshold_after_low_mv"
BRACKET = "memory_bracket_mv"
VOID = "memory run void"
# from the whole window down to 16 halvings, inside the 19 that the bench takes
BRACKET_RANGE_MV = (0.001, 40.0)
TEMP = re.compile(r"-?[0-9]+(?:\.[0-9]*)?")
# signoff names a run folder by its corner and then every name and value of --at and the row's at
CORNER = re.compile(r"^[A-Za-z0-9]+(?=_|$)")
RUN_TEMP = re.compile(rf"_temp_({TEMP.pattern})(?=_|$)")


class MemoryStudyError(Exception):
    pass


# ---- the row and its points

def read_row(config):
    """The memory row's limit and its points, [(corner, temp)], from the configuration and its includes."""
    settings = readers.read_config(config, MemoryStudyError)
    temps, rows = readers.corner_temps(config, settings["corner"], MemoryStudyError), settings["spec"]
    found = [row for row in rows if row.get("name") == ROW]
    if len(found) != 1:
        raise MemoryStudyError(f"{config}: {len(found)} rows named {ROW!r}, expected one")
    row = found[0]
    try:
        if row["figure"] != f"{BENCH}.memory_judged_mv":
            raise MemoryStudyError(f"{config}: the {ROW} row judges {row['figure']!r}, not {BENCH}.memory_judged_mv")
        limit = float(row["max"])
        names = row.get("corners", list(temps))
        points = [(name, float(temp)) for name in names for temp in row.get("at", {}).get("temp", [temps[name]])]
    except (KeyError, TypeError, ValueError) as error:
        raise MemoryStudyError(f"{config}: the {ROW} row has no max, corner or temperature ({error!r})") from None
    return limit, points


# ---- the runs

def read_run(path):
    """Both thresholds, the memory, the bracket and their sum from one run's log."""
    log = os.path.join(path, "run.log")
    if not os.path.isfile(log):
        raise MemoryStudyError(f"{log}: no such file")
    with open(log, errors="replace") as handle:
        voided = [line.strip() for line in handle if line.startswith(VOID)]
    if voided:
        raise MemoryStudyError(f"{log}: voided ({voided[0][len(VOID) + 1:].strip()})")
    figures = {}
    for name, side in ((AFTER_HIGH, "a high"), (AFTER_LOW, "a low"), (BRACKET, "")):
        figures[name] = readers.read_log(log, name, MemoryStudyError)
        if figures[name] is None:
            raise MemoryStudyError(f"{log}: no {name}" + (f", the threshold after {side} decision" if side else ""))
    if figures[BRACKET] <= 0:
        raise MemoryStudyError(f"{log}: {BRACKET} = {figures[BRACKET]} is not a bracket")
    memory = abs(figures[AFTER_HIGH] - figures[AFTER_LOW])
    return {"after_high": figures[AFTER_HIGH], "after_low": figures[AFTER_LOW], "memory": memory,
            "bracket": figures[BRACKET], "judged": memory + figures[BRACKET]}


def read_runs(folder):
    """{(corner, temp): run folder} of the memory bench under signoff's spec folder."""
    runs = os.path.join(folder, BENCH)
    if not os.path.isdir(runs):
        raise MemoryStudyError(f"{runs}: no such folder; did signoff sim run the {BENCH} bench?")
    found = {}
    for name in sorted(os.listdir(runs)):
        corner, temps = CORNER.match(name), RUN_TEMP.findall(name)
        if not corner or len(temps) > 1 or not os.path.isdir(os.path.join(runs, name)):
            raise MemoryStudyError(f"{runs}/{name}: not a run of one corner and temperature")
        point = (corner[0], float(temps[0]) if temps else None)
        if point in found:
            raise MemoryStudyError(f"{runs}/{name}: a second run at {point[0]}"
                                   + (f" {point[1]:g} C" if point[1] is not None else ""))
        found[point] = os.path.join(runs, name)
    if not found:
        raise MemoryStudyError(f"{runs}: no runs")
    return found


def study(folder, limit, points, chosen=None):
    """One line of figures for each chosen point (all of the row's when None), in the row's order; each
    must have a run that holds figures, and a run at a point that is not the row's fails."""
    runs = read_runs(folder)
    lines = []
    for corner, temp in points:
        if chosen is not None and (corner, temp) not in chosen:
            runs.pop((corner, temp), None)
            continue
        path = runs.pop((corner, temp), None) or runs.pop((corner, None), None)
        if path is None:
            raise MemoryStudyError(f"{folder}/{BENCH}: no run at {corner} {temp:g} C")
        figures = read_run(path)
        figures.update(corner=corner, temp=temp, holds=figures["judged"] <= limit)
        lines.append(figures)
    if runs:
        extra = ", ".join(f"{corner} {temp:g} C" if temp is not None else corner for corner, temp in runs)
        raise MemoryStudyError(f"{folder}/{BENCH}: runs at {extra}, which are not points of the {ROW} row")
    return lines


def table(lines, limit):
    header = ("point", "after high, mV", "after low, mV", "memory, mV", "bracket, mV", "memory + bracket, mV",
              f"at most {limit:g} mV")
    rows = [(f"{line['corner']} {line['temp']:g} C", f"{line['after_high']:+.5f}", f"{line['after_low']:+.5f}",
             f"{line['memory']:.5f}", f"{line['bracket']:.5f}", f"{line['judged']:.5f}",
             "holds" if line["holds"] else "OVER") for line in lines]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]


# ---- the bracket that make memory asks for

def bracket(text):
    low, high = BRACKET_RANGE_MV
    try:
        value = read_number(text)
    except ValueError:
        value = None
    if value is None or not (math.isfinite(value) and low <= value <= high):
        raise MemoryStudyError(f"BRACKET={text!r} is not a bracket (allowed: mV from {low:g} to {high:g}, written "
                               f"as {NUMBER_FORM})")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--runs", help="signoff sim's spec folder, e.g. build/memory/spec")
    parser.add_argument("--config", default="signoff/strongarm.toml", help="the configuration that holds the row")
    parser.add_argument("--corner", help="these corners, with commas between them, as signoff sim's --corner")
    parser.add_argument("--temp", help="these temperatures, with commas between them, as signoff sim's --at temp=")
    parser.add_argument("--bracket", help="the bracket in mV that was asked for; every run's must be no larger")
    parser.add_argument("--check", action="store_true", help="check the bracket asked for and stop")
    args = parser.parse_args(argv)
    try:
        asked = bracket(args.bracket) if args.bracket is not None else None
        if args.check:
            return 0
        if args.runs is None:
            parser.error("--runs is needed unless --check is given")
        limit, points = read_row(args.config)
        chosen = points
        if args.corner:
            chosen = [point for point in chosen if point[0] in args.corner.split(",")]
        if args.temp:
            if not all(TEMP.fullmatch(temp) for temp in args.temp.split(",")):
                raise MemoryStudyError(f"--temp {args.temp!r}: not temperatures in C, with commas between them")
            temps = {float(temp) for temp in args.temp.split(",")}
            chosen = [(corner, temp) for corner, temp in chosen if temp in temps]
        if not chosen:
            raise MemoryStudyError(f"no point of the {ROW} row is left by --corner and --temp")
        lines = study(args.runs, limit, points, chosen)
        for line in lines:
            if asked is not None and line["bracket"] > asked * (1 + 1e-6):
                raise MemoryStudyError(f"{line['corner']} {line['temp']:g} C: a bracket of {line['bracket']:g} mV, where "
                                       f"at most {asked:g} mV was asked for")
    except (MemoryStudyError, readers.ReadError) as error:
        print(f"make memory: {error}", file=sys.stderr)
        return 2
    for text in table(lines, limit):
        print(text)
    over = [line for line in lines if not line["holds"]]
    if over:
        print(f"make memory: memory + bracket over {limit:g} mV at {len(over)} of {len(lines)} points", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
