import re

# Python's float() and int() also take underscores, spaces, hexadecimal, inf and nan, which a mistyped
# option would slip through as another size, so every number on a command line is matched first
NUMBER_FORM = "decimal digits with at most one point and an optional exponent, such as 2, 0.5, .5, 5. or 1e3"
WHOLE_FORM = "decimal digits alone, such as 8"

_NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
_WHOLE = re.compile(r"[0-9]+")


def read_number(text):
    """A number as written on a command line; ValueError for any other form."""
    if not isinstance(text, str) or not _NUMBER.fullmatch(text):
        raise ValueError(f"{text!r} is not a number")
    return float(text)


def read_whole(text):
    """A whole number as written on a command line; ValueError for any other form."""
    if not isinstance(text, str) or not _WHOLE.fullmatch(text):
        raise ValueError(f"{text!r} is not a whole number")
    return int(text)
