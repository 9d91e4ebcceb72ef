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

CELLS = {name: (lambda name, options=options: Pair(name=name, **options)) for name, options in PAIRS.items()}
