"""The comparator's candidate structures for energy: each one sized, its netlists, and the candidate table.

    python -m runmatch.study.candidates names
    python -m runmatch.study.candidates write --out build/candidates
    python -m runmatch.study.candidates table --runs build/candidates --run "..." --doc doc/energy_study.rst

`write` puts each candidate's structure and lists (spec/candidates/strongarm.toml) into a copy of
spec/strongarm.toml, sizes it with the block command's sizer, and writes four netlists under
build/spice/candidates/: NAME.spice as the block command writes it, NAME_quarter.spice with three of
every four clocked tail fingers left out (as the planted fault leaves them), and NAME_short_tail.spice
and NAME_short_tail_quarter.spice with the tail at the least L of the spec's list and every other
size kept, which give the energy that the longer tail costs and show what the quarter tail reads
without it.  `make candidates` simulates them with signoff sim, and `table` reads the runs.
"""
import argparse
import dataclasses
import json
import os
import shutil
import sys

from . import readers
from .mc import MARGIN_SAMPLES
from ..netlist import Subckt
from ..sizing.devtable import TYPICAL

GENERATOR = "python -m runmatch.study.candidates"
SPEC = "spec/strongarm.toml"
CANDIDATES = "spec/candidates/strongarm.toml"
NETLISTS = "build/spice/candidates"
VARIANTS = ("", "_quarter", "_short_tail", "_short_tail_quarter")
CANDIDATE_KEYS = ("name", "about", "structure", "targets", "tail", "pair", "latch", "reset", "inverter")
NAME_CHARACTERS = set("abcdefghijklmnopqrstuvwxyz0123456789_")


class CandidateError(Exception):
    pass


# ---- the candidates and their design inputs

def _load(path):
    return readers.read_toml(path, CandidateError)


def read_candidates(path=CANDIDATES):
    """[candidate table] in the file's order, each with a name, a structure and the tables it changes."""
    entries = _load(path).get("candidate")
    if not isinstance(entries, list) or not entries:
        raise CandidateError(f"{path}: no [[candidate]] table")
    names = []
    for entry in entries:
        unknown = [key for key in entry if key not in CANDIDATE_KEYS]
        if unknown:
            raise CandidateError(f"{path}: unknown key {', '.join(unknown)} (allowed: {', '.join(CANDIDATE_KEYS)})")
        name = entry.get("name")
        if not isinstance(name, str) or not name or not set(name) <= NAME_CHARACTERS:
            raise CandidateError(f"{path}: candidate name {name!r} is not lower-case letters, digits and _")
        if name in names:
            raise CandidateError(f"{path}: candidate {name} is named twice")
        if "structure" not in entry:
            raise CandidateError(f"{path}: candidate {name} names no structure")
        for key in CANDIDATE_KEYS[3:]:
            if key in entry and not isinstance(entry[key], dict):
                raise CandidateError(f"{path}: candidate {name}: {key} is not a table")
        names.append(name)
    return entries


def merged(base, candidate):
    """The design inputs of base with the candidate's structure and the keys of its tables put in; the
    own layout checks' matched groups stay behind, since no check reads a candidate's copy."""
    data = {key: dict(value) if isinstance(value, dict) else value for key, value in base.items() if key != "group"}
    data["structure"] = candidate["structure"]
    for key in CANDIDATE_KEYS[3:]:
        for field, value in candidate.get(key, {}).items():
            if key not in data or field not in data[key]:
                raise CandidateError(f"candidate {candidate['name']}: {key}.{field} is not a key of the spec")
            data[key][field] = value
    return data


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise CandidateError(f"{value!r} cannot be written to the spec copy")


def dump(data):
    """TOML text of design inputs: top-level values first, then one table a key; [[group]] is not taken."""
    lines = [f"# written by {GENERATOR} write from {SPEC} and {CANDIDATES}; do not edit"]
    for key, value in data.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and not any(
                isinstance(item, dict) for item in value)):
            lines.append(f"{key} = {_value(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{field} = {_value(item)}" for field, item in value.items()]
        elif isinstance(value, list) and any(isinstance(item, dict) for item in value):
            raise CandidateError(f"{key}: arrays of tables are not copied into a candidate's spec")
    return "\n".join(lines) + "\n"


