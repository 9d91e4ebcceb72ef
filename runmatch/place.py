from fractions import Fraction

from .errors import OptionError

ALLOWED = "rows of A and B joined by '/', equal A and B units, coinciding centroids"


class PatternError(OptionError):
    def __init__(self, message, allowed=ALLOWED):
        super().__init__("pattern", message, allowed)


def parse(pattern):
    """Rows of a pattern such as ABBA/BAAB, top row first."""
    rows = [row.strip().upper() for row in pattern.split("/")]
    if not rows or any(not row for row in rows):
        raise PatternError(f"'{pattern}' has an empty row")
    for row in rows:
        for letter in row:
            if letter not in "AB":
                raise PatternError(f"'{pattern}' holds '{letter}'; a pattern holds only A and B")
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"'{pattern}' has rows of different lengths")
    return rows


def centroid(rows, letter):
    places = [(column, index) for index, row in enumerate(rows)
              for column, name in enumerate(row) if name == letter]
    count = len(places)
    return (Fraction(sum(x for x, _ in places), count), Fraction(sum(y for _, y in places), count))


def source_parity(row, per_unit):
    """Parity of the columns that hold the common source in a row, or None where no orientation of
    its units puts the source on every boundary between an A and a B unit."""
    needed = {(index * per_unit) % 2 for index in range(1, len(row)) if row[index] != row[index - 1]}
    if len(needed) > 1:
        return None
    return needed.pop() if needed else 0


def columns(row, per_unit, parity):
    """Net of every source-drain column of a row of units, left to right."""
    nets = []
    for index in range((len(row) * per_unit) + 1):
        if index % 2 == parity:
            nets.append("s")
        else:
            unit = min(index // per_unit, len(row) - 1)
            nets.append("d" + row[unit].lower())
    return nets


def check(pattern, fingers, max_rows=2, ratio=1):
    """Validate a pattern for `fingers` fingers of device A and `ratio` times as many of B; return
    (rows, fingers a unit, source parity of every row)."""
    allowed = ALLOWED if ratio == 1 else ALLOWED.replace("equal A and B units", f"{ratio} B units an A unit")
    rows = parse(pattern)
    if len(rows) > max_rows:
        raise PatternError(f"'{pattern}' has {len(rows)} rows; at most {max_rows} are drawn", allowed)
    units = {letter: sum(row.count(letter) for row in rows) for letter in "AB"}
    if units["B"] != ratio * units["A"]:
        need = "they must be equal" if ratio == 1 else f"B must hold {ratio} times the units of A"
        raise PatternError(f"'{pattern}' has {units['A']} A units and {units['B']} B units; {need}", allowed)
    if units["A"] == 0:
        raise PatternError(f"'{pattern}' has no units", allowed)
    if centroid(rows, "A") != centroid(rows, "B"):
        raise PatternError(f"the A and B centroids of '{pattern}' do not coincide", allowed)
    if fingers % units["A"]:
        raise OptionError("fingers", f"{fingers} fingers do not divide into the {units['A']} units of '{pattern}'",
                          f"a multiple of {units['A']} on '{pattern}'")
    per_unit = fingers // units["A"]
    parities = [source_parity(row, per_unit) for row in rows]
    for row, parity in zip(rows, parities):
        if parity is None:
            raise OptionError("fingers", f"{fingers} fingers on '{pattern}' give {per_unit} a unit, and no "
                              f"orientation of the units of row {row} puts the source on every boundary "
                              "between an A and a B unit", f"a multiple of {2 * units['A']} on '{pattern}'")
    return rows, per_unit, parities
