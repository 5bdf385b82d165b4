# Review table

Each finding of the design review of the architecture (R1..R12), the file and the run that cover it, and
that run's latest result. "Not yet covered" says what will cover it.

| finding | what it asks | covered by (file, run) | latest result |
|---|---|---|---|
| R1 strobe passes two tuned cells | DQ entry path; `dqs_dq_ps` in the duty bench | not yet covered: the duty bench with one DQ bit (`benches/duty`) | not run |
| R2 unequal loads, wrong edge | equal loads on internal and output nodes; detector on rising edges; `rise_fall_ps` | `netlist/tuned.sp` (internal node carries the same sq dummy and wire as an output), `netlist/master.sp`, `netlist/pd.sp` (rising edges); `loop` run prints `rise_fall_ps` of C2 | loop, schematic: -2.8 / -1.5 / -2.5 ps at tt / slow / fast, over the 2 ps budget (open) |
| R3 late window narrower than half a period | 15-code ladder; model window measured on the transistor detector | ladder in `rtl/loop_fsm.sv`; `make smoke` runs the search with a 0.3 T late window; the detector's offset and late window from `benches/pd_check.sp` (schematic): offset +0.8 / -0.4 / +1.4 ps, late window to T + 1198 / 1175 / 1218 ps at tt / slow / fast; the model bench's `one_period_misses` not yet covered | smoke: 22 of 22 cases pass |
| R4 mismatch per instance | wide switches split into instances; `match` bench, 30 samples | switches of more than 16 units split into 16-unit instances in `xschem/stage.sch`; the match bench not yet covered | not run |
| R5 loop latency and dither | full rate until the first reversal, then one step per word under the current code; lock on span <= 2 | `rtl/loop_fsm.sv`, `rtl/lock_det.sv`; `loop` run figures `locked`, `dither_pp_ps`, `quarter_error_ps` | loop, schematic, tt: locked, dither 3.1 ps, two codes (173/174), quarter error +0.5 ps; fast: locked, 8.7 ps, +2.8 ps |
| R6 lock at a clamp, hang, false fail | lock only while tracking away from clamps; fail rules | `rtl/lock_det.sv`, `rtl/loop_fsm.sv`; `make smoke`: 100 MHz fail, clamp fail at 48 and 399, no false fail at N = 48.5; the cocotb logic bench not yet covered | smoke: pass |
| R7 duty: P and obuf first stage | obuf first stage at a tuned cell's input trip point | `xschem/obuf_in.sch` trips at 0.47 V (tt), matched to the first stage design; the stage's new receiving pair trips at 0.58 V (a hand DC sweep, tt, not a committed bench), so the match is open; `benches/obuf_check.sp`: rx + obuf alone 50.41 % at tt; the duty bench through the slave not yet covered | open |
| R8 restart as a level | code parks while restart is set | `rtl/loop_fsm.sv`; `make smoke` relocks 400 to 200 and 200 to 400 MHz with restart before and after the switch; model-bench relock not yet covered | smoke: pass |
| R9 reset released at any divider phase | two-flop reset synchroniser; unused state to search | `rtl/reset_sync.sv`; `make smoke` releases reset at 8 phases of ck4 and forces states 6 and 7; the Icarus reset test (`reset_x`) not yet covered | smoke: pass |
| R10 register write lost | two-phase request/acknowledge | `rtl/regs.sv`; `make smoke` writes with a fast and a slow writer; the `loop` run writes its preset through it | smoke: pass; loop: the preset reached the line at all three corners |
| R11 code bits skewed at the line | 9-bit code register on ck4 in each line | `netlist/master.sp`, `netlist/slave.sp`; bit skew measured by hand at 50 ps (R11 asks 30 ps, open, `docs/failures.md`); `carry_glitch_ps` not yet covered | open |
| R12 CI time | full sweep only in `line`; loop run <= 0.45 us simulated | `benches/loop.py` writes its wall time to `loop.log`; README records CI time | open: the loop run is 0.65 us and 52 to 65 minutes a corner, CI 65 minutes; the two-run substitute comes next |
