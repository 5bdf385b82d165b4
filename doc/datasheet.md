# Ennea-Strobe datasheet (first cut)

Read-strobe delay-locked loop for a DDR controller: one master line locked to one clock period, one slave
cell per byte lane delaying the strobe by a quarter period. IHP SG13G2, `sg13_lv` devices only.

Status: first transistor-level cut. Every figure below names the run that made it; "schematic" means the
transistor netlists of `xschem/` and `netlist/` with estimated wire loads (`cw_*`). Nothing is drawn or
extracted yet. Rows of the specification that are not met stand in `signoff/pending` with their reasons.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.2 V ± 5 % (corners at 1.14 V and 1.26 V) |
| junction temperature | -40 to 125 °C |
| clock | 200 to 400 MHz (specified); locked on transistors at 400 MHz, typical corner, so far |
| strobe load | one lane's capture flops, 0.5 pF |

## Ports (analog top, `netlist/top.sp`)

| port | direction | meaning |
|---|---|---|
| `clk_in` | in | controller clock, 200 to 400 MHz |
| `dqs_in` | in | read strobe of the lane |
| `dqs_out` | out | strobe delayed by a quarter period, to the capture flops |
| `ck4` | out | clk_r / 4, the logic's clock |
| `w0..w3` | out | four detector decisions (1 = late: the line is longer than one period), w0 the oldest |
| `c0..c8` | in | code: c0..c5 fine (1..32 units), c6..c8 coarse (48, 96, 192 units); N = 48·coarse + fine, 48..399; 1 turns a switch on |
| `vdd`, `vss` | supply | |

The logic (`rtl/strobe_ctrl.sv`) closes the loop: search ladder from the fastest code, tracking one unit per
`ck4` cycle, lock, loss of lock, fail, restart, and a register block written through a two-phase
request/acknowledge handshake (address 0 control: enable, restart, preset_go; 1 status; 2, 3 code; 4, 5
preset).

## Insertion rule (R1)

dqs_in to dqs_out is rx + P + S + obuf, that is T/4 plus rx + P + obuf. Each DQ bit of the lane must pass an
identical receiver, an entry cell on the lane's code and a buffer like obuf, so that the strobe lands T/4
after its data at the capture flops. The DQ entry path is not built yet (`signoff/pending`: `dq-entry`).

## Delay element

A tuned cell is two inverting current-starved stages, so each edge passes one starved (slow) pull-up and one
sharp pull-down. Each stage: a two-inverter front end (the receiving pair, trip about 0.5 V), MP1 and MN1
driven sharply by it, and a pull-up through nine PMOS switches of 1, 2, 4, 8, 16, 32, 48, 96 and 192 unit
devices (W = 0.15 µm, L = 1.4 µm; weights over 16 split into 16-unit instances), into a node of about 0.4 pF
set by a 13 × 13 µm MIM capacitor.

Four-cell delay of the master line, tap0 to tap4 on rising edges, 400 MHz clock in steady state (the
`loop` bench's own lock-code search, schematic, run of 2026-12-21 by `.ci/run`):

| code N | tt (1.2 V, 25 °C) | slow (ss, 1.14 V, 125 °C) | fast (ff, 1.26 V, -40 °C) |
|---|---|---|---|
| 399 | | 2749 ps | |
| 300 | 1999 ps | 3053 ps | 1341 ps |
| 173 | 2502 ps (lock) | | |
| 160 | 2597 ps | 4063 ps | 1712 ps |
| 80 | | | 2469 ps |
| 78 | | | 2507 ps (lock) |

The slow corner does not reach one 400 MHz period at any code (row `range_400`); the full sweep of every
code at every corner (line bench) is not built yet.

## Closed loop

See the README's results table (`loop` bench, schematic, 400 MHz, three corners). At tt: locked at code
173/174 from a preset of 161, lock 507 ns into the run, quarter error +0.5 ps (rising) and +0.9 ps
(falling), dither 3.1 ps peak to peak, power 4.6 mW. At fast: locked at code 78/79, quarter error +2.8 ps, power 4.9 mW. At slow the line cannot
reach one period: the code runs into the 399 clamp, `fail` rises and the code parks at 368.

## Known shortfalls of this cut

- Power is several times the 1.5 mW row: the specified stage needs about 0.4 pF a node with units of
  practical length (`docs/failures.md`, "Power").
- The range across corners is short: the front end's fixed delay leaves the slow corner unable to reach one
  400 MHz period and the fast corner unable to reach one 200 MHz period.
- The code bits reach the switches up to 50 ps apart (R11 asks 30 ps).
