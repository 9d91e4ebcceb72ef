from .cells.guard_ring import GuardRing
from .cells.latch import Latch
from .cells.mirror import Mirror
from .cells.pair import Pair
from .layout import Cell
from .route import route

__all__ = ["Cell", "GuardRing", "Latch", "Mirror", "Pair", "route"]
