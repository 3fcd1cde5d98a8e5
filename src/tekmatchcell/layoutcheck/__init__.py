"""Layout rule check of matched cells."""
from .check import (COMMON_CENTROID, INTERDIGITATED, Finding, LayoutCheckError, check_cell,
                    is_common_centroid, is_interdigitated, main, placement)

__all__ = ["COMMON_CENTROID", "INTERDIGITATED", "Finding", "LayoutCheckError", "check_cell",
           "is_common_centroid", "is_interdigitated", "main", "placement"]
