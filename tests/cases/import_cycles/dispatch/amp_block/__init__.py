# Deliberate test bug (tests/test_block_imports.py): a block of the dispatch circle.
