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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m runmatch.check",
                                     description="Check matched groups in every GDS of a folder.")
    parser.add_argument("--gds", default="build/gds", help="folder of GDS files (default: build/gds)")
    parser.add_argument("--spec", default="spec", help="folder of CELL.toml group files (default: spec)")
    args = parser.parse_args(argv)
    return 1 if run(args.gds, args.spec) else 0
