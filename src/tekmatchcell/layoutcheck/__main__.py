"""Command line of the layout rule check."""
import sys

from .check import main

sys.exit(main(sys.argv[1:]))
