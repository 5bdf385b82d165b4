# Test inputs written by the project
- `garbled.wrdata`: an ngspice `wrdata` file with a short row and a non-number; every reader must refuse it.
- `standin_tt.json`, `standin_slow.json`, `standin_fast.json`: hand-set stand-in corner tables for the line
  model (4 (a + b/N) per band), written by `standin_tables.py`; the logic bench reads them until the model
  bench's fitted tables stand in `model/tables/`.
- `master_cut.sp`: a small master (cells, L, taps, wires, one register bit) for the fixture cuts of
  `benches/line.py` and `benches/deck.py`, and a schematic master for the line table's netlist label.
- `master_flat.sp`: the same in the flat form of Magic's extraction (nets named by instance path, n0 and n4
  drawn as tap0 and tap4, coupling capacitors), for the flat cut and an extracted master for the line
  table's netlist label.
- `units_flat.sp`: three parallel units (one with drain and source the other way) and a switch in a flat
  extraction, for the device merge of `layout/merge.py`.
- `wire_flat.sp`: a small block in the flat form of Magic's extraction with wire capacitors in plain, `f`,
  `p` and `a` values, an inline comment, a continued line and a zero capacitor, each net's wire given at
  its end; for `layout/wirecap.py`.
- `mismatch_card.lib`: two device cards in the form of the kit's mismatch cards, the PMOS with width,
  length and threshold draws (the width sigma 6 nm, the length sigma 3 nm), the NMOS with a mobility draw
  that does not scale with m and no value for its length sigma; for the units subcircuit of
  `layout/merge.py`.
- `carry_update.json`: strobe edges through a slave whose code steps across a carry every four ck4 cycles,
  with a late edge after the guard, one in flight and one early in the settling cycle, written by
  `carry_update.py`; the known answer of the carry figures.
- `match_table.json`: a four-point table, 20 ps a unit below N = 103 and 10 ps above, rising past 105, for
  the match bench's code move.
- `lock_tables/tt.json`: a four-point table of 4 (30 ps + 75 ns / N), one period at N = 126, and
  `lock_tables/garbled.json`, a table with a delay that is no number; the start code of the shared lock
  search in `benches/line.py`.
