# Ennea-Strobe

Ennea-Strobe is the read-strobe delay-locked loop of a DDR memory controller on IHP SG13G2 (`sg13_lv`
devices, 1.2 V ± 5 %, −40 to 125 °C). One master line of four digitally controlled tuned cells locks to one
clock period from 200 to 400 MHz. A slave cell in each byte lane, on the master's code and bias, delays the
incoming strobe by a quarter period, and each DQ bit of the lane passes a plain path (`dqe`) of the same
insertion delay. The tuned cell pulls up through nine branches of unit current sources behind code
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

Every figure names its run. "Schematic" means the transistor netlists of `xschem/` and `netlist/` with
estimated wire loads (`cw_*`); "extracted" means a block drawn in Magic (`layout/`) and extracted with its
wire capacitance. "Model" means the line tables fitted from the `model` bench's transistor runs, closed
around the real SystemVerilog under cocotb. The corners are tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C,
resistors and capacitors wcs) and fast (ff, 1.26 V, −40 °C, bcs).

The tables below give the figures of the whole CI run of 2026-12-23 on a clean clone of this design
(SIGNOFF OPEN for `strobe`, SIGNOFF PASS for the drawn `master` and `slave`, 2806 s; the run of the
commit before it gave the same figures in 3122 s). The rows of `signoff/strobe.toml` are judged on the schematic master and slave; the drawn
blocks are judged on their own in `signoff/master.toml` and `signoff/slave.toml` (section 1.1).

The first table gives the binding rows on the transistor netlists (schematic).

| row | figure (bench) | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_400 | four-cell delay at N = 399, 400 MHz (`line`) | ≤ 2.5 ns | 1.504 | 2.065 | 1.122 |
| search_start | four-cell delay at N = 368, 400 MHz (`line`) | ≤ 2.5 ns | 1.538 | 2.102 | 1.152 |
| range_200 | four-cell delay at N = 48, one edge through the quiet line (`line`) | ≥ 5.0 ns | 13.15 | 14.84 | 11.07 |
| band_overlap | least overlap of adjacent bands (`line`) | ≥ 8 steps | 15.1 | 15.1 | 15.2 |
| fine_monotonic | fine reversals over 7 x 64 codes (`line`) | 0 | 0 | 0 | 0 |
| fine_step_400 | largest step near the 400 MHz lock code (`line`) | ≤ 12.5 ps | 4.83 | 2.45 | 6.58 |
| fine_step_200 | largest step near the 200 MHz lock code (`line`) | ≤ 25 ps | 16.9 | 15.1 | 19.1 |
| quarter_mismatch | S − (C1..C4)/4, mean ± 3σ, 30 samples at tt (`match`) | ±20 ps | −2.3 ± 32.4, not met | | |
| duty_cycle | `dqs_out` duty into 0.5 pF, 400 MHz (`duty`) | 46 to 54 % | 50.09 | 48.98 | 49.50 |
| lock_typ, lock_all | settling run locked, 400 MHz (`loop`) | 1 | 1 | 1 | 1 |
| ref_sign, ref_count | transistor run: steps toward lock, one word a logic cycle (`loop`) | 1 | 1, 1 | 1, 1 | 1, 1 |
| quarter_error | `sin` to `sout`, rising, mean of 16 cycles in lock, less T/4 (`loop`) | ±15 ps | −6.3 | −3.5 | −8.1 |
| model_agreement | settling on transistors against the model, same preset (`loop`) | ≤ 20 % | 4.2 | 4.3 | 0.0 |
| power | whole IP at 400 MHz in lock with eight `dqe` (`loop`) | ≤ 1.5 mW | 1.572, not met | 1.346 | 1.837 |

