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
import math
import os
import shutil
import sys
import tomllib

from . import readers
from ..netlist import Subckt

GENERATOR = "python -m runmatch.study.candidates"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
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
    if not os.path.isfile(path):
        raise CandidateError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CandidateError(f"{path}: not TOML ({error})") from None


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
    """The design inputs of base with the candidate's structure and the keys of its tables put in."""
    data = {key: dict(value) if isinstance(value, dict) else value for key, value in base.items()}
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
        pieces = block.parts(chosen, options["tail"], options["pair"], spec.reset_nodes)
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
            spice, report = build_strongarm(path, folder, progress=progress)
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
