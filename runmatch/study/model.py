import argparse
import sys

from .readers import read_json, read_point, read_rows

GENERATOR = "python -m runmatch.study.model"
OFF_SHARE = 0.30                 # a model error over this is written up beside the table
DELAY_ROW = "delay"
ENERGY_ROW = "energy_corners"


class StudyError(Exception):
    pass


def read_values(path, netlist="schematic"):
    """Simulated figures of the two rows from signoff's values.csv, {(row, corner, temp): value}; signoff
    names the extracted netlist 'layout'."""
    found = {}
    for row, where, value, number in read_rows(path, (DELAY_ROW, ENERGY_ROW), StudyError, netlist):
        key = (row, *read_point(where, path, number, StudyError))
        if key in found:
            raise StudyError(f"{path}:{number}: {key} twice")
        found[key] = value
    return found


def read_prediction(path):
    """Predicted delay and schematic energy at every point of the sizing report."""
    report = read_json(path, StudyError, "a sizing report")
    try:
        return {(point["corner"], float(point["temp_c"])): (point["delay_ns"], point["schematic_energy_fj"])
                for point in report["points"]}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: not a sizing report ({error})") from None


def error(predicted, simulated):
    return (predicted - simulated) / simulated


def compare(prediction, values, extracted=None):
    """One line a point: predicted and simulated delay and energy with the model's error, and where the
    extracted block's figures are given, those with their ratio to the schematic's."""
    if not prediction:
        raise StudyError("the sizing report holds no point")
    lines = []
    for (corner, temp), (delay, energy) in prediction.items():
        views = [(values, "simulated")] + ([(extracted, "extracted")] if extracted is not None else [])
        for figures, view in views:
            missing = [row for row in (DELAY_ROW, ENERGY_ROW) if (row, corner, temp) not in figures]
            if missing:
                raise StudyError(f"{corner} {temp:g} C: no {view} {' or '.join(missing)}")
        sim_delay = values[(DELAY_ROW, corner, temp)]
        sim_energy = values[(ENERGY_ROW, corner, temp)]
        line = {"corner": corner, "temp": temp, "delay": delay, "sim_delay": sim_delay,
                "delay_error": error(delay, sim_delay), "energy": energy, "sim_energy": sim_energy,
                "energy_error": error(energy, sim_energy)}
        if extracted is not None:
            line["x_delay"] = extracted[(DELAY_ROW, corner, temp)]
            line["x_energy"] = extracted[(ENERGY_ROW, corner, temp)]
            line["delay_ratio"] = line["x_delay"] / sim_delay
            line["energy_ratio"] = line["x_energy"] / sim_energy
        lines.append(line)
    return lines


def off(line, share=OFF_SHARE):
    """The figures of a line whose model error is over the share."""
    return [name for name in ("delay", "energy") if abs(line[f"{name}_error"]) > share]


def worst(lines, key):
    """The line with the greatest figure; the first of equals."""
    return max(lines, key=lambda line: line[key])


def table(lines, run):
    """An rst list-table of the comparison."""
    drawn = all("x_delay" in line for line in lines)
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - corner", "     - temp (C)", "     - predicted delay (ns)", "     - simulated delay (ns)",
            "     - error"]
    rows += ["     - extracted delay (ns)", "     - ratio"] if drawn else []
    rows += ["     - predicted energy (fJ)", "     - simulated energy (fJ)", "     - error"]
    rows += ["     - extracted energy (fJ)", "     - ratio"] if drawn else []
    for line in lines:
        mark = {name: f" (over {OFF_SHARE:.0%})" if name in off(line) else "" for name in ("delay", "energy")}
        rows += [f"   * - {line['corner']}", f"     - {line['temp']:g}", f"     - {line['delay']:.3f}",
                 f"     - {line['sim_delay']:.3f}", f"     - {line['delay_error']:+.0%}{mark['delay']}"]
        rows += [f"     - {line['x_delay']:.3f}", f"     - {line['delay_ratio']:.2f}"] if drawn else []
        rows += [f"     - {line['energy']:.1f}", f"     - {line['sim_energy']:.1f}",
                 f"     - {line['energy_error']:+.0%}{mark['energy']}"]
        rows += [f"     - {line['x_energy']:.1f}", f"     - {line['energy_ratio']:.2f}"] if drawn else []
    slow, costly = worst(lines, "sim_delay"), worst(lines, "sim_energy")
    notes = ["", f"Simulated: {run}. The worst simulated delay is {slow['sim_delay']:.3f} ns at "
             f"{slow['corner']} and {slow['temp']:g} C, the greatest simulated energy {costly['sim_energy']:.1f} fJ "
             f"at {costly['corner']} and {costly['temp']:g} C."]
    if drawn:
        slow, costly = worst(lines, "x_delay"), worst(lines, "x_energy")
        notes.append(f"After extraction the worst delay is {slow['x_delay']:.3f} ns at {slow['corner']} and "
                     f"{slow['temp']:g} C, {slow['delay_ratio']:.2f} times the schematic's there, and the greatest "
                     f"energy {costly['x_energy']:.1f} fJ at {costly['corner']} and {costly['temp']:g} C.")
    over = [f"{line['corner']} {line['temp']:g} C" for line in lines if off(line)]
    notes.append(f"Points with a model error over {OFF_SHARE:.0%}: " + (", ".join(over) if over else "none") + ".")
    return "\n".join(rows + notes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="The sizing model against the transient bench.")
    parser.add_argument("--prediction", required=True, help="sizing report, build/sizing/strongarm.json")
    parser.add_argument("--values", required=True, help="values.csv that signoff sim left on the schematic")
    parser.add_argument("--extracted", help="values.csv that signoff sim left on the extracted block")
    parser.add_argument("--run", required=True, help="the commit and command of the simulation")
    parser.add_argument("--out", required=True, help="rst table to write")
    args = parser.parse_args(argv)
    try:
        extracted = read_values(args.extracted, "layout") if args.extracted else None
        text = table(compare(read_prediction(args.prediction), read_values(args.values), extracted), args.run)
    except StudyError as failure:
        print(f"study: {failure}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f".. generated by {GENERATOR}; do not edit\n\n{text}")
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
