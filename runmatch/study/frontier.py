"""The offset study's tables: the model's offset beside the mismatch samples, and the energy and
offset frontier, written as reStructuredText from the sizer's predictions and `make mc`'s runs.

    python -m runmatch.study.frontier --point 3.0=build/frontier/3.0 --point 3.5=build/frontier/3.5 \\
        --chosen 3.5 --split pair=build/frontier/3.5/split_pair --split latch=build/frontier/3.5/split_latch \\
        --run "..." --out doc/offset_study.rst

A point's folder holds the sizer's sizing/strongarm.json and, where it was simulated, `make mc`'s
folder mc/ (summary.json and spec/values.csv).  A split folder is a `signoff sim ... offset` run of
the schematic with the mismatch on one group of devices alone (python -m runmatch.study.variants).
"""
import argparse
import json
import os
import sys

from . import mc, readers
from ..sizing import spec as block_spec

GENERATOR = "python -m runmatch.study.frontier"
LIMIT_TARGET = 4.0               # the specification's offset row, printed as such and never a candidate


class FrontierError(Exception):
    pass


def read_json(path, keys):
    if not os.path.isfile(path):
        raise FrontierError(f"{path}: no such file")
    try:
        with open(path) as handle:
            data = json.load(handle)
        for key in keys:
            value = data
            for part in key.split("."):
                value = value[part]
    except (ValueError, KeyError, TypeError) as error:
        raise FrontierError(f"{path}: not the expected report ({error!r})") from None
    return data


def read_sizing(path):
    return read_json(path, ("energy_fj", "offset_mv", "offset_pair_mv", "offset_latch_mv", "clock_route_fj",
                            "worst.delay_ns", "worst.corner", "worst.temp_c", "points", "sizes"))


def read_summary(path):
    data = read_json(path, ("offset.sigma", "offset.sigma_upper", "offset.count", "offset.voided",
                            "delay.voided", "delay.unexplained", "delay.z"))
    if data["offset"]["voided"] or data["delay"]["unexplained"]:
        raise FrontierError(f"{path}: voided samples that no offset beyond the input explains; the "
                            f"statistics are short of them")
    return data


def read_simulated(path):
    """The schematic's energy at tt and the worst delay over the delay row's points, from values.csv;
    the first of equal delays."""
    rows = readers.read_rows(path, ("delay", "energy"), FrontierError)
    delays = [(value, where) for row, where, value, _ in rows if row == "delay"]
    energies = [value for row, _, value, _ in rows if row == "energy"]
    if not delays or len(energies) != 1:
        raise FrontierError(f"{path}: no delay or no single energy row")
    worst = max(delays, key=lambda delay: delay[0])
    return {"energy_fj": energies[0], "delay_ns": worst[0], "where": worst[1]}


def read_limits(limits_path, spec_path):
    """The rows' bounds from the limit file, and the assumed extraction ratio from the design inputs."""
    try:
        return dict(mc.read_limits(limits_path), ratio=block_spec.read(spec_path).targets["extraction_ratio"])
    except (mc.McError, block_spec.SpecError) as error:
        raise FrontierError(str(error)) from None


def judge(point, limits):
    """Which rows a simulated point holds with margin: the offset's upper 95% bound over the samples,
    the worst delay times the extraction ratio, and the energy with the clock route estimate."""
    if "summary" not in point:
        return None
    upper = point["summary"]["offset"]["sigma_upper"]
    extracted_delay = point["simulated"]["delay_ns"] * limits["ratio"]
    extracted_energy = point["simulated"]["energy_fj"] + point["sizing"]["clock_route_fj"]
    return {"offset": upper <= limits["offset_mv"], "delay": extracted_delay <= limits["delay_ns"],
            "energy": extracted_energy <= limits["energy_fj"], "extracted_delay_ns": extracted_delay,
            "extracted_energy_fj": extracted_energy}


def load_point(label, folder):
    try:
        target = float(label)
    except ValueError:
        raise FrontierError(f"--point {label}: the label is the offset target in mV") from None
    if target >= LIMIT_TARGET:
        raise FrontierError(f"--point {label}: {LIMIT_TARGET:g} mV is the specification's limit, never a candidate")
    point = {"target": target, "folder": folder,
             "sizing": read_sizing(os.path.join(folder, "sizing", "strongarm.json"))}
    summary = os.path.join(folder, "mc", "summary.json")
    if os.path.exists(os.path.join(folder, "mc")):
        point["summary"] = read_summary(summary)
        point["simulated"] = read_simulated(os.path.join(folder, "mc", "spec", "values.csv"))
    return point


def _schematic_energy(sizing):
    typical = [p for p in sizing["points"] if p["corner"] == "tt" and float(p["temp_c"]) == 27.0]
    if len(typical) != 1:
        raise FrontierError("the sizing report has no single point at tt and 27 C")
    return typical[0]["schematic_energy_fj"]


