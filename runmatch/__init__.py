from .cells.guard_ring import GuardRing
from .cells.mirror import Mirror
from .cells.pair import Pair
from .layout import Cell

__all__ = ["Cell", "GuardRing", "Mirror", "Pair"]
