# Deliberate test bug (tests/test_block_imports.py): the runner loads a block's steps by name,
# and those steps import the runner back.
import importlib


def judge(value):
    return value > 0


def steps(name):
    return importlib.import_module(f"dispatch.{name}.steps").STEPS
