from dataclasses import dataclass
from fractions import Fraction


@dataclass(frozen=True)
class Finding:
    message: str
    details: str

    def line(self, cell):
        return f"{cell}: {self.message} {self.details}"


def nm(value):
    """A length in nm for a finding, to 0.1 nm, or to three digits where that would read 0."""
    value = float(Fraction(value))
    text = f"{value:.1f}".removesuffix(".0")
    if value and text in ("0", "-0"):
        text = f"{value:.3g}"
    return f"{text} nm"


def um(value):
    """A length in nm given in um, to 1 nm."""
    return f"{float(Fraction(value)) / 1000:.3f}"


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")
