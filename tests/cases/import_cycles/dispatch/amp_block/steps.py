# Deliberate test bug (tests/test_block_imports.py): steps that import the runner which loads them.
from dispatch.runner import judge

STEPS = {"gain": judge}