# ---- the netlists

def netlists(spec, sizes):
    """{suffix: subcircuit} of the four netlists of one sized candidate."""
    from ..blocks import strongarm as block

    options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
    short = dataclasses.replace(sizes, tail_l=min(spec.roles["tail"].lengths))

    def written(chosen, quarter):
        pieces = block.parts(chosen, options["tail"], options["pair"], spec.structure)
        if quarter:
            name, subckt, nets, area = pieces[0]
            clocked = [device for device in subckt.devices if device.nets[1] == "g"]
            if not clocked or len(clocked) % 4:
                raise CandidateError(f"{len(clocked)} clocked tail fingers cannot be quartered")
            left = Subckt(subckt.name, subckt.ports)
            left.devices = [device for device in subckt.devices
                            if device.nets[1] != "g" or clocked.index(device) % 4 == 0]
            pieces[0] = (name, left, nets, area)
        return block.flat("strongarm", pieces)

    return {"": written(sizes, False), "_quarter": written(sizes, True), "_short_tail": written(short, False),
            "_short_tail_quarter": written(short, True)}


def write(out, spec_path=SPEC, candidates_path=CANDIDATES, netlist_folder=NETLISTS, progress=None):
    """Size every candidate and write its spec copy, sizing report and netlists; return the names."""
    from ..blocks import strongarm as block
    from ..cli import build_strongarm
    from ..sizing import spec as block_spec
    from ..sizing.spec import SpecError
    from ..sizing.strongarm import SizingError

    base = _load(spec_path)
    names = []
    os.makedirs(netlist_folder, exist_ok=True)
    for candidate in read_candidates(candidates_path):
        name = candidate["name"]
        folder = os.path.join(out, name)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "strongarm.toml")
        with open(path, "w") as handle:
            handle.write(dump(merged(base, candidate)))
        try:
            spice, report, _, _ = build_strongarm(path, folder, progress=progress)
            spec = block_spec.read(path)
        except (SpecError, SizingError) as error:
            raise CandidateError(f"candidate {name}: {error}") from None
        with open(report) as handle:
            sizes = block.Sizes(**json.load(handle)["sizes"])
        written = netlists(spec, sizes)
        with open(spice) as handle:
            if handle.read() != written[""].text("runmatch block strongarm"):
                raise CandidateError(f"candidate {name}: the netlist rebuilt from the sizes differs from the "
                                     "block command's")
        shutil.copyfile(spice, os.path.join(netlist_folder, f"{name}.spice"))
        for suffix in VARIANTS[1:]:
            written[suffix].write(os.path.join(netlist_folder, f"{name}{suffix}.spice"),
                                  generator=f"{GENERATOR} write ({name}{suffix})")
        names.append(name)
    return names


# ---- the runs of one candidate

def _points(path, row, points):
    """{(corner, temp): value} of one row of a values.csv at every point, or CandidateError naming the
    first point that has no figure."""
    found = {}
    for _, where, value, number in readers.read_rows(path, (row,), CandidateError):
        point = readers.read_point(where, path, number, CandidateError)
        if point in found:
            raise CandidateError(f"{path}:{number}: a second {row} figure at {where}")
        found[point] = value
    missing = [point for point in points if point not in found]
    if missing:
        raise CandidateError(f"{path}: no {row} figure at {missing[0][0]} {missing[0][1]:g} C")
    return {point: found[point] for point in points}


def _worst(figures):
    """(value, (corner, temp)) of the greatest figure; the first of equal ones."""
    point = max(figures, key=lambda key: (figures[key], -list(figures).index(key)))
    return figures[point], point


def _json(path):
    if not os.path.isfile(path):
        raise CandidateError(f"{path}: no such file")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise CandidateError(f"{path}: not JSON ({error})") from None


