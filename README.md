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

The tables below give the figures of the whole CI run of ⟦CIDATE⟧ on a clean clone of this design
(⟦VERDICT⟧). The rows of `signoff/strobe.toml` are judged on the schematic master and slave; the drawn
blocks are judged on their own in `signoff/master.toml` and `signoff/slave.toml` (section 1.1).

The first table gives the binding rows on the transistor netlists (schematic).

⟦TABLE1⟧

The model rows use the tables that the `model` bench fits at each corner from about 60 codes of the
transistor line, each clocked near its own one-period rate, with the detector's offset and late window
measured on the master's taps (the same CI run). The table gives them.

⟦TABLE2⟧

The project's own rows read as follows (same CI run): ⟦OWN⟧

The logic bench (`logic`, cocotb around the model, Icarus) runs ⟦CASES⟧ cases with one listed miss, and its
reset test leaves no output bit unknown (`x_after_reset` = 0). The miss is the specification's 100 MHz case
at the fast corner, which must end in `fail`: the fast line at N = 48 is 11.1 ns (`model`, fast), over one
100 MHz period, so the search finds a turn and the loop locks in place of flagging failure (design
failures, section 2.4.3).

Rows not met, with their attempts and analysis, stand in `signoff/pending` and in `doc/failures.md`:
`power` (attempt 3), `quarter_mismatch` (attempt 2 on a trial revision of the cell read −0.7 ± 29.2 ps
and was not taken, design failures, section 2.2a), `rise_fall` at tt and the logic bench's 100 MHz case.
The OpenROAD flow, the noise bench and the repairs R36 to R38 and R40 to R47 of the design review are not
built yet.

### 1.1 Drawn blocks

The master and the slave are drawn by one Magic script each (`layout/master.tcl`, `layout/slave.tcl`, with
the tuned cell and the code flop drawn in `layout/tuned.tcl`), from the kit's device generators. `make
layout` draws both under `build/layout/`. Their configurations check DRC, LVS and one row each on the
extracted block, with the receiver, detector and buffer around it on the schematic. The table gives the
figures of the same CI run.

⟦TABLE3⟧

The code lines carry more wire than the schematic's estimate: in the master g0 to g8 hold 77 to 144 fF
and in the slave 33 to 50 fF, against 10 fF, `vbp` 1643 and 431 fF, and ck and ckb of the code register
about 150 fF each (extraction of the final layouts). The layout fault crosses register bits 4 and 8 on
their way to the code lines, and the drawn master's search start at slow fails its row (⟦LFAULT⟧).

## 2. Sign-off

The project's sign-off is the command `signoff` (a tool this project needs; `signoff help`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, which is not a sign-off. The locked limits are `signoff/strobe.limits.toml`, an unedited
copy of the project's lock, and `signoff/strobe.toml` adds the netlists, the benches, rows of the project's
own and the faults. Every row not met and every part not built stands in `signoff/pending` with its reason.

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

`xschem/` leaf cells (the tuned stages, pair, bias, data path and buffer leaves are still written by `xschem/leaves.py` from one size table) ·
`layout/` one Magic script a drawn block ·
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
