# Ennea-Strobe

Ennea-Strobe is the read-strobe delay-locked loop of a DDR memory controller on IHP SG13G2 (`sg13_lv`
devices, 1.2 V ± 5 %, −40 to 125 °C). One master line of four digitally controlled tuned cells locks to one
clock period from 200 to 400 MHz. A slave cell in each byte lane, on the master's code and bias, delays the
incoming strobe by a quarter period, and each DQ bit of the lane passes a plain path (`dqe`). `dqe` is not
matched to the strobe path: the strobe reaches the capture flops later than a quarter period after its data
(datasheet, section 7). The tuned cell pulls up through nine branches of unit current sources behind code
switches, six fine (1 to 32 units) and three coarse (48, 96, 192 units), after the technique of
"Digitally Controlled Ring Oscillator for Multi-Standard GHz Applications" (Tomar, Lingala, Pokharel,
Kanaya, Yoshida), section 2. The datasheet is `doc/datasheet.md`.

```
clk_in ─[rx]─ clk_r ─┬──────────────────────────────────[div4]── ck4 ────────────────┐
                     └─[E]─ tap0 ─[C1]─[C2]─[C3]─[C4]─ tap4 ─[L]                      │ logic (SystemVerilog, ck4)
                master   │  bias ─ vbp ─► every stage      │                         │ search, tracking,
                         └──► [pd: StrongARM, latch, retime, shift x4, hold] ─ w[3:0] ─┤ lock, lol, fail,
                                                                   code[8:0] ◄─────────┘ registers
dqs_in ─[rx]─ dqs_r ─[E]─ sin ─[S]─ sout ─[obuf]─ dqs_out (0.5 pF)
dq_in  ─[rx]─ dq_r  ─[E]─ ─────────[obuf']─ dq_out     (dqe, eight a lane)
```

## 1. Results

Every figure names its run. "Extracted" means the master and slave drawn in Magic (`layout/`) and
simulated as Magic's extraction with parallel devices merged (`layout/merge.py`, each merged set with the
size spread of its separate units); "schematic" means the
transistor netlists of `xschem/` and `netlist/` with estimated wire loads (`cw_*`); "model" means the line
tables fitted from the `model` bench's transistor runs on the extracted master, closed around the real
SystemVerilog under cocotb. The corners are tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, resistors and
capacitors wcs) and fast (ff, 1.26 V, −40 °C, bcs).

Every row of `signoff/strobe.toml` is judged on the extracted master and slave. The tables give the
figures of the whole CI run of 2026-12-24 on a clean clone of commit 5b59833 (SIGNOFF OPEN for strobe with every failure on the pending list, SIGNOFF PASS for the drawn master and slave; `.ci/run` exited 0 in 3216 s).

The first table gives the binding rows on the transistor netlists.

| row | figure (bench) | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_400 | four-cell delay at N = 399, 400 MHz (`line`) | ≤ 2.5 ns | 1.59 | 2.25 | 1.16 |
| search_start | four-cell delay at N = 368, 400 MHz (`line`) | ≤ 2.5 ns | 1.61 | 2.27 | 1.17 |
| range_200 | four-cell delay at N = 48, one edge through the quiet line (`line`) | ≥ 5.0 ns | 5.97 | 6.96 | 4.89 |
| band_overlap | least overlap of adjacent bands (`line`) | ≥ 8 steps | 14.5 | 14.6 | 14.4 |
| fine_monotonic | fine reversals over 7 x 64 codes (`line`) | 0 | 0 | 0 | 0 |
| fine_step_400 | largest step near the 400 MHz lock code (`line`) | ≤ 12.5 ps | 5.36 | 1.06 | 13.8 |
| fine_step_200 | largest step near the 200 MHz lock code (`line`) | ≤ 25 ps | 33.6 | 29.6 | 43.2 |
| quarter_mismatch | S − (C1..C4)/4 at the lock code, mean ± 3σ, 30 samples at tt (`match`) | ±20 ps | 2.8 ± 29.6 | | |
| duty_cycle | `dqs_out` duty into 0.5 pF, 400 MHz (`duty`) | 46 to 54 % | 49.6 | 47.6 | 49.1 |
| lock_typ, lock_all | settling run locked, 400 MHz (`loop`) | 1 | 1 | 1 | 1 |
| quarter_error | `sin` to `sout`, rising, mean of 16 cycles in lock with the lane ready, less T/4 (`loop`) | ±15 ps | 0.79 | 4.30 | -8.04 |
| quarter_error_fall | as quarter_error, falling edges (`loop`) | ±15 ps | 6.37 | -37.7 | -14.5 |
| model_agreement | settling on transistors against the model, same preset (`loop`) | ≤ 20 % | 0 | 0 | 17.4 |
| power | whole IP at 400 MHz in lock with eight `dqe` (`loop`) | ≤ 1.5 mW | 1.77 | 1.53 | 2.05 |

