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
estimated wire loads (`cw_*`); nothing is drawn or extracted yet. "Model" means the line tables fitted from
the `model` bench's transistor runs, closed around the real SystemVerilog under cocotb. The corners are tt
(1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs) and fast (ff, 1.26 V, −40 °C, bcs).

The tables below give the figures of the whole CI run of 2026-12-22 on a clean clone of this design
(SIGNOFF OPEN; the master's load L a cell input). Since then the loop bench's own table and the match
bench's time limit changed, and neither moves a figure of that run.

The first table gives the binding rows on the transistor netlists (schematic).

| row | figure (bench) | limit | tt | slow | fast |
|---|---|---|---|---|---|
| range_400 | four-cell delay at N = 399, 400 MHz (`line`) | ≤ 2.5 ns | 1.496 | 2.055 | 1.117 |
| search_start | four-cell delay at N = 368, 400 MHz (`line`) | ≤ 2.5 ns | 1.530 | 2.091 | 1.146 |
| range_200 | four-cell delay at N = 48, one edge through the quiet line (`line`) | ≥ 5.0 ns | 13.35 | 15.28 | 11.13 |
| band_overlap | least overlap of adjacent bands (`line`) | ≥ 8 steps | 15.1 | 15.1 | 15.2 |
| fine_monotonic | fine reversals over 7 x 64 codes (`line`) | 0 | 0 | 0 | 0 |
| fine_step_400 | largest step near the 400 MHz lock code (`line`) | ≤ 12.5 ps | 4.75 | 2.44 | 6.74 |
| fine_step_200 | largest step near the 200 MHz lock code (`line`) | ≤ 25 ps | 17.1 | 15.8 | 18.7 |
| quarter_mismatch | S − (C1..C4)/4, mean ± 3σ, 29 of 30 samples at tt (`match`) | ±20 ps | −4.6 ± 27.0, not met | | |
| duty_cycle | `dqs_out` duty into 0.5 pF, 400 MHz (`duty`) | 46 to 54 % | 50.09 | 49.01 | 49.50 |
| lock_typ, lock_all | settling run locked, 400 MHz (`loop`) | 1 | 1 | 1 | 1 |
| ref_sign, ref_count | transistor run: steps toward lock, one word a logic cycle (`loop`) | 1 | 1, 1 | 1, 1 | 1, 1 |
| quarter_error | `sin` to `sout`, rising, mean of 16 cycles, less T/4 (`loop`) | ±15 ps | −5.6 | −3.2 | −7.6 |
| model_agreement | settling on transistors against the model (`loop`) | ≤ 20 % | 21.4, not met | 21.4, not met | 28.6, not met |
| power | whole IP at 400 MHz with eight `dqe` (`loop`) | ≤ 1.5 mW | 1.57, not met | 1.34 | 1.86 |

The model rows use the tables that the `model` bench fits at each corner from about 60 codes of the
transistor line, each clocked near its own one-period rate, with the detector's offset and late window
measured on the master's taps, refit at the three corners after the L change (`make tables`,
2026-12-22; the same figures came out of the CI run). The table gives them.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| lock_time | lock from reset at 200 MHz | ≤ 8 µs | 1.26 | 1.50 | 1.40 |
| relock_down | relock after a switch from 400 to 200 MHz | ≤ 8 µs | 1.27 | 1.51 | 1.41 |
| relock_up | relock after a switch from 200 to 400 MHz | ≤ 8 µs | 0.59 | 0.55 | 0.63 |
| lol_down, lol_up | loss of lock flagged after each switch | 1 | 1, 1 | 1, 1 | 1, 1 |
| one_period | inputs of 21 from 200 to 400 MHz not locked at one period | 0 | 0 | 0 | 0 |
| | 400 MHz lock code, transistor line and model table | | 182, 182 | 233, 234 | 156, 156 |

The logic bench (`logic`, cocotb around the model, Icarus) runs 36 cases with one listed miss, and its reset
test leaves no output bit unknown (`x_after_reset` = 0). The miss is the specification's 100 MHz case at
the fast corner, which must end in `fail`: the fast line at N = 48 is 11.1 ns (`model`, fast), over one
100 MHz period, so the search finds a turn and the loop locks in place of flagging failure. Twelve
always-on units a stage brought it to 8.5 ns and the case passed, but the loop bench's search then broke
at fast, and the change was taken back (design failures, section 2.4.3).

`model_agreement` is not met. At tt the transistor run's code climbs one unit every four cycles from 180
to 184 after its approach (a drift of the bias is the likely cause, not yet shown), while the model settles
at 182 to 183, so the run settles in 17 cycles against the model's 14 (21.4 %); slow and fast read 21.4
and 28.6 %. The stretch rows read as follows (`loop`): dither 0.9, 2.6 and 7.8 ps, falling quarter error
+13.7, −12.1 and −8.2 ps (tt, slow, fast). The project's own row `rise_fall` (one cell's rise less fall
delay at the 400 MHz lock code, `line`) reads 20.2, 10.2 and 7.8 ps against 15 ps and is not met at tt.

