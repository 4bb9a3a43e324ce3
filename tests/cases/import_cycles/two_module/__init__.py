# Deliberate test bug (tests/test_block_imports.py): a package whose two modules import each other.