The cell outputs are drawn as one net class (design failures, section 2.3.9).

The model rows use the tables that the `model` bench fits at each corner in the same CI run from about 60
codes of the extracted line, each clocked near its own one-period rate, with the detector's offset and late
windows measured on the master's taps. The model's line runs through every measured code of a band and
follows the band's fit only beyond its outer measured codes (design failures, section 2.5.7).

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| lock_time | lock from reset at 200 MHz | ≤ 8 µs | 1.60 | 1.50 | 40 |
| relock_down | relock after a switch from 400 to 200 MHz | ≤ 8 µs | 1.61 | 1.51 | 40 |
| relock_up | relock after a switch from 200 to 400 MHz | ≤ 8 µs | 0.827 | 0.607 | 40 |
| lol_down, lol_up | loss of lock flagged after each switch | 1 | 1, 1 | 1, 1 | 1, 0 |
| one_period | inputs of 21 from 200 to 400 MHz not locked at one period | 0 | 0 | 0 | 1 |

The project's own rows follow (same CI run, extracted): `settle_offset` 0, 0.5, 0 units against 2; `carry_glitch` (slave edge after an update window across a carry, strobe running through the window) 0.93, 0.81, 1.79 ps against 15; `table_residual` 0.98, 0.57, 1.02 fine steps against 1; `lane_supply` 12.2, 11.9, 10.5 ps against 7.5; `rise_fall` 9.15, 42.9, 17.2 ps against 15; `search_start_cold` 2.20 ns at slow and −40 °C against 2.5 ns; `slowest_hot` 3.66 ns at fast and 125 °C against 5.0 ns; `vbp_settle` 2.03, 2.70, 1.57 µs against 4 and `lane_settle` 5.08, 6.40, 4.47 µs against 8; `code_bit_skew` 21.7, 53.5 and 14.8 ps at tt, slow and fast against 30; `line_codes_lost` and `standin_points` 0 at every corner (tt, slow, fast).

