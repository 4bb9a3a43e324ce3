# Deliberate test bug (tests/test_block_imports.py): bench imports plot, and plot imports bench back.
from . import plot

GAIN = 10.0


def run():
    return plot.draw()