def read_candidate(folder, points, memory_row):
    """Every figure of one candidate's row, read from the runs that make candidates left in its folder."""
    from .memory import MemoryStudyError, study as memory_study

    sizing = _json(os.path.join(folder, "sizing", "strongarm.json"))
    try:
        predicted = {"energy_fj": float(sizing["energy_fj"]), "route_fj": float(sizing["clock_route_fj"]),
                     "worst_ns": float(sizing["worst"]["delay_ns"]),
                     "worst_at": (sizing["worst"]["corner"], float(sizing["worst"]["temp_c"])),
                     "quarter_ns": float(sizing["quarter_tail"]["delay_ns"]),
                     "quarter_at": (sizing["quarter_tail"]["corner"], float(sizing["quarter_tail"]["temp_c"])),
                     "structure": sizing["structure"], "sizes": dict(sizing["sizes"])}
    except (KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"{folder}/sizing/strongarm.json: no figure {error!r}") from None
    from ..blocks.strongarm import Sizes
    fields = [field.name for field in dataclasses.fields(Sizes)]
    if sorted(predicted["sizes"]) != sorted(fields):
        raise CandidateError(f"{folder}/sizing/strongarm.json: sizes {sorted(predicted['sizes'])}, expected {fields}")
    row = dict(predicted)
    run = os.path.join(folder, "run.txt")
    if not os.path.isfile(run):
        raise CandidateError(f"{run}: no such file; make candidates names the run there")
    with open(run) as handle:
        row["run"] = handle.read().strip()
    if not row["run"] or "\n" in row["run"]:
        raise CandidateError(f"{run}: not one line naming the run")
    values = {variant: os.path.join(folder, f"tran{variant}", "spec", "values.csv") for variant in VARIANTS}
    row["energies"] = _points(values[""], "energy_corners", points)
    row["delays"] = _points(values[""], "delay", points)
    row["quarters"] = _points(values["_quarter"], "delay", points)
    row["short_energy"] = _points(values["_short_tail"], "energy_corners", points)[TYPICAL]
    row["short_quarters"] = _points(values["_short_tail_quarter"], "delay", points)
    row["energy"] = row["energies"][TYPICAL]
    limit, memory_points = memory_row
    try:
        lines = memory_study(os.path.join(folder, "memory", "spec"), limit, memory_points)
    except MemoryStudyError as error:
        raise CandidateError(str(error)) from None
    row["memory"] = {(line["corner"], line["temp"]): line["judged"] for line in lines}
    summary = _json(os.path.join(folder, "mc", "summary.json"))
    try:
        offset = summary["offset"]
        row["offset"] = {"count": int(offset["count"]), "sigma": float(offset["sigma"]),
                         "upper": float(offset["sigma_upper"]), "voided": list(offset["voided"])}
    except (KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"{folder}/mc/summary.json: no offset figure {error!r}") from None
    return row


# ---- the verdicts and the choice

def verdicts(row, limits, targets):
    """{row name: holds} of the rows that a candidate must hold before it can be taken."""
    ratio = targets["extraction_ratio"]
    return {
        "energy": row["energy"] <= limits["energy_fj"],
        "delay": _worst(row["delays"])[0] * ratio <= targets["delay_ns"],
        "quarter tail": _worst(row["quarters"])[0] > targets["quarter_tail_ns"],
        "offset": row["offset"]["count"] >= MARGIN_SAMPLES and row["offset"]["upper"] <= limits["offset_mv"],
        "memory": max(row["memory"].values()) <= limits["memory_mv"],
    }


def choose(rows, limits, targets):
    """(name, why) of the least schematic energy among the candidates that hold every row, and whether
    it reaches the target or may be taken by the fallback; (None, why) when none may be taken."""
    holding = [name for name, row in rows.items() if all(verdicts(row, limits, targets).values())]
    if not holding:
        return None, "no candidate holds every row"
    least = min(holding, key=lambda name: (rows[name]["energy"], list(rows).index(name)))
    row = rows[least]
    with_route = row["energy"] + row["route_fj"]
    extracted = with_route * targets["extraction_ratio"]
    if with_route <= targets["energy_fj"]:
        return least, f"reaches {targets['energy_fj']:g} fJ with the route estimate"
    if extracted <= limits["energy_fj"]:
        return least, (f"misses {targets['energy_fj']:g} fJ and is taken because its predicted energy after "
                       f"extraction, {extracted:.1f} fJ, is at most {limits['energy_fj']:g} fJ")
    return None, (f"the least energy that holds every row, {least}, predicts {extracted:.1f} fJ after extraction, "
                  f"over {limits['energy_fj']:g} fJ, so the fallback does not take it")


# ---- the document