The fast corner is the drawn design's open problem. On the extracted lines the tuning curve is short (one
cell's D = a/N + b gives a = 46 ns·unit against about 151 on the schematic): the y node of each stage holds
35 to 40 fF of drawn wire against the schematic's 2 fF estimate, and its charge, shared with the starved node
when MP1 opens, does part of the swing. The fast line at N = 48 then stays under 5 ns, so 200 MHz does not
lock at fast (design failures, section 2.9.9). The same short curve also fails `range_200` on typical
transistors at 1.26 V and 125 °C, and 200 MHz does not lock at one period there either. The loop bench's
own model now runs at fast too, and every loop row has a value there (section 2.6.16). A trial outside this design (narrower y trunks, node
capacitor 2.8/2.3 µm) raised the fast lock codes from 82 to 112 at 400 MHz and from 50 to 68 at 200 MHz but
would likely cost `range_400` at slow; it is recorded there and not taken. A second trial split the stage's
input PMOS per row of units (R48, design failures 2.9.15): the curve returned at every corner (`range_200`
7.33 ns and `slowest_hot` 6.57 ns at fast, `search_start` 2.35 ns at slow, `line`, extracted, trial layout),
but the fine code reversed at 49 to 303 codes in the three arrangements tried, so it is not taken either.
Netlist studies of the same extraction with less strap charge and with the switch on the output side of
the input device left 16 to 46 reversals (design failures 2.9.16). With the cell outputs drawn as one net class the
quarter error is met at every corner; the falling edge at slow (−37.7 ps) follows the cell's rise against
fall and stays listed (design failures 2.6.17, 2.2c). `quarter_error_fall` also fails at ff, 1.14 V, 125 °C
and at ss, 1.14 V, −40 °C, where the cell's rise against fall is 65.7 and 25.3 ps (`line`, extracted, the
crossing runs of 2026-12-24, design failures 2.13). The logic bench (`logic`) runs 46 cases with the repairs R36
(a verdict at both clamps) and R38 (the late window at both rates), and 7 fail (`signoff sim` of `logic`,
2026-12-24): the four fast 200 MHz and drift cases of the extracted tables, `switch_during_search_400_200`
(design failures 2.4.5) and the two lane-switch cases with every request granted at once (2.11.4). Its reset
test leaves no output bit unknown. The power-up sequence rests on the `startup` bench (R45, datasheet
section 6.0), and the plain block decks run again (design failures 2.13.1).

Every row not met, with its figure and attempts, stands in `signoff/pending`, and the analysis in
`doc/failures.md`. The noise bench is not built yet.

### 1.1 Drawn blocks

The master and the slave are drawn by one Magic script each (`layout/master.tcl`, `layout/slave.tcl`, with
the tuned cell, E, the code flop and register and the lane bias drawn in `layout/tuned.tcl`), from the
kit's device generators. `make layout` draws both under `build/layout/`, extracts them (`signoff extract`)
and writes the merged extractions that `signoff/strobe.toml` simulates. Their own configurations check DRC,
LVS and one row each on the extracted block, with the receiver, detector and buffer around it on the
schematic, each on `signoff`'s own flat extraction (the merged one of `strobe.toml` is written from it). The table gives the figures of the same CI run.

| block | check or row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| master | DRC, LVS | 0, match | pass, pass | | |
| master | `search_start_drawn` (`mline`, extracted) | ≤ 2.5 ns | 1.61 | 2.27 | 1.17 |
| master | area, wire capacitance | | 66134 µm², 5968 fF | | |
| slave | DRC, LVS | 0, match | pass, pass | | |
| slave | `duty_drawn` (`sduty`, extracted, at each corner's lock code) | 46 to 54 % | 49.6 | 47.6 | 49.2 |
| slave | area, wire capacitance | | 34430 µm², 2355 fF | | |

`sduty` runs at each corner's 400 MHz lock code on the drawn master (104, 211 and 78), found as the `duty`
bench finds it (R51); the run of 2026-12-23 held N = 182, the schematic's tt lock code, at every corner.

The units extract as the devices they are (4722 transistors in the master, merged to 496 devices for
simulation). Each branch node carries 0.53 to 0.64 fF of wire a unit, the y nodes 33 to 40 fF, the code lines
g0 to g8 77 to 145 fF in the master, and `vbp` 1643 fF (extraction of the final layout). The layout fault
crosses register bits 4 and 8 on their way to the code lines, and the drawn master's search start at slow
fails its row (`signoff run` of the master).

The cell outputs n1 to n3, tap4 and `sout` are drawn as one net class: C4 and S drive a copy of the next
cell's foot, with L's input pair where the next cell's sits (R50, design failures 2.3.9). n1 to n3 and `sout`
carry 23.8 to 24.0 fF of wire, and tap4 20.9 fF in the block with the top's 3 fF route to the detector
(`layout/wirecap.py` on the flat extraction of `make layout`, 2026-12-24).

### 1.2 Logic through the OpenROAD flow

The logic (top `strobe_ctrl`) goes through the kit's stock OpenROAD flow by `make flow` (`flow/config.mk`,
`flow/strobe.sdc`) into `build/flow/`. The SDC times `ck4` at 100 MHz, the 400 MHz case, with a 5 % early
and late derate on cells and nets. The detector word arrives up to 2.0 ns after `ck4` at the port, and the
codes reach the line registers 2.0 ns ahead of the next edge. The resets, `wreq`, `upd_ack`, the held
`waddr` and `wdata`, the read mux and the status outputs cross to the controller through synchronisers or
the handshake, and each is bound to 5 ns without a hold check. The `flow` bench reads the flow's own
reports: the violations left by detailed routing, and the worst setup and hold slack at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners on the flow's final OpenRCX parasitics, one set
for both corners. The Liberty is the kit's own (revision 0.1.4), not the flow's older copies (0.1.3), which
gave 1.475, 0.190, 3.591 and 0.067 ns in the order of the table.

