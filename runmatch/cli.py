import argparse
import json
import os
import re
import sys

from . import tech
from .cells.latch import ALLOWED, Latch, _cross, _fingers, _float, _span, _two
from .cells.pair import MAX_DUMMIES, MAX_FINGERS, Pair
from .errors import OptionError
from .layout import NAME_RULE
from .numbers import NUMBER_FORM, WHOLE_FORM, read_number, read_whole


class _Parser(argparse.ArgumentParser):
    """Argument errors end in one line that names the option and what it takes, and exit status 2."""

    def __init__(self, *args, **kwargs):
        # an abbreviated option would pass for another one
        super().__init__(*args, allow_abbrev=False, **kwargs)
        # argparse takes -inf, -nan and -1e3 for options, so a word of a minus and a digit, a point, inf or
        # nan is read as a value, which the number reader then refuses with the allowed form
        self._negative_number_matcher = re.compile(r"^-(\d|\.\d|inf|nan)", re.IGNORECASE)

    def error(self, message):
        match = re.match(r"argument (\S+?)(?:/\S+)?: expected one argument", message)
        if match:
            message = f"{match.group(1)}: expects one value"
            help = self._help_of(match.group(1))
            if help:
                message += f" (allowed: {help})"
        message = message.replace("argument ", "")
        self.exit(2, f"{self.prog}: {message}\n")

    def _help_of(self, option):
        for action in self._actions:
            if option in action.option_strings:
                return action.help
        return None

    def options(self):
        return [option for action in self._actions for option in action.option_strings
                if option.startswith("--") and option != "--help"]


def _number(text):
    try:
        return read_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{error} (allowed: a length in um, written as {NUMBER_FORM})") from None


def _whole(least, most):
    def parse(text):
        try:
            return read_whole(text)
        except ValueError as error:
            raise argparse.ArgumentTypeError(
                f"{error} (allowed: a whole number from {least} to {most}, written as {WHOLE_FORM})") from None
    return parse


def _token(value):
    text = f"{value:g}".replace(".", "p").replace("-", "m")
    return text


def pair_name(args):
    pattern = args.pattern.lower().replace("/", "_")
    return (f"pair_{args.type}_w{_token(args.w)}_l{_token(args.l)}_f{args.fingers}_{pattern}"
            f"_d{args.dummies}_r{args.ring}")


def _pair(args):
    return Pair(type=args.type, w=args.w, l=args.l, fingers=args.fingers, pattern=args.pattern,
                dummies=args.dummies, ring=args.ring, name=pair_name(args) if args.name is None else args.name)


def _latch(args):
    cross = _cross(args.cross)
    w = _two("w", args.w, lambda value: _float("w", value))
    l = _two("l", args.l, lambda value: _float("l", value))
    fingers = _two("fingers", args.fingers, _fingers)
    if args.name is None:
        def values(items, form=_token):
            return "_".join(form(item) for item in (items[:1] if items[0] == items[1] else items))
        name = f"latch_{'_'.join(cross)}_w{values(w)}_l{values(l)}_f{values(fingers, str)}"
    else:
        name = args.name
    return Latch(cross=cross, w=w, l=l, fingers=fingers, name=name)


def _writable(out, folders=(), files=()):
    """Refuse a build folder, a folder under it or a file in one that the command cannot write, before
    anything is drawn, sized or written."""
    allowed = "a folder that exists or can be made"
    if not out:
        raise OptionError("out", "an empty folder name", allowed)
    for folder in [out, *(os.path.join(out, name) for name in folders)]:
        if os.path.exists(folder) and not os.path.isdir(folder):
            raise OptionError("out", f"'{folder}' is a file, not a folder", allowed)
    for path in files:
        if os.path.isdir(path):
            raise OptionError("out", f"'{path}' is a folder, where the command writes a file", allowed)
    existing = os.path.normpath(out)
    while not os.path.exists(existing):
        existing = os.path.dirname(existing) or os.curdir
    if not os.path.isdir(existing):
        raise OptionError("out", f"'{existing}' is a file, not a folder", allowed)
    if not os.access(existing, os.W_OK | os.X_OK):
        raise OptionError("out", f"'{existing}' cannot be written", allowed)


def _write(cell, folder, prog):
    gds = os.path.join(folder, f"{cell.name}.gds")
    spice = os.path.join(folder, f"{cell.name}.spice")
    _writable(folder, files=(gds, spice))
    cell.write_gds(gds)
    cell.subckt.write(spice, generator=prog)
    print(gds)
    print(spice)


