# Review table

Each finding of the design review of the architecture (R1..R12), the file and the run that cover it, and
that run's latest result. "Not yet covered" says what will cover it.

| finding | what it asks | covered by (file, run) | latest result |
|---|---|---|---|
| R1 strobe passes two tuned cells | DQ entry path; `dqs_dq_ps` in the duty bench | not yet covered: the duty bench with one DQ bit (`benches/duty`) | not run |
| R2 unequal loads, wrong edge | equal loads on internal and output nodes; detector on rising edges; `rise_fall_ps` | `netlist/tuned.sp`, `netlist/master.sp`; `loop` run prints `rise_fall_ps` | see README results |
| R3 late window narrower than half a period | 15-code ladder; model window measured on the transistor detector | ladder in `rtl/`; detector window measured in the pd check bench; the model bench's `one_period_misses` not yet covered | see README results |
| R4 mismatch per instance | wide switches split into instances; `match` bench, 30 samples | split switches in `xschem/stage.sch`; the match bench not yet covered | not run |
| R5 loop latency and dither | full rate until the first reversal, then one step per word under the current code; lock on span <= 2 | `rtl/`; `loop` run figures `locked`, `dither_pp_ps`, `quarter_error_ps` | see README results |
| R6 lock at a clamp, hang, false fail | lock only while tracking away from clamps; fail rules | `rtl/`; the logic smoke test's 100 MHz case; full logic-bench cases not yet covered | see README results |
| R7 duty: P and obuf first stage | obuf first stage at a tuned cell's input trip point | `netlist/obuf.sp`; the duty bench not yet covered | not run |
| R8 restart as a level | code parks while restart is set | `rtl/`; model-bench relock cases not yet covered | not run |
| R9 reset released at any divider phase | two-flop reset synchroniser; unused state to search | `rtl/`; the Icarus reset test and the all-phase logic case not yet covered | not run |
| R10 register write lost | two-phase request/acknowledge | `rtl/`; the `loop` run writes the preset through it; logic-bench cases at both clock ratios not yet covered | see README results |
| R11 code bits skewed at the line | 9-bit code register on ck4 in each line | `netlist/master.sp`, `netlist/slave.sp`; `carry_glitch_ps` not yet covered | not run |
| R12 CI time | full sweep only in `line`; loop run <= 0.45 us simulated | `benches/loop.py` prints its wall time to `loop.log`; README records CI time | see README |