The table gives the figures of `signoff sim signoff/strobe.toml flow` of 2026-12-24, which ran the flow from
an empty `build/flow/` (165 s of flow wall time on two cores, 166 s for the bench).

| row | figure (`flow`) | limit | value |
|---|---|---|---|
| route_clean | violations after detailed routing | 0 | 0 |
| setup_slow, hold_slow | worst setup and hold slack, slow corner | ≥ 0 ns | 1.324, 0.156 |
| setup_fast, hold_fast | worst setup and hold slack, fast corner | ≥ 0 ns | 3.527, 0.057 |
| flow_derate | early and late derate in force where slack is reported | ≥ 5 % | 5 |

The routed block holds 1278 cells (118 flops, 51 clock buffers and inverters) on a 230 µm square die, at
50 % of its core. The worst setup path at slow is `waddr` into the lock detector under the 5 ns bound, and
the worst hold path at fast is the update grant's synchroniser. LVS of the logic is not checked: on
ihp-sg13g2 the flow's `make lvs` writes "LVS not supported on this platform" and compares nothing, and the
`flow` bench prints that note.

## 2. Sign-off

The project's sign-off is the command `signoff` (a tool this project needs; `signoff help`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, which is not a sign-off. The locked limits are `signoff/strobe.limits.toml`,
`signoff/master.limits.toml` and `signoff/slave.limits.toml`, unedited copies of the project's lock.
`signoff/strobe.toml` adds the netlists, the benches, rows of the project's own and the faults, and
`signoff/master.toml` and `signoff/slave.toml` the drawn blocks with their benches and the layout fault.
Every row not met and every part not built stands in `signoff/pending` with its reason.

## 3. Set-up and commands

The machine's tools are needed (ngspice 45, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
Python 3, `signoff`, and the OpenROAD flow with Yosys and OpenROAD), with `PDK_ROOT` pointing at the
folder that holds the `ihp-sg13g2` kit and `FLOW_HOME` at the flow. On a fresh machine two commands do all
set-up and work (each installs the Python packages the project imports, numpy and cocotb 2.1.0, through
`make deps`):

    make loop    # the main job: the closed loop at the typical corner
    make test    # what CI runs: the layouts, `signoff run` on every configuration side by side, and
                 # beside them unit tests, lint and co-simulation smoke, the behavioural loop and the
                 # plain block benches; then signoff/pending

`make loop` on a fresh clone with an empty HOME took 1472 s (25 minutes, build and drawn lines included;
2026-12-24, the machine otherwise quiet). It exits non-zero while a row it prints is missed: `power` is (1.76 mW
at tt in that run).

`.ci/run` installs `make` where it is missing and runs `make deps`, `make all` and `make test` from a clean
build. `make all` builds the netlists, the logic and the drawn lines; `make loop`, `make test` and every
target that simulates the drawn lines build through it.

The table lists the other targets.