NUMBERS = (f"A number is written as {NUMBER_FORM}, and a whole number as {WHOLE_FORM}, so a sign, "
           "underscores, spaces, hexadecimal, inf and nan are refused.")
OUT = "build folder, a folder that exists or can be made (default: build)"


def parser():
    top = _Parser(prog="runmatch", description="Matched analog primitives on sky130A.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=_Parser)

    pair = commands.add_parser("pair", help="a matched MOS pair in a common-centroid pattern",
                               description="Draw a matched pair and write build/pair/NAME.gds and NAME.spice. "
                               "NAME is pair_TYPE_wW_lL_fFINGERS_PATTERN_dDUMMIES_rRING, with '.' written "
                               f"as 'p' and '/' as '_', unless --name gives it. {NUMBERS}")
    pair.add_argument("--type", required=True, choices=list(tech.MOS), metavar="DEVICE",
                      help=f"kit device: {', '.join(tech.MOS)}")
    pair.add_argument("--w", required=True, type=_number,
                      help=f"width of one finger, {_span('w')}, the range of the kit's models")
    pair.add_argument("--l", required=True, type=_number,
                      help=f"gate length, {_span('l')}, the range of the kit's models")
    pair.add_argument("--fingers", required=True, type=_whole(2, MAX_FINGERS),
                      help=f"fingers of each device, 2 to {MAX_FINGERS}, a whole number in every unit; an odd "
                      "number a unit only where every boundary between an A and a B unit can be the source")
    pair.add_argument("--pattern", required=True,
                      help="units top row first, such as ABBA/BAAB; at most two rows")
    pair.add_argument("--dummies", type=_whole(0, MAX_DUMMIES), default=1,
                      help=f"dummy fingers at each row end, and dummy rows above and below when not 0; 0 to "
                      f"{MAX_DUMMIES} (default 1)")
    pair.add_argument("--ring", required=True, choices=list(tech.RINGS), metavar="TYPE",
                      help="guard ring: p (P+ tap on the substrate, nfet) or n (N+ tap in the n-well, pfet)")
    pair.add_argument("--name", help=f"cell name, {NAME_RULE} (default: formed from the options)")
    pair.add_argument("--out", default="build", help=OUT)
    pair.set_defaults(draw=_pair, folder="pair")

    latch = commands.add_parser("latch", help="the cross-coupled nfet and pfet pairs of a StrongArm latch",
                                description="Draw the latch and write build/latch/NAME.gds and NAME.spice. "
                                "A value given once serves both devices, and two values separated by a comma "
                                "give the nfet's, then the pfet's. NAME is latch_NFET_PFET_wW_lL_fFINGERS, "
                                "with '.' written as 'p' and ',' as '_', unless --name gives it. "
                                f"{NUMBERS}")
    latch.add_argument("--cross", required=True, metavar="NFET,PFET", help=ALLOWED["cross"])
    latch.add_argument("--w", required=True, help=f"finger widths, one or nfet,pfet, each {_span('w')}")
    latch.add_argument("--l", required=True, help=f"gate lengths, one or nfet,pfet, each {_span('l')}")
    latch.add_argument("--fingers", default="2",
                       help=f"fingers of each device, one or nfet,pfet, each 1 to {MAX_FINGERS} (default 2)")
    latch.add_argument("--name", help=f"cell name, {NAME_RULE} (default: formed from the options)")
    latch.add_argument("--out", default="build", help=OUT)
    latch.set_defaults(draw=_latch, folder="latch")

    block = commands.add_parser("block", help="a whole block, sized from its design inputs",
                                description="Size the block from its design inputs and the device table, "
                                "write build/spice/NAME.spice and build/sizing/NAME.json, and draw the "
                                "routed core of the pair, latch and reset pfets into build/gds/sa_core.gds "
                                "and build/spice/sa_core.spice.")
    block.add_argument("name", choices=["strongarm"], metavar="NAME", help="block: strongarm")
    block.add_argument("--spec", required=True, help="design inputs, such as spec/strongarm.toml")
    block.add_argument("--out", default="build", help=OUT)
    block.set_defaults(draw=None, folder=None)
    top.commands = commands.choices
    return top


TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizing", "devtable.csv")


def build_strongarm(spec_path, out, table_path=TABLE, progress=None):
    """Size the comparator, write its schematic and the sizing report, and draw its routed core and the
    whole comparator; return the five paths.  `progress` takes a line at each stage."""
    from .blocks import strongarm as block
    from .sizing import devtable, spec as block_spec, strongarm as sizing

    def report(line):
        if progress:
            progress(line)

    spice = os.path.join(out, "spice", "strongarm.spice")
    report_path = os.path.join(out, "sizing", "strongarm.json")
    spec = block_spec.read(spec_path)
    table = devtable.load(table_path)
    shown = os.path.relpath(table_path)
    shown = table_path if shown.startswith(os.pardir) else shown
    report(f"read {spec_path} and the device table {shown} ({len(table.values)} figures)")

    prediction = sizing.size(spec, table, progress=report)
    options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
    schematic = block.flat("strongarm", block.parts(prediction.sizes, options["tail"], options["pair"],
                                                    spec.structure))
    report(f"drew the chosen tail, pair and latch and joined the schematic of {len(schematic.devices)} devices")

    schematic.write(spice, generator="runmatch block strongarm")

    # the comparator's core (pair, latch, reset pfets) placed in rows and routed
    from .blocks.core import core
    core_cell, routing = core(prediction.sizes, options["pair"], spec.structure)
    core_gds = os.path.join(out, "gds", f"{core_cell.name}.gds")
    core_spice = os.path.join(out, "spice", f"{core_cell.name}.spice")
    core_cell.write_gds(core_gds)
    core_cell.subckt.write(core_spice, generator="runmatch block strongarm")
    box = core_cell.bbox()
    report(f"drew {core_cell.name}, {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, "
           f"{sum(len(names) for names in routing.tracks.get(0, []))} track spans in its channel")

    # the whole comparator: tail, pair, latch, reset pfets and inverters in one ring
    from .blocks.comparator import comparator
    block_cell, _ = comparator(prediction.sizes, options["tail"], options["pair"], spec.structure)
    block_gds = os.path.join(out, "gds", f"{block_cell.name}.gds")
    block_cell.write_gds(block_gds)
    box = block_cell.bbox()
    report(f"drew {block_cell.name}, {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um = "
           f"{box.width() * box.height() * 1e-6:.2f} um2")
    data = {"spec": str(spec_path), "table": os.path.relpath(table_path), "structure": spec.structure,
            **prediction.as_dict(spec.targets)}
    os.makedirs(os.path.dirname(report_path), exist_ok=True)
    temporary = f"{report_path}.tmp{os.getpid()}"
    with open(temporary, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    os.replace(temporary, report_path)
    report(f"wrote {spice}, {report_path}, {core_gds}, {core_spice} and {block_gds}")
    return spice, report_path, core_gds, core_spice, block_gds


def _block(args):
    from .sizing.devtable import DevTableError
    from .sizing.spec import SpecError
    from .route import RouteError
    from .sizing.strongarm import SizingError

    _writable(args.out, folders=("spice", "sizing", "gds"),
              files=(os.path.join(args.out, "spice", "strongarm.spice"),
                     os.path.join(args.out, "sizing", "strongarm.json"),
                     os.path.join(args.out, "gds", "sa_core.gds"),
                     os.path.join(args.out, "spice", "sa_core.spice"),
                     os.path.join(args.out, "gds", "strongarm.gds")))
    try:
        paths = build_strongarm(args.spec, args.out,
                                progress=lambda line: print(f"runmatch block: {line}", file=sys.stderr, flush=True))
    except SpecError as error:
        print(f"runmatch block: --spec: {error}", file=sys.stderr)
        return 2
    except (DevTableError, SizingError, RouteError) as error:
        print(f"runmatch block: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


def _unknown(arguments, args, words):
    """One line for the first word that no option of the command takes."""
    command = arguments.commands[args.command]
    word = words[0]
    what = "no such option" if word.startswith("-") else "not a value of any option"
    return f"runmatch {args.command}: {word}: {what} (allowed: {', '.join(command.options())})"


def main(argv=None):
    arguments = parser()
    try:
        args, words = arguments.parse_known_args(argv)
        if words:
            print(_unknown(arguments, args, words), file=sys.stderr)
            return 2
        if args.draw is None:
            return _block(args)
        _writable(args.out, folders=(args.folder,))
        cell = args.draw(args)
        _write(cell, os.path.join(args.out, args.folder), f"runmatch {args.command}")
    except OptionError as error:
        command = f"runmatch {args.command}" if "args" in locals() else "runmatch"
        print(f"{command}: {error.line()}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
