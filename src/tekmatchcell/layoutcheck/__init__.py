"""The project's layout rule check, reading each cell's GDS alone (see check.py).

    python -m tekmatchcell.layoutcheck GDS SPICE [GDS SPICE ...]
"""
from .check import (COMMON_CENTROID, INTERDIGITATED, Finding, LayoutCheckError, check_cell,
                    is_common_centroid, is_interdigitated, main, placement)

__all__ = ["COMMON_CENTROID", "INTERDIGITATED", "Finding", "LayoutCheckError", "check_cell",
           "is_common_centroid", "is_interdigitated", "main", "placement"]
