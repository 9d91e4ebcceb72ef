from fractions import Fraction

from .errors import OptionError

ALLOWED = ("rows of A and B joined by '/', equal A and B units, coinciding centroids, "
           "an even number of fingers a unit")


class PatternError(OptionError):
    def __init__(self, message):
        super().__init__("pattern", message, ALLOWED)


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


def check(pattern, fingers, max_rows=2):
    """Validate a pattern for `fingers` fingers of each device; return (rows, fingers per unit)."""
    rows = parse(pattern)
    if len(rows) > max_rows:
        raise PatternError(f"'{pattern}' has {len(rows)} rows; at most {max_rows} are drawn")
    units = {letter: sum(row.count(letter) for row in rows) for letter in "AB"}
    if units["A"] != units["B"]:
        raise PatternError(f"'{pattern}' has {units['A']} A units and {units['B']} B units; they must be equal")
    if units["A"] == 0:
        raise PatternError(f"'{pattern}' has no units")
    if centroid(rows, "A") != centroid(rows, "B"):
        raise PatternError(f"the A and B centroids of '{pattern}' do not coincide")
    allowed = f"a multiple of {2 * units['A']} on '{pattern}'"
    if fingers % units["A"]:
        raise OptionError("fingers", f"{fingers} fingers do not divide into the {units['A']} units of '{pattern}'",
                          allowed)
    per_unit = fingers // units["A"]
    if per_unit % 2:
        raise OptionError("fingers", f"{fingers} fingers on '{pattern}' give {per_unit} a unit; a unit holds an "
                          "even number so that no drain sits between an A and a B unit", allowed)
    return rows, per_unit
