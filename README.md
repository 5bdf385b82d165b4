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
`netlist/` with estimated wire loads; nothing is drawn or extracted yet.

RESULTS_TABLE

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
`faults/`) · `signoff/` configuration, limits copy, `pending` · `docs/` `failures.md`, `review.md`.

## CI time

CI_TIME
