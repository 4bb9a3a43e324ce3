# Deliberate test bug (tests/test_block_imports.py): the lazy import below closes the circle with bench.


def draw():
    from . import bench
    return bench.GAIN
