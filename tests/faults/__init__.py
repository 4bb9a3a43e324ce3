"""Deliberate test bug helpers, tests only: faults applied to a copy of a healthy view, never to the product.

Planted faults as patches a test applies to a copy of a healthy view: a block's
generator, schematic and benches never know how to break themselves.

- `gds`: a copy of the healthy GDS edited with klayout.db (a cut deleted, a bridge or a
  shape added), each edit finding its place in the GDS itself or in the terminal boxes
  the layout build reports, and the copy's difference from the healthy GDS for the test
  to check;
- `patch`: a unified diff (tests/cases/faults/*.patch) applied by patch(1) to a copy of a
  schematic or netlist, refused unless it applies exactly;
- `netlist`: what a fault changed in a netlist, card by card, so a test checks that its
  patch reached the netlist it simulates or compares;
- `noise_record`: a copy of a played noise record scaled, with the netlist copy that
  plays it;
- `drc_edge_cells`: five sign-off DRC rules (met1 and met2 width and spacing, field poly
  to diff) drawn at their limit and one grid step past it, in a test GDS of its own;
- `lvs_damage`: a copy of any block's GDS with one device's W or L a grid step past (or
  inside) the kit's netgen tolerance, and a copy of its reference netlist with two ports
  swapped.

A new block plants its faults by adding a test (and, for a schematic fault, a .patch).
"""
