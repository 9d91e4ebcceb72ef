"""Variants of the comparator's schematic for the offset bench's cases and the offset study.

    python -m runmatch.study.variants lifted --schematic cells/strongarm.spice --lift 3m
    python -m runmatch.study.variants only --keep pair --schematic cells/strongarm.spice

`lifted` moves the gates of the input devices on inp to a node that a voltage source lifts above
inp, a known offset inside the comparator.  `only` keeps the kit's mismatch on one group of devices
(pair, latch, its nfets latch_n or its pfets latch_p, or rest) and sets mult = 1e6 on all the others:
in the kit's nfet_01v8 and pfet_01v8 subcircuits mult divides the threshold's mismatch term by
sqrt(l w mult) and enters nothing else, so those devices keep their sizes and lose their mismatch
(1000 times less).  A test shows that the variants read the same offset as the schematic without
mismatch.
"""
import argparse
import sys

from .. import tech

GROUPS = ("pair", "latch", "latch_n", "latch_p", "rest")
QUIET = "1e6"
KIT_DEVICES = tuple(device["model"] for device in tech.MOS.values())


class VariantError(Exception):
    pass


def _devices(lines):
    """(index, fields) of every kit device line of the one subcircuit."""
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise VariantError(f"{len(subckts)} subcircuits, expected one")
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5:
            if fields[5] not in KIT_DEVICES:
                raise VariantError(f"line {index + 1}: {fields[5]} is not a device this script knows")
            found.append((index, fields))
    if not found:
        raise VariantError("no kit device in the schematic")
    return found


def group(fields):
    """pair: gate on an input; latch: the cross-coupled devices, gate and drain on outp or outn; rest:
    the tail, the reset pfets, the inverters and every dummy."""
    drain, gate = fields[1], fields[2]
    if gate in ("inp", "inn"):
        return "pair"
    if gate in ("outp", "outn") and drain in ("outp", "outn"):
        return "latch"
    return "rest"


def member(fields, keep):
    """Whether a device belongs to the group keep; latch_n and latch_p split the latch by type."""
    role = group(fields)
    if keep in ("latch_n", "latch_p"):
        return role == "latch" and fields[5] == tech.MOS[{"latch_n": "nfet_01v8", "latch_p": "pfet_01v8"}[keep]]["model"]
    return role == keep


def lifted(text, lift):
    """The schematic with the input devices on inp driven from inp_lifted = inp + lift."""
    lines = text.splitlines()
    moved = 0
    for index, fields in _devices(lines):
        if fields[2] == "inp":
            fields[2] = "inp_lifted"
            lines[index] = " ".join(fields)
            moved += 1
    if not moved:
        raise VariantError("no device has its gate on inp")
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, f"vlift inp_lifted inp {lift}")
    header = f"* written by python -m runmatch.study.variants lifted --lift {lift}; do not edit\n"
    return header + "\n".join(line for line in lines if not line.startswith("* generated")) + "\n"


def only(text, keep):
    """The schematic with the kit's mismatch left on the group keep alone."""
    if keep not in GROUPS:
        raise VariantError(f"no group {keep!r}; the groups are {', '.join(GROUPS)}")
    lines = text.splitlines()
    kept = 0
    for index, fields in _devices(lines):
        if member(fields, keep):
            kept += 1
        else:
            lines[index] = " ".join(fields + [f"mult={QUIET}"])
    if not kept:
        raise VariantError(f"no device in the group {keep}")
    header = f"* written by python -m runmatch.study.variants only --keep {keep}; mismatch on the {keep} alone\n"
    return header + "\n".join(line for line in lines if not line.startswith("* generated")) + "\n"


SIGNALS = ("dp", "dn", "outp", "outn", "tail")
RAILS = {"vss": "vss", "vdd": "vdd"}      # a dummy's gate rail, and the rail its terminals go to


def _param(fields, key):
    """The value of one of a device line's parameters, such as W or PD."""
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if name.upper() == key:
            return float(value)
    raise VariantError(f"{fields[0]}: no {key}")


def retied(text, which):
    """The schematic with the dummies' terminals on dp, dn, outp, outn and tail moved to the dummy's own
    rail: "outer" moves only a row's outer end, the diffusion that no active finger shares (its
    perimeter beyond its width), which a layout may tie to the rail; "all" moves every such terminal,
    shared ones too, a bound that no drawn row reaches.  A dummy is a device whose gate is on vss or
    vdd; its junctions stay as drawn."""
    if which not in ("outer", "all"):
        raise VariantError(f"no retie {which!r}; the choices are outer and all")
    lines = text.splitlines()
    moved = 0
    for index, fields in _devices(lines):
        rail = RAILS.get(fields[2])
        if rail is None:
            continue
        for position, key in ((1, "PD"), (3, "PS")):
            if fields[position] not in SIGNALS:
                continue
            if which == "all" or _param(fields, key) > _param(fields, "W") + 1e-9:
                fields[position] = rail
                moved += 1
        lines[index] = " ".join(fields)
    if not moved:
        raise VariantError("no dummy terminal on dp, dn, outp, outn or tail to move")
    header = f"* written by python -m runmatch.study.variants retied --which {which}; do not edit\n"
    return header + "\n".join(line for line in lines if not line.startswith("* generated")) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m runmatch.study.variants", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("lifted", "only", "retied"))
    parser.add_argument("--which", default="outer", help="retied: outer or all")
    parser.add_argument("--schematic", default="cells/strongarm.spice")
    parser.add_argument("--lift", default="3m")
    parser.add_argument("--keep", default="pair")
    parser.add_argument("--out", help="the file to write; standard output without it")
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as handle:
            text = handle.read()
        written = {"lifted": lambda: lifted(text, args.lift), "only": lambda: only(text, args.keep),
                   "retied": lambda: retied(text, args.which)}[args.kind]()
    except (OSError, VariantError) as error:
        print(f"variants: {error}", file=sys.stderr)
        return 2
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(written)
    else:
        sys.stdout.write(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