BEGIN = f".. generated by {GENERATOR}: begin"
END = f".. generated by {GENERATOR}: end"


def _at(point):
    return f"{point[0]} {point[1]:g} C"


def _sizes(sizes):
    return (f"tail 4 x {sizes['tail_w']:g}/{sizes['tail_l']:g}; pair {sizes['pair_fingers']} x "
            f"{sizes['pair_w']:g}/{sizes['pair_l']:g} (W L {sizes['pair_fingers'] * sizes['pair_w'] * sizes['pair_l']:.2f} "
            f"um2 a device); latch nfet {sizes['latch_fingers']} x {sizes['latch_w_n']:g}/{sizes['latch_l']:g}, pfet "
            f"{sizes['latch_fingers']} x {sizes['latch_w_p']:g}/{sizes['latch_l']:g}; inverters "
            f"{sizes['inverter_w_n']:g} and {sizes['inverter_w_p']:g}/{sizes['inverter_l']:g}")


def document(rows, abouts, limits, targets, run_name):
    """The candidate tables and the choice, as reStructuredText lines."""
    from .energy import list_table

    ratio = targets["extraction_ratio"]
    points = list(next(iter(rows.values()))["energies"])
    text = [f"Table: {run_name}. Energies in fJ and delays in ns on the schematic, at tt and 27 C where no "
            f"point is named; sizes as fingers x W/L in um. The extraction ratio is the spec's assumed {ratio:g}, "
            f"for energy and delay alike, until the layout measures one.", ""]
    text += list_table(["candidate", "structure and sizes", "run"],
                       [[f"``{name}``", f"{abouts[name]}: ``{row['structure']}``; {_sizes(row['sizes'])}",
                         row["run"]] for name, row in rows.items()], "20 60 20") + [""]
    table = []
    for name, row in rows.items():
        with_route = row["energy"] + row["route_fj"]
        greatest, where = _worst(row["energies"])
        table.append([f"``{name}``", f"{row['energy']:.1f}", f"{with_route:.1f}", f"{with_route * ratio:.1f}",
                      f"{row['energy_fj']:.1f} ({with_route / row['energy_fj']:.3f})",
                      f"{greatest:.1f} at {_at(where)}",
                      f"{row['energy'] - row['short_energy']:+.1f} (L {row['sizes']['tail_l']:g} against "
                      f"{row['short_tail_l']:g})"])
    text += list_table(["candidate", "energy", "with the route estimate", "predicted after extraction",
                        "model with the route (simulated over model)", "greatest of the nine points",
                        "cost of the tail's L"], table, "16 10 12 12 18 16 16") + [""]
    table = []
    for name, row in rows.items():
        worst, where = _worst(row["delays"])
        quarter, quarter_at = _worst(row["quarters"])
        short, short_at = _worst(row["short_quarters"])
        table.append([f"``{name}``", f"{worst:.3f} at {_at(where)}; {worst * ratio:.3f}",
                      f"{row['worst_ns']:.3f} at {_at(row['worst_at'])} ({worst / row['worst_ns']:.3f})",
                      f"{quarter:.3f} at {_at(quarter_at)}; {quarter * ratio:.3f}",
                      f"{row['quarter_ns']:.3f} at {_at(row['quarter_at'])} ({quarter / row['quarter_ns']:.3f})",
                      f"{short:.3f} at {_at(short_at)}"])
    text += list_table(["candidate", "worst delay; after extraction", "model (simulated over model)",
                        "quarter tail worst; after extraction", "quarter tail, model (simulated over model)",
                        "quarter tail with the tail at the least L"], table, "16 18 18 18 18 12") + [""]
    table = []
    for name, row in rows.items():
        offset = row["offset"]
        memory, memory_at = _worst(row["memory"])
        held = verdicts(row, limits, targets)
        missed = [key for key, holds in held.items() if not holds]
        table.append([f"``{name}``", f"{offset['sigma']:.3f}; {offset['upper']:.3f}",
                      f"{offset['count']}" + (f" ({len(offset['voided'])} voided)" if offset["voided"] else ""),
                      f"{memory:.4f} at {_at(memory_at)}",
                      "every row" if not missed else "misses " + ", ".join(missed)])
    text += list_table(["candidate", "offset sigma; upper 95% bound (mV)", "samples that ran",
                        "memory plus bracket, greatest (mV)", "holds"], table, "20 20 14 24 22") + [""]
    header = ["candidate"] + [_at(point) for point in points]
    text += ["Energy at the nine points:", ""]
    text += list_table(header, [[f"``{name}``"] + [f"{row['energies'][point]:.1f}" for point in points]
                                for name, row in rows.items()]) + [""]
    text += ["Worst delay of the quarter tail at the nine points:", ""]
    text += list_table(header, [[f"``{name}``"] + [f"{row['quarters'][point]:.3f}" for point in points]
                                for name, row in rows.items()]) + [""]
    memory_points = list(next(iter(rows.values()))["memory"])
    text += ["Memory plus the bisection's bracket (mV) at the nine points:", ""]
    text += list_table(["candidate"] + [_at(point) for point in memory_points],
                       [[f"``{name}``"] + [f"{row['memory'][point]:.4f}" for point in memory_points]
                        for name, row in rows.items()]) + [""]
    chosen, why = choose(rows, limits, targets)
    rule = (f"The rows: energy at most {limits['energy_fj']:g} fJ on the schematic, worst delay times "
            f"{ratio:g} at most {targets['delay_ns']:g} ns, quarter-tail worst delay over "
            f"{targets['quarter_tail_ns']:g} ns on the schematic, upper 95% bound of sigma over at least "
            f"{MARGIN_SAMPLES} samples at most {limits['offset_mv']:g} mV, memory plus bracket at most "
            f"{limits['memory_mv']:g} mV at every point.")
    text += [rule, ""]
    text.append(f"Chosen: ``{chosen}``, which {why}." if chosen else f"None is taken: {why}.")
    return text


