from .findings import Finding
from .main import check_cell, run

__all__ = ["Finding", "check_cell", "run"]
