import argparse
import os
import sys

from .catalog import CELLS

GENERATOR = "python -m runmatch.build"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Draw every signed-off cell.")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"{GENERATOR}: no cell {', '.join(unknown)} (allowed: {', '.join(CELLS)})", file=sys.stderr)
        return 2
    for name in names:
        cell = CELLS[name](name)
        cell.write_gds(os.path.join(args.out, "gds", f"{name}.gds"))
        cell.subckt.write(os.path.join(args.out, "spice", f"{name}.spice"), generator=GENERATOR)
        print(f"{name}: {cell.bbox().width() / 1000:.3f} x {cell.bbox().height() / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
