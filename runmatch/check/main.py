import argparse
import sys
import traceback
from pathlib import Path

from . import centroid, dummy_rows, extract, fingers, guard_ring, lengths, spec
from .findings import Finding
from .groups import resolve

PROGRAM = "check-layout"


def check_cell(gds, spec_folder):
    """Findings for one GDS; an empty list is a pass."""
    findings = []
    extraction = None
    try:
        extraction = extract.read(gds)
    except extract.LayoutError as error:
        findings.append(Finding("LAYOUT UNREADABLE", f"{gds}: {error}"))
    if extraction is not None:
        findings += [Finding("EXTRACTION ERROR", error) for error in extraction.errors]

    path = Path(spec_folder) / f"{Path(gds).stem}.toml"
    groups = None
    try:
        groups = spec.read(path)
        pairs = spec.differential(path)
    except FileNotFoundError:
        findings.append(Finding("SPEC MISSING", f"no {path}"))
    except (OSError, spec.SpecError) as error:
        findings.append(Finding("SPEC UNREADABLE", f"{path}: {error}"))

    if findings:
        return findings
    for group in groups:
        members, stops = resolve(extraction, group)
        findings += stops
        if members is None:
            continue
        for module in (centroid, fingers, guard_ring, dummy_rows):
            findings += module.check(extraction, members)
    findings += lengths.check(extraction, pairs)
    return findings


def run(gds_folder, spec_folder, out=sys.stdout):
    """Print every finding and a summary line; return the number of findings."""
    folder = Path(gds_folder)
    layouts = sorted(folder.glob("*.gds")) if folder.is_dir() else []
    if not layouts:
        print(f"{PROGRAM}: NO LAYOUTS no *.gds in {folder}", file=out)
        return 1

    count = 0
    for gds in layouts:
        try:
            findings = check_cell(gds, spec_folder)
        except Exception as error:
            where = traceback.extract_tb(error.__traceback__)[-1]
            findings = [Finding("CHECK CRASHED", f"{type(error).__name__}: {error} "
                                                 f"({Path(where.filename).name}:{where.lineno})")]
        for finding in findings:
            print(finding.line(gds.stem), file=out)
        count += len(findings)
    print(f"{PROGRAM}: {len(layouts)} layouts, {count} findings", file=out)
    return count


def print_lengths(gds, spec_folder, out=sys.stdout):
    """The drawn length in um of both nets of every differential pair of one cell, layer by layer."""
    path = Path(spec_folder) / f"{Path(gds).stem}.toml"
    try:
        extraction = extract.read(gds)
        pairs = spec.differential(path)
    except (OSError, extract.LayoutError, spec.SpecError) as error:
        print(f"{PROGRAM}: {error}", file=out)
        return 1
    if not pairs:
        print(f"{PROGRAM}: {path} names no differential pair", file=out)
        return 1
    print(f"{'net':<8}{' '.join(f'{layer:>7}' for layer in lengths.WIDTH)}", file=out)
    status = 0
    for pair in pairs:
        for net in pair:
            found = lengths.lengths(extraction, net)
            if found is None:
                print(f"{net:<8}no net labelled {net}", file=out)
                status = 1
                continue
            print(f"{net:<8}{' '.join(f'{found[layer]:7.3f}' for layer in lengths.WIDTH)}", file=out)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m runmatch.check",
                                     description="Check matched groups in every GDS of a folder.")
    parser.add_argument("--gds", default="build/gds", help="folder of GDS files (default: build/gds)")
    parser.add_argument("--spec", default="spec", help="folder of CELL.toml group files (default: spec)")
    parser.add_argument("--lengths", metavar="CELL", help="print the drawn lengths in um of the nets of CELL's "
                        "differential pairs on every wiring layer, and check nothing")
    args = parser.parse_args(argv)
    if args.lengths:
        return print_lengths(Path(args.gds) / f"{args.lengths}.gds", args.spec)
    return 1 if run(args.gds, args.spec) else 0
