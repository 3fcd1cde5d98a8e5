"""Command line of the layout rule check.

    python -m tekmatchcell.layoutcheck GDS SPICE [GDS SPICE ...]

Prints one line per finding, or `CELL: layout rule check clean`. Exit status: 0 when every
cell is clean, 1 on any finding, 2 on any error (an input that can't be judged).
"""
import sys

from .check import main

sys.exit(main(sys.argv[1:]))
