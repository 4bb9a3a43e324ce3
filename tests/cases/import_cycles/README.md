Deliberate test bugs for tests/test_block_imports.py: small packages whose imports close a
circle. They are parsed, never imported.

- `two_module/`: `bench` imports `plot` at the top; `plot` imports `bench` inside a function
  (a lazy import, as a plot module reading its bench's constants would).
- `dispatch/`: `runner` loads `dispatch.<block>.steps` with `importlib.import_module` and an
  f-string (as chopflow/flow.py loads a block's steps); `amp_block/steps.py` imports `runner`
  back.