def _table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines


def frontier_lines(points, limits):
    header = ["offset target (mV)", "model σ (mV)", "predicted energy (fJ)", "simulated energy (fJ)",
              "simulated worst delay (ns)", "s over 300 (mV), 95% upper bound", "s over seeds 1 to 40 (mV)",
              "holds with margin"]
    rows = []
    for point in sorted(points, key=lambda p: p["target"]):
        sizing = point["sizing"]
        row = [f"{point['target']:g}", f"{sizing['offset_mv']:.2f}", f"{_schematic_energy(sizing):.1f}"]
        verdict = judge(point, limits)
        if verdict is None:
            row += ["not simulated", "not simulated", "not simulated", "not simulated", "predicted only"]
        else:
            offset, simulated = point["summary"]["offset"], point["simulated"]
            first = offset.get("first_40")
            held = [name for name in ("offset", "delay", "energy") if verdict[name]]
            missed = [name for name in ("offset", "delay", "energy") if not verdict[name]]
            row += [f"{simulated['energy_fj']:.1f}; {verdict['extracted_energy_fj']:.1f} with the route",
                    f"{simulated['delay_ns']:.3f} at {simulated['where']}; {verdict['extracted_delay_ns']:.3f} "
                    f"after the ratio",
                    f"{offset['sigma']:.2f}, {offset['sigma_upper']:.2f} ({offset['count']} samples)",
                    f"{first['sigma']:.2f}" if first else "not run",
                    (f"{', '.join(held)}" if held else "none") + (f"; misses {', '.join(missed)}" if missed else "")]
        rows.append(row)
    rows.append([f"{LIMIT_TARGET:g}", "the specification's limit", "never a candidate", "", "", "", "", ""])
    return _table(header, rows, [10, 9, 11, 16, 18, 16, 10, 10])


def split_lines(chosen, splits):
    """The model's sigma of the pair, the latch and in all beside the samples' s at the chosen sizes."""
    sizing, offset = chosen["sizing"], chosen["summary"]["offset"]
    model = {"pair": sizing["offset_pair_mv"], "latch": sizing["offset_latch_mv"], "total": sizing["offset_mv"]}
    rows = []
    for name in ("pair", "latch"):
        if name not in splits:
            raise FrontierError(f"no --split {name} run for the chosen point")
        summary = splits[name]
        rows.append([f"mismatch on the {name} alone", f"{model[name]:.2f}", f"{summary['sigma']:.2f}",
                     f"{summary['sigma_lower']:.2f} to {summary['sigma_upper']:.2f}",
                     "inside" if summary["sigma_lower"] <= model[name] <= summary["sigma_upper"] else "outside"])
    rows.append(["every device", f"{model['total']:.2f}", f"{offset['sigma']:.2f}",
                 f"{offset['sigma_lower']:.2f} to {offset['sigma_upper']:.2f}",
                 "inside" if offset["sigma_lower"] <= model["total"] <= offset["sigma_upper"] else "outside"])
    return _table(["mismatch", "model σ (mV)", "s (mV)", "95% interval of σ (mV)", "model"], rows, [30, 14, 14, 24, 18])


def load_split(text):
    name, equals, folder = text.partition("=")
    if not equals or name not in ("pair", "latch", "rest"):
        raise FrontierError(f"--split {text}: expected pair=FOLDER, latch=FOLDER or rest=FOLDER")
    try:
        return name, mc.summarize(mc.read_samples(os.path.join(folder, "spec"), "offset", "offset_mv"))
    except mc.McError as error:
        raise FrontierError(str(error)) from None


def write(points, chosen, splits, limits, run):
    lines = [f".. generated by {GENERATOR}; do not edit", "", f"Run: {run}.", ""]
    lines += split_lines(chosen, splits) + [""]
    lines += frontier_lines(points, limits) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--point", action="append", default=[], help="TARGET=FOLDER, once a frontier point")
    parser.add_argument("--chosen", required=True, help="the target of the design point")
    parser.add_argument("--split", action="append", default=[], help="pair=FOLDER or latch=FOLDER")
    parser.add_argument("--limits", default="signoff/strongarm.limits.toml")
    parser.add_argument("--spec", default="spec/strongarm.toml")
    parser.add_argument("--run", required=True, help="the commit and commands that made the runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits, args.spec)
        points = []
        for text in args.point:
            label, equals, folder = text.partition("=")
            if not equals:
                raise FrontierError(f"--point {text}: expected TARGET=FOLDER")
            points.append(load_point(label, folder))
        chosen = [point for point in points if f"{point['target']:g}" == args.chosen]
        if len(chosen) != 1 or "summary" not in chosen[0]:
            raise FrontierError(f"--chosen {args.chosen}: no simulated point of that target")
        splits = dict(load_split(text) for text in args.split)
        text = write(points, chosen[0], splits, limits, args.run)
    except FrontierError as error:
        print(f"frontier: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