def place(document_text, block_lines):
    if document_text.count(BEGIN) != 1 or document_text.count(END) != 1 or \
            document_text.index(BEGIN) > document_text.index(END):
        raise CandidateError(f"the document holds no single pair of markers '{BEGIN}' and '{END}'")
    head, rest = document_text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n\n" + "\n".join(block_lines) + "\n" + END + tail


def table_command(args):
    from .mc import McError, read_limits
    from .memory import MemoryStudyError, read_row
    from ..sizing import spec as block_spec
    from ..sizing.spec import SpecError

    try:
        limits = read_limits("signoff/strongarm.limits.toml")
        memory_row = read_row("signoff/strongarm.toml")
        spec = block_spec.read(args.spec)
    except (McError, MemoryStudyError, SpecError) as error:
        raise CandidateError(str(error)) from None
    limits["memory_mv"] = memory_row[0]
    rows, abouts = {}, {}
    for candidate in read_candidates(args.candidates):
        name = candidate["name"]
        rows[name] = read_candidate(os.path.join(args.runs, name), spec.points, memory_row)
        try:
            own = block_spec.read(os.path.join(args.runs, name, "strongarm.toml"))
        except SpecError as error:
            raise CandidateError(str(error)) from None
        rows[name]["short_tail_l"] = min(own.roles["tail"].lengths)
        abouts[name] = candidate.get("about", name)
    lines = document(rows, abouts, limits, spec.targets, args.run)
    print("\n".join(lines))
    if args.doc:
        with open(args.doc) as handle:
            text = handle.read()
        with open(args.doc, "w") as handle:
            handle.write(place(text, lines))
    return 0


# ---- the command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("names", "write", "table"))
    parser.add_argument("--candidates", default=CANDIDATES)
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--out", default="build/candidates", help="write: the candidates' folders")
    parser.add_argument("--runs", default="build/candidates", help="table: the folders that make candidates ran")
    parser.add_argument("--run", help="table: the command and commit that made the runs")
    parser.add_argument("--doc", help="table: the document whose candidate table is replaced")
    args = parser.parse_args(argv)
    try:
        if args.kind == "names":
            print(" ".join(candidate["name"] for candidate in read_candidates(args.candidates)))
        elif args.kind == "write":
            for name in write(args.out, args.spec, args.candidates,
                              progress=lambda line: print(f"{GENERATOR}: {line}", file=sys.stderr, flush=True)):
                print(name)
        else:
            if not args.run:
                parser.error("table needs --run, the command and commit that made the runs")
            return table_command(args)
    except CandidateError as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
