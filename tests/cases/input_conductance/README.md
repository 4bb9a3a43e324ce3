# Records the input conductance bench must refuse

Deliberate test inputs for `tests/test_input_conductance.py` (not ngspice's `.raw` suffix, which
the project's `.gitignore` leaves out):

- `garbled_record.bin`: a header that is no ngspice record (no point count, a variable count in words).
- `truncated_record.bin`: the header of a real record of the bench (tt, phase 0, short form) with
  100 of its 6277 points: the header promises more than the binary section holds.
