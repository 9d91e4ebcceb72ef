import pytest

from runmatch.errors import OptionError
from runmatch.place import PatternError, check, parse


@pytest.mark.parametrize("pattern", ["ABBB/ABBB", "AAAB/AAAB"])
def test_unequal_units_refused_in_both_orders(pattern):
    with pytest.raises(PatternError, match="A units and"):
        check(pattern, 8)


@pytest.mark.parametrize("pattern", ["AB/AB", "AABB", "ABAB", "AA/BB"])
def test_centroids_apart_refused(pattern):
    with pytest.raises(PatternError, match="centroids"):
        check(pattern, 8)


def test_fractional_unit_refused():
    # ABBA/BAAB has four units of each device, so 6 fingers would be 1.5 a unit
    with pytest.raises(OptionError, match="do not divide"):
        check("ABBA/BAAB", 6)


@pytest.mark.parametrize("fingers", [4, 12])
def test_odd_unit_refused(fingers):
    with pytest.raises(OptionError, match="even number"):
        check("ABBA/BAAB", fingers)


def test_abab_is_refused_for_its_centroids_at_any_count():
    for fingers in (2, 4, 12):
        with pytest.raises(PatternError, match="centroids"):
            check("ABAB", fingers)


@pytest.mark.parametrize("pattern, fingers, per_unit", [
    ("ABBA/BAAB", 8, 2), ("AB/BA", 4, 2), ("ABBA", 4, 2), ("abba/baab", 16, 4)])
def test_legal_patterns_accepted(pattern, fingers, per_unit):
    rows, unit = check(pattern, fingers)
    assert unit == per_unit
    assert rows == [row.upper() for row in pattern.split("/")]


@pytest.mark.parametrize("pattern", ["", "AB//BA", "ABCA/BAAB", "ABBA/BA", "AB-BA"])
def test_garbled_patterns_refused(pattern):
    with pytest.raises(PatternError):
        parse(pattern) if pattern != "ABBA/BA" else check(pattern, 8)


def test_three_rows_refused():
    with pytest.raises(PatternError, match="at most 2"):
        check("AB/BA/AB", 6)