The model rows use the tables that the `model` bench fits at each corner from about 60 codes of the
transistor line, each clocked near its own one-period rate, with the detector's offset and late window
measured on the master's taps (the same CI run). The table gives them.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| lock_time | lock from reset at 200 MHz | ≤ 8 µs | 1.26 | 1.50 | 1.42 |
| relock_down | relock after a switch from 400 to 200 MHz | ≤ 8 µs | 1.27 | 1.51 | 1.43 |
| relock_up | relock after a switch from 200 to 400 MHz | ≤ 8 µs | 0.59 | 0.55 | 0.68 |
| lol_down, lol_up | loss of lock flagged after each switch | 1 | 1, 1 | 1, 1 | 1, 1 |
| one_period | inputs of 21 from 200 to 400 MHz not locked at one period | 0 | 0 | 0 | 0 |
| | 400 MHz lock code, transistor line and model table | | 182, 182 | 233, 234 | 157, 156 |

The project's own rows read as follows (same CI run): `settle_offset` (the final codes of the transistor run and the model from the
same 12-unit preset) 1, 0.5 and 0 units against 2; `line_codes_lost` and `standin_points` 0 at every corner;
`search_start_cold` 2.166 ns at slow and −40 °C against 2.5 ns; `slowest_hot` 9.67 ns at fast and 125 °C
against 5.0 ns; and `rise_fall` (one cell's rise less fall delay at the 400 MHz lock code, `line`) 18.2,
10.3 and 8.1 ps against 15 ps, not met at tt. The stretch rows read dither 7.8, 0.2 and 6.8 ps and falling
quarter error +12.6, −12.5 and −9.2 ps (`loop`, tt, slow, fast). The loop's transistor run locked 36, 39
and 36 logic cycles after its preset, and `vbp` moved 0.58, 0.85 and 0.55 mV over it. A code step across a
carry moves the slave's edge in flight by 84.6, 14.7 and 83.6 ps (`loop` carry run), against the quarter
error's 15 ps (R47, not repaired yet). Power at tt by block group (`loop`, transistor run): master 0.69 mW,
obuf 0.36, slave 0.20, eight `dqe` 0.16, pd 0.08, rx 0.07 and div4 0.02 mW.

The logic bench (`logic`, cocotb around the model, Icarus) runs 36 cases with one listed miss, and its
reset test leaves no output bit unknown (`x_after_reset` = 0). The miss is the specification's 100 MHz case
at the fast corner, which must end in `fail`: the fast line at N = 48 is 11.1 ns (`model`, fast), over one
100 MHz period, so the search finds a turn and the loop locks in place of flagging failure (design
failures, section 2.4.3).

Rows not met, with their attempts and analysis, stand in `signoff/pending` and in `doc/failures.md`:
`power` (attempt 3), `quarter_mismatch` (attempt 2 on a trial revision of the cell read −0.7 ± 29.2 ps
and was not taken, design failures, section 2.2a), `rise_fall` at tt and the logic bench's 100 MHz case.
The OpenROAD flow, the noise bench and the repairs R36 to R38, R40 to R45 and R47 of the design review are not
built yet.

### 1.1 Drawn blocks

The master and the slave are drawn by one Magic script each (`layout/master.tcl`, `layout/slave.tcl`, with
the tuned cell and the code flop drawn in `layout/tuned.tcl`), from the kit's device generators. `make
layout` draws both under `build/layout/`. Their configurations check DRC, LVS and one row each on the
extracted block, with the receiver, detector and buffer around it on the schematic. The table gives the
figures of the same CI run.

| block | check or row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| master | DRC errors, LVS | 0, match | 0, 605 devices and 16 ports match | | |
| master | `search_start_drawn`: four-cell delay at N = 368, 400 MHz (`mline`, extracted) | ≤ 2.5 ns | 1.739 | 2.433 | 1.267 |
| master | area, wire capacitance | | 59 396 µm² (207.7 × 286.0 µm), 4765 fF | | |
| slave | DRC errors, LVS | 0, match | 0, 327 devices and 16 ports match | | |
| slave | `duty_drawn`: `dqs_out` duty into 0.5 pF, 400 MHz (`sduty`, extracted) | 46 to 54 % | 49.13 | 48.36 | 49.39 |
| slave | area, wire capacitance | | 30 998 µm² (197.1 × 157.3 µm), 2188 fF | | |

At slow and −40 °C the drawn master reads 2.418 ns (`mline`, extracted, `signoff sim` outside CI). The code lines carry more wire than the schematic's estimate: in the master g0 to g8 hold 77 to 144 fF
and in the slave 33 to 50 fF, against 10 fF, `vbp` 1643 and 431 fF, and ck and ckb of the code register
about 150 fF each (extraction of the final layouts). The layout fault crosses register bits 4 and 8 on
their way to the code lines, and the drawn master's search start at slow fails its row (2.857 ns against 2.5 ns at slow, `signoff run` of the master).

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
Python 3, `signoff`), with
`PDK_ROOT` pointing at the folder that holds the `ihp-sg13g2` kit. On a fresh machine two commands do all
set-up and work (each installs the Python packages the project imports, numpy and cocotb 2.1.0, through
`make deps`):

    make loop    # the main job: the closed loop at the typical corner
    make test    # what CI runs: the layouts, `signoff run` on every configuration side by side, and
                 # beside them unit tests, lint and co-simulation smoke, the behavioural loop and the
                 # plain block benches; then signoff/pending

`make loop` on a fresh clone took 1308 s (22 minutes, build included; 2026-12-23, with up to six ngspice
runs of other work on the machine). It exits non-zero while a row it prints is missed: `power` is (1.57 mW
at tt in that run).

`.ci/run` installs `make` where it is missing and runs `make deps`, `make netlists logic` and `make test`
from a clean build.

The table lists the other targets.

| target | what it does |
|---|---|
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
| `make tables` | the `model` bench at tt, slow and fast, copied to `model/tables/` (generated, committed) |

## 4. Repository

`xschem/` leaf cells, edited by hand in xschem ·
`layout/` one Magic script a drawn block ·
`netlist/` SPICE blocks and the analog top · `rtl/` logic · `benches/` ngspice decks and bench scripts ·
`model/` the line model, fits and measurements · `tests/` (`cases/`, `fixtures/`, `faults/`) · `signoff/`
configuration, limits copy, `pending` · `doc/` datasheet, `failures.md`, `design_review.rst`.

## 5. CI time

The last whole `.ci/run` on a clean clone of this design (2026-12-23, 8 cores, an empty HOME, nothing else
running) passed in 2806 s (47 minutes), within the 55-minute bound and over the 30-minute aim; the run of
the commit before it, whose benches and figures are the same, took 3122 s. The three configurations ran
side by side. In the last run the `strobe` spec check took 2010 s and its faults 780 s after it; the drawn
master's spec check took 1310 s and its layout fault 656 s beside those, and the slave's spec check 988 s.
The short checks ran beside them and passed. Every ngspice run takes one of the machine's slots, one a
core, the loop bench's first (`model/slots.py`), and each bench writes its wall time to its log. The table
gives the benches' wall times in that run, slot waits included.

| bench | tt | slow | fast |
|---|---|---|---|
| `loop` | 1165 s | 976 s | 1400 s |
| `line` | 1300 s | 1303 s | 648 s |
| `model` | 738 s | 958 s | 891 s |
| `duty` | 103 s | 109 s | 131 s |
| `pd`, `pd_chain` | 318, 138 s | 237, 137 s | 235, 160 s |
| `match`, 30 samples at tt | at most 365 s a sample | | |

The critical path is the `strobe` spec check followed by its faults, which `signoff run` judges after
every other check. The spec check's last runs are the detector decks, which queue behind the loop, model,
line and mismatch runs in the slots. Of the faults, the planted c6 fault reruns the `model` bench at the
three corners on a share of the cores. The clean-clone run before these changes took about 148 minutes
(design failures, section 2.7.8).
