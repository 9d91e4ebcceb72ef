import argparse
import csv
import json
import math
import os
import sys

GENERATOR = "python -m runmatch.sizing.study"
OFF_SHARE = 0.30                 # a model error over this is written up beside the table
DELAY_ROW = "delay"
ENERGY_ROW = "energy_corners"


class StudyError(Exception):
    pass


def _point(where, path, number):
    """(corner, temp) from signoff's 'ss temp=175'."""
    parts = where.split()
    if len(parts) != 2 or not parts[1].startswith("temp="):
        raise StudyError(f"{path}:{number}: no corner and temperature in {where!r}")
    try:
        return parts[0], float(parts[1][len("temp="):])
    except ValueError:
        raise StudyError(f"{path}:{number}: no temperature in {where!r}") from None


def read_rows(path, rows, error=None, netlist="schematic"):
    """(row, where, value, line) of the named rows of signoff's values.csv, each a positive figure of
    the given netlist (any netlist where it is None); error is the exception class to raise,
    StudyError without one."""
    error = error or StudyError
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise error(f"{path}: not a signoff values file")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in rows:
                continue
            if netlist is not None and record["netlist"] != netlist:
                raise error(f"{path}:{number}: {record['netlist']!r} netlist, the study is of the {netlist}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise error(f"{path}:{number}: no number in {record['value']!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise error(f"{path}:{number}: {value} is not a positive figure")
            found.append((record["row"], record["where"], value, number))
    return found


def read_values(path):
    """Simulated figures of the two rows from signoff's values.csv, {(row, corner, temp): value}."""
    found = {}
    for row, where, value, number in read_rows(path, (DELAY_ROW, ENERGY_ROW)):
        key = (row, *_point(where, path, number))
        if key in found:
            raise StudyError(f"{path}:{number}: {key} twice")
        found[key] = value
    return found


def read_prediction(path):
    """Predicted delay and schematic energy at every point of the sizing report."""
    if not os.path.isfile(path):
        raise StudyError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        return {(point["corner"], float(point["temp_c"])): (point["delay_ns"], point["schematic_energy_fj"])
                for point in report["points"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: not a sizing report ({error})") from None


def error(predicted, simulated):
    return (predicted - simulated) / simulated


def compare(prediction, values):
    """One line a point: predicted and simulated delay and energy with the model's error."""
    if not prediction:
        raise StudyError("the sizing report holds no point")
    lines = []
    for (corner, temp), (delay, energy) in prediction.items():
        missing = [row for row in (DELAY_ROW, ENERGY_ROW) if (row, corner, temp) not in values]
        if missing:
            raise StudyError(f"{corner} {temp:g} C: no simulated {' or '.join(missing)}")
        sim_delay = values[(DELAY_ROW, corner, temp)]
        sim_energy = values[(ENERGY_ROW, corner, temp)]
        lines.append({"corner": corner, "temp": temp, "delay": delay, "sim_delay": sim_delay,
                      "delay_error": error(delay, sim_delay), "energy": energy, "sim_energy": sim_energy,
                      "energy_error": error(energy, sim_energy)})
    return lines


def off(line, share=OFF_SHARE):
    """The figures of a line whose model error is over the share."""
    return [name for name in ("delay", "energy") if abs(line[f"{name}_error"]) > share]


def worst(lines, key):
    """The line with the greatest figure; the first of equals."""
    return max(lines, key=lambda line: line[key])


def table(lines, run):
    """An rst list-table of the comparison."""
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - corner", "     - temp (C)", "     - predicted delay (ns)", "     - simulated delay (ns)",
            "     - error", "     - predicted energy (fJ)", "     - simulated energy (fJ)", "     - error"]
    for line in lines:
        mark = {name: f" (over {OFF_SHARE:.0%})" if name in off(line) else "" for name in ("delay", "energy")}
        rows += [f"   * - {line['corner']}", f"     - {line['temp']:g}", f"     - {line['delay']:.3f}",
                 f"     - {line['sim_delay']:.3f}", f"     - {line['delay_error']:+.0%}{mark['delay']}",
                 f"     - {line['energy']:.1f}", f"     - {line['sim_energy']:.1f}",
                 f"     - {line['energy_error']:+.0%}{mark['energy']}"]
    slow, costly = worst(lines, "sim_delay"), worst(lines, "sim_energy")
    notes = ["", f"Simulated: {run}. The worst simulated delay is {slow['sim_delay']:.3f} ns at "
             f"{slow['corner']} and {slow['temp']:g} C, the greatest simulated energy {costly['sim_energy']:.1f} fJ "
             f"at {costly['corner']} and {costly['temp']:g} C."]
    over = [f"{line['corner']} {line['temp']:g} C" for line in lines if off(line)]
    notes.append(f"Points with a model error over {OFF_SHARE:.0%}: " + (", ".join(over) if over else "none") + ".")
    return "\n".join(rows + notes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="The sizing model against the transient bench.")
    parser.add_argument("--prediction", required=True, help="sizing report, build/sizing/strongarm.json")
    parser.add_argument("--values", required=True, help="values.csv that signoff sim left")
    parser.add_argument("--run", required=True, help="the commit and command of the simulation")
    parser.add_argument("--out", required=True, help="rst table to write")
    args = parser.parse_args(argv)
    try:
        text = table(compare(read_prediction(args.prediction), read_values(args.values)), args.run)
    except StudyError as failure:
        print(f"study: {failure}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f".. generated by {GENERATOR}; do not edit\n\n{text}")
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
