import pytest

from runmatch.errors import OptionError
from runmatch.place import PatternError, check, columns, parse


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


@pytest.mark.parametrize("pattern, fingers", [("ABAB/BABA", 4), ("ABAB/BABA", 12), ("ABABBABA", 4)])
def test_odd_unit_refused_where_a_drain_would_sit_between_a_and_b(pattern, fingers):
    # ABAB needs the source on all three boundaries, which leaves its middle units without a drain
    with pytest.raises(OptionError, match="no orientation") as error:
        check(pattern, fingers)
    assert error.value.option == "fingers"


@pytest.mark.parametrize("pattern, fingers, per_unit, parities", [
    ("ABBA", 2, 1, [1]), ("AB/BA", 2, 1, [1, 1]), ("ABBA/BAAB", 4, 1, [1, 1]), ("ABBA", 6, 3, [1]),
    ("ABBA/BAAB", 12, 3, [1, 1]), ("AABB/BBAA", 4, 1, [0, 0]), ("ABAB/BABA", 8, 2, [0, 0]),
    ("ABBAABBA/BAABBAAB", 8, 1, [1, 1])])
def test_odd_unit_accepted_where_every_boundary_can_be_a_source(pattern, fingers, per_unit, parities):
    rows, unit, found = check(pattern, fingers)
    assert unit == per_unit and found == parities


def test_one_finger_units_are_drawn_d_a_s_b_d_b_s_a_d():
    assert columns("ABBA", 1, 1) == ["da", "s", "db", "s", "da"]
    assert columns("BA", 1, 1) == ["db", "s", "da"]


def test_even_units_keep_their_sources_outside():
    assert columns("ABBA", 2, 0) == ["s", "da", "s", "db", "s", "db", "s", "da", "s"]


@pytest.mark.parametrize("pattern, fingers", [
    ("ABBA", 2), ("ABBA", 4), ("ABBA", 6), ("AB/BA", 2), ("AB/BA", 6), ("ABBA/BAAB", 4), ("ABBA/BAAB", 12),
    ("AABB/BBAA", 4), ("AABB/BBAA", 12), ("ABAB/BABA", 8), ("BAAB", 10)])
def test_every_boundary_between_a_and_b_is_the_source(pattern, fingers):
    rows, per_unit, parities = check(pattern, fingers)
    for row, parity in zip(rows, parities):
        nets = columns(row, per_unit, parity)
        assert len(nets) == len(row) * per_unit + 1
        for index in range(1, len(row)):
            if row[index] != row[index - 1]:
                assert nets[index * per_unit] == "s"
        # every finger has the source on one side and its own drain on the other
        for finger in range(len(row) * per_unit):
            drain = "d" + row[finger // per_unit].lower()
            assert sorted(nets[finger:finger + 2]) == sorted([drain, "s"])


def test_abab_is_refused_for_its_centroids_at_any_count():
    for fingers in (2, 4, 12):
        with pytest.raises(PatternError, match="centroids"):
            check("ABAB", fingers)


@pytest.mark.parametrize("pattern, fingers, per_unit", [
    ("ABBA/BAAB", 8, 2), ("AB/BA", 4, 2), ("ABBA", 4, 2), ("abba/baab", 16, 4)])
def test_legal_patterns_accepted(pattern, fingers, per_unit):
    rows, unit, _ = check(pattern, fingers)
    assert unit == per_unit
    assert rows == [row.upper() for row in pattern.split("/")]


@pytest.mark.parametrize("pattern", ["", "AB//BA", "ABCA/BAAB", "ABBA/BA", "AB-BA"])
def test_garbled_patterns_refused(pattern):
    with pytest.raises(PatternError):
        parse(pattern) if pattern != "ABBA/BA" else check(pattern, 8)


def test_three_rows_refused():
    with pytest.raises(PatternError, match="at most 2"):
        check("AB/BA/AB", 6)
