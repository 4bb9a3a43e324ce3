# Deliberate test bug (tests/test_block_imports.py): a runner and a block's steps that import each other.