| target | what it does |
|---|---|
| `make all` | netlists, logic and the drawn master and slave with their merged extractions |
| `make netlists` | xschem leaf cells to `build/xschem/`, blocks put together in `build/netlist/` |
| `make logic` | the logic as a Verilator library for ngspice's `d_cosim` (`build/logic/strobe_cosim.so`) |
| `make unit` | tests of the project's measurements, fits and model |
| `make smoke` | Verilator lint and the `d_cosim` smoke deck |
| `make logic-bench` | the cocotb logic bench around the model and the Icarus reset test |
| `make behav` | the loop bench's settling flow on behavioural blocks; fails unless it locks near one period |
| `make line`, `duty`, `match` | one sign-off bench at `CORNER` (tt, slow or fast) |
| `make blocks` | the block benches (`pd`, `pd_chain`, `rx`, `obuf`, `div4`, `reg`) at `CORNER` (also `slow_cold` and `fast_hot` for the plain decks) |
| `make dn-ratio` | the 200 MHz span ratio D(48)·48 / D(368)·368 at `CORNER` (no row reads it; 1.108 at tt, schematic, 2026-12-23) |
| `make layout` | the master and slave drawn in Magic under `build/layout/` |
| `make plots` | the datasheet's lock transient (`doc/relock.png`, model, needs matplotlib; generated, committed) |
| `make flow` | the logic through the kit's stock OpenROAD flow under `build/flow/` on two cores (`FLOW_CORES`), read by the `flow` bench; LVS of the logic is not checked |
| `make tables` | the `model` bench at tt, slow and fast, copied to `model/tables/` (generated, committed) |

## 4. Repository

`xschem/` leaf cells, edited by hand in xschem ·
`layout/` one Magic script a drawn block ·
`netlist/` SPICE blocks and the analog top · `rtl/` logic · `flow/` the logic's OpenROAD configuration and
SDC · `benches/` ngspice decks and bench scripts ·
`model/` the line model, fits and measurements · `tests/` (`cases/`, `fixtures/`, `faults/`) · `signoff/`
configuration, limits copy, `pending` · `doc/` datasheet, `failures.md`, `design_review.rst`.

## 5. CI time

The landed CI of 2026-12-24 failed after 3935 s: the slow `line` and `loop` runs gave no value and the
planted `code_bits_crossed` fault voided its own run (design failures, section 2.7.12). A clean clone of
the fixes (commit 5b59833, 8 cores, an empty HOME, the machine otherwise quiet) passed in 3216 s (53.6
minutes), with SIGNOFF OPEN for `strobe` (every failure on the pending list) and SIGNOFF PASS for the drawn
master and slave. The `strobe` spec check took 2586 s and its faults 604 s after it. That is inside the
55-minute bound by 84 s and far from the 30-minute aim. Three cuts followed (the loop's and the line bench's
lock searches from the corner tables, and `carry_master_ps` moved to `make carry`, about 1,400 ngspice
seconds in all). A clean clone of commit 4d2cd65 with them then passed in 3339 s (55.7 minutes, spec check
2596 s, faults 712 s): 39 s over the bound. The two runs differ by more than the cuts saved, mostly in the
closed loop's whole-top run at fast (1935 s against about 1650 s) and the planted c6 fault's `model`
benches. After the last loop run ends, the deck benches (`pd`, `pd_chain`, `reg`, `startup`) start only
when every `match` sample has started, and run for up to ten minutes more; starting them at once under
the slots' priorities is the next cut, to be checked against each bench's time limit. A later clean clone
(commit 828b7b3, which changes documents alone, 2026-12-25) passed in 2998 s (spec check 2379 s, faults
594 s), with the same verdicts.

The run is CPU-bound in the slots (`model/slots.py`, one ngspice run a core; each bench writes its
deck seconds and wall time to its log). Of about 25,500 ngspice seconds the `loop` bench takes 8,250 (its
whole-top run 4,000), the planted c6 fault's three `model` benches 3,760, the `model` bench 2,990, the
`line` bench 2,580 and the 30 `match` samples 2,150 (CI run of 5b59833).
