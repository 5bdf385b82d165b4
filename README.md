# Ennea-Strobe

Ennea-Strobe is the read-strobe delay-locked loop of a DDR memory controller on IHP SG13G2 (`sg13_lv`
devices, 1.2 V ±5 %, -40 to 125 °C). One master line of four digitally controlled current-starved cells
locks to one clock period from 200 to 400 MHz; a slave cell per byte lane, on the master's code, delays the
incoming strobe by a quarter period. The delay element's pull-up runs through nine PMOS switches held fully on
or off, six fine (1 to 32 units) and three coarse (48, 96, 192 units), after the technique of "Digitally
Controlled Ring Oscillator for Multi-Standard GHz Applications" (Tomar, Lingala, Pokharel, Kanaya, Yoshida),
section 2.

```
clk_in ─[rx]─ clk_r ──┬──────────────────────────────[div4]── ck4 ───────────────┐
                      └─[P]─ tap0 ─[C1]─[C2]─[C3]─[C4]─ tap4 ─[L]                  │ logic (SystemVerilog, ck4):
                              │ squared               │ squared                   │ search, tracking, lock,
                              └──► [pd: StrongARM, SR latch, retime, shift x4, hold @ck4] ── w[3:0] ──► lol, fail,
                                                                                    │ registers
                   code[8:0] ◄──────────────────────────────────────────────────────┘
                   (9-bit code register on ck4 in each line, then the switches)
dqs_in ─[rx]─ dqs_r ─[P]─ sin ─[S]─ sout ─[obuf]─ dqs_out (0.5 pF)
```

## Results

Every figure names the run that made it. "Schematic" means the transistor netlists of `xschem/` and
`netlist/` with estimated wire loads (`cw_*`); nothing is drawn or extracted yet. The loop run is the `loop`
bench (`benches/loop.py`): the whole transistor deck at 400 MHz with the logic co-simulated through d_cosim
(Verilator), from a preset 12 units off the lock code that the bench finds on the master line itself,
0.65 us simulated (over the 0.45 us of the plan: from 12 units off, the lock rule's 16 cycles end about 0.5 us
into the run).

Loop run (`loop` bench, schematic, 400 MHz, preset 12 units off; run of 2026-12-21 in a clean clone by
`.ci/run`):

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| lock code found on the master line (400 MHz, steady state) | | 173 | none: 399 gives 2749 ps | 78 |
| `locked` (lock rose and held, code span over 16 cycles <= 2) | 1 | **1** (lock at 507 ns) | 0: the code clamps at 399, `fail` rises, the code parks at 368 | **1** (lock at 507 ns) |
| `quarter_error_ps` (sin to sout, rising, mean of the last 16 cycles, minus T/4) | ±15 | **+0.51** | +82.0 | +2.78 |
| `quarter_error_fall_ps` (stretch) | ±15 | +0.92 | +83.8 | +0.61 |
| `dither_pp_ps` (stretch) | 25 | 3.1 | 0.0 (parked) | 8.7 |
| `power_mw` (whole IP, last 16 cycles) | 1.5 (tt) | **4.58**, not met | 4.28 | 4.87 |
| `settle_cycles` (logic cycles from the preset into the final band) | | 24 | 31 (no lock: into the clamp) | 24 |
| `rise_fall_ps` (master cell C2; budget 2 ps in magnitude, over it at tt and fast) | | -2.8 | -1.5 | -2.5 |
| wall time of the corner's run (three corners side by side) | | 56 min | 52 min | 65 min |

Rows met: `lock_typ` (the loop also locks at the fast corner). Rows measured and not met: `lock_all` and
`quarter_error` (slow corner: the line cannot reach one 400 MHz period), `power`. Everything else is not built yet; all stand in `signoff/pending`.

Logic (`make smoke`): the Icarus closed-loop smoke test passes 22 of 22 cases (search at 400 and 200 MHz,
preset tracking, 100 MHz fail, clamps, restart both ways, loss of lock, reset at 8 phases, writes at two
clock ratios); the d_cosim smoke deck passes. Behavioural loop (`make behav`, behavioural stand-ins of the
blocks with the real logic): locked, lock code 179.

The specification's rows that are not met, and the parts not built yet, are in `signoff/pending`, each
with its reason; CI prints that list.

## Sign-off

The project's sign-off is the command `signoff` (a tool this project needs; `signoff help`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means that every failing item is on
the pending list, which is not a sign-off. The locked limits are `signoff/strobe.limits.toml`, an unedited
copy of the project's lock; `signoff/strobe.toml` adds the netlists and benches.

## Set-up and commands

Needs the machine's tools (ngspice 45, xschem, Verilator, Icarus Verilog, Python 3 with NumPy, `signoff`)
and `PDK_ROOT` pointing at the folder that holds the `ihp-sg13g2` kit. On a fresh machine, two commands do
all set-up and work:

    make loop    # the main job: builds netlists and the logic, runs the closed loop at the typical corner
                 # (about 55 minutes on one core: the whole transistor deck, 0.65 us simulated)
    make test    # what CI runs: unit tests, the logic smoke test, signoff run on every configuration,
                 # then signoff/pending

`.ci/run` installs what is missing, builds everything from source and runs `make test`.

| target | what it does |
|---|---|
| `make netlists` | xschem leaf cells to `build/xschem/`, blocks put together in `build/netlist/` |
| `make logic` | the logic as a Verilator library for ngspice's `d_cosim` (`build/logic/strobe_cosim.so`) |
| `make smoke` | the logic's behavioural closed-loop smoke test |
| `make unit` | tests of the project's own measurements (`model/measure.py`) |

## Repository

`xschem/` leaf cells · `netlist/` SPICE blocks and the top · `rtl/` logic · `benches/` ngspice decks and
bench scripts · `model/` measurements (the fitted model comes later) · `tests/` (`cases/`, `fixtures/`,
`faults/`) · `signoff/` configuration, limits copy, `pending` · `doc/` `datasheet.md`, `failures.md`, `design_review.rst`.

## CI time

One whole `.ci/run` in a clean clone with an empty HOME (2026-12-21, 8 cores): 3908 s (65 minutes), almost
all of it the three corners' loop runs side by side (52 to 65 minutes each; `loop.log` in each run folder
records the run's wall time). That is over the 30-minute aim: the whole transistor deck holds about 1,600
PSP devices and runs 0.65 us at steps of 12.5 ps at most. The specification's two-run substitute
(a settling run with a behavioural line and divider fitted at the corner, plus ten reference cycles on
transistors) is the next step. The run ended SIGNOFF OPEN with `lock_typ` met and every other row and part
on the pending list.