Rows not met, with their attempts and analysis, stand in `signoff/pending` and in `doc/failures.md`:
`power` (attempt 3: 1.57 mW at tt; master 0.67, output buffer 0.36, slave 0.20, eight `dqe` 0.16 mW),
`quarter_mismatch` (one cell's σ is about 19 ps against a 4 ps budget), `rise_fall` at tt,
`model_agreement` and the logic bench's 100 MHz case. The OpenROAD flow, the layouts, the noise bench and the layout fault are not built yet.

## 2. Sign-off

The project's sign-off is the command `signoff` (a tool this project needs; `signoff help`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, which is not a sign-off. The locked limits are `signoff/strobe.limits.toml`, an unedited
copy of the project's lock, and `signoff/strobe.toml` adds the netlists, the benches, rows of the project's
own and the faults. Every row not met and every part not built stands in `signoff/pending` with its reason.

## 3. Set-up and commands

The machine's tools are needed (ngspice 45, xschem, Verilator, Icarus Verilog, Python 3, `signoff`), with
`PDK_ROOT` pointing at the folder that holds the `ihp-sg13g2` kit. On a fresh machine two commands do all
set-up and work (each installs the Python packages the project imports, numpy and cocotb 2.1.0, through
`make deps`):

    make loop    # the main job: the closed loop at the typical corner (about 25 minutes)
    make test    # what CI runs: unit tests, lint and co-simulation smoke, the behavioural loop,
                 # the plain block benches, `signoff run` on every configuration, then signoff/pending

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
| `make blocks` | the block benches (`pd`, `pd_chain`, `rx`, `obuf`, `div4`) at `CORNER` |
| `make tables` | the `model` bench at tt, slow and fast, copied to `model/tables/` (generated, committed) |

## 4. Repository

`xschem/` leaf cells (the stages, the pair and E are edited by hand; bias, dqe and obuf leaves come from `xschem/leaves.py`) ·
`netlist/` SPICE blocks and the analog top · `rtl/` logic · `benches/` ngspice decks and bench scripts ·
`model/` the line model, fits and measurements · `tests/` (`cases/`, `fixtures/`, `faults/`) · `signoff/`
configuration, limits copy, `pending` · `doc/` datasheet, `failures.md`, `design_review.rst`.

## 5. CI time

The last two whole `.ci/run`s on the landing's CI machine (8 cores), of the code before the master's L
change, passed in 5031 s (84 minutes) and 6099 s (102 minutes), against the 30-minute aim. A run here on a
clean clone of the L-change commit (2026-12-22) ended SIGNOFF OPEN in 6848 s, with the spec check 4188 s
and the faults 2402 s; from its 32nd minute it shared the machine with `signoff sim` runs and later with
the next CI run, so its time is an upper bound. The CI run of the always-on units (design failures,
section 2.4.3) stopped at the fast loop, so its spec check ended in error; its faults check, with the model bench
at four decks a time, passed in 1042 s against 2402 s in the run before, which shared the
machine, so the two are not a clean comparison. A profile of one corner
(`signoff sim` of `loop line model duty pd pd_chain` at tt, side by side with `-j 8`, 2026-12-22) took 25
minutes; the benches' ngspice seconds were:

| bench | ngspice s at tt | largest runs |
|---|---|---|
| `loop` | 2915 | transistor run 1253 (448 ns, 25988 points), settling run 1109 (648 ns), search, refine and offset 469, carry 85 |
| `line` | 1681 | 14 sweep decks 750, lock-code decks at 400 and 200 MHz 670 |
| `model` | 1313 | 12 table decks 1075, detector offset and window 238 |
| `duty` | 323 | strobe deck 119, lock-code decks 179 |
| `pd`, `pd_chain` | 247, 100 (wall) | |

Three corners of these, the 30 mismatch samples and the faults (duty and model at three corners) come to
about 500 CPU-minutes, an estimate: three times the tt seconds, with the mismatch samples (not profiled) at
the duty bench's strobe deck, one or two decks a sample. So 30 minutes on 8 cores needs the work cut by more
than half; the loop's transistor run alone sets a 25-minute path. The master held 809 devices (five cells
445, code register 288, drivers 63) and the slave 449 (register 288): the flops are evaluated at every step
of every deck. The master's load L is now obuf's first stage in place of a fifth cell.

`signoff run` starts the benches in the order of the locked rows, so the 30 mismatch samples and the duty
runs take the workers before the three loop runs, which start about 30 minutes into the spec check (that
run) and then take about 30 minutes each, two ngspice runs side by side. `signoff run` judges the faults
after every other check, each fault in its own run on a share of the cores (two of eight here), so the
model fault's three model benches ran after the rest had ended, two at a time, about 25 minutes (an
estimate from the profile). The model bench now runs four decks at a time, and the `line`, `duty` and
`match` decks use the KLU solver, as the `loop` and `model` decks did (six of seven decks timed ran 6 to 37
% faster, one 6 % slower, edges within 0.14 ps; hand runs at tt).
