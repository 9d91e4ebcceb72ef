from .cells.latch import Latch
from .cells.mirror import Mirror
from .cells.pair import Pair

# pair_abba is what the README's pair command draws; the others hold the generator's other paths
PAIR_COMMAND = dict(type="nfet_01v8", w=2, l=0.5, fingers=8, pattern="ABBA/BAAB", dummies=1, ring="p")

PAIRS = {
    "pair_abba": PAIR_COMMAND,
    "pair_ab": dict(type="nfet_01v8", w=2, l=0.5, fingers=4, pattern="AB/BA", dummies=1, ring="p"),
    "pair_min": dict(type="nfet_01v8", w=0.42, l=0.15, fingers=8, pattern="ABBA/BAAB", dummies=1, ring="p"),
    "pair_row": dict(type="nfet_01v8", w=1.5, l=0.5, fingers=4, pattern="ABBA", dummies=2, ring="p"),
    "pair_bare": dict(type="nfet_01v8", w=2, l=0.5, fingers=8, pattern="ABBA/BAAB", dummies=0, ring="p"),
    "pair_pfet": dict(type="pfet_01v8", w=1, l=0.15, fingers=4, pattern="ABBA", dummies=1, ring="n"),
    "pair_pfet_ab": dict(type="pfet_01v8", w=0.42, l=0.15, fingers=4, pattern="AB/BA", dummies=2, ring="n"),
    # one finger a unit, each beside its two-finger twin (pair_unit2, pair_pfet_ab)
    "pair_unit1": dict(type="nfet_01v8", w=1, l=0.15, fingers=2, pattern="ABBA", dummies=1, ring="p"),
    "pair_unit2": dict(type="nfet_01v8", w=1, l=0.15, fingers=4, pattern="ABBA", dummies=1, ring="p"),
    "pair_pfet_unit1": dict(type="pfet_01v8", w=0.42, l=0.15, fingers=2, pattern="AB/BA", dummies=2, ring="n"),
    "pair_rows_unit1": dict(type="nfet_01v8", w=0.42, l=0.15, fingers=4, pattern="ABBA/BAAB", dummies=1, ring="p"),
}

# latch is what the README's latch command draws
LATCH_COMMAND = dict(cross=("nfet_01v8", "pfet_01v8"), w=(1, 2), l=0.15)

LATCHES = {
    "latch": LATCH_COMMAND,
    "latch_unit": dict(cross=("nfet_01v8", "pfet_01v8"), w=(0.42, 0.84), l=0.15, fingers=1),
    "latch_odd": dict(cross=("nfet_01v8", "pfet_01v8"), w=(1, 1.5), l=(0.15, 0.25), fingers=(3, 2)),
}

MIRRORS = {
    "mirror_x4": dict(type="nfet_01v8", w=1, l=0.5, fingers=2, ratio=4, pattern="BBABB", dummies=1, ring="p"),
    "mirror_pfet_x2": dict(type="pfet_01v8", w=1, l=0.5, fingers=4, ratio=2, pattern="BAB/BAB", dummies=1,
                           ring="n"),
}

CELLS = {name: (lambda name, options=options: Pair(name=name, **options)) for name, options in PAIRS.items()}
CELLS.update({name: (lambda name, options=options: Latch(name=name, **options)) for name, options in LATCHES.items()})
CELLS.update({name: (lambda name, options=options: Mirror(name=name, **options))
              for name, options in MIRRORS.items()})
