# Design failures

Each design failure met while building Ennea-Strobe: what failed, its cause, and the fix. Figures name their
run; "schematic" means the transistor netlists with estimated wire loads.

## Tuned delay stage

- **Power: the specified stage cannot meet 1.5 mW (open).** A stage's node of capacitance C needs about
  C x 0.5 V / 600 ps of charging current at T/4 a cell; near a lock code of N = 200 units that is 0.3 uA a
  unit for C = 80 fF, i.e. a PMOS of W = 0.15 um and L ~ 30 um, whose own channel charge (tens of fF a unit)
  and channel RC (tens of ns) defeat the stage. Hand runs of single-stage decks in a scratch folder (not
  committed; tt, unit W = 0.15 um) gave 5.2 uA a unit at L = 1 um, 2.7 uA at 2 um, 0.55 uA at 10 um; long
  units (L = 8 um) with a 30 fF node gave 25 to 30 ps at every N (switches at vdd: the channel charge feeds
  the node) or an inverted tuning curve (MP1 above the switches). With practical units (L = 1.4 um) the
  node needs about 0.4 pF, and the whole IP draws 4.6 mW at 400 MHz in lock (`loop` run, tt, schematic). No
  fix inside the specified stage was found; a replica bank mirrored into the stages (about 70 fF a node,
  roughly 0.5 mW, a hand estimate) would depart from "pull-up through nine switches" and is left for a
  decision. The row `power` stays open.
- **First sizing had too little range.** Unit L = 1 um, MN1 20u/0.2u, MP1 40u and a 14x14 um MIM gave a range
  ratio of 1.74 across corners (about 4 at tt; hand runs of `benches/line_char.sp` at 100 MHz): MN1 fought the bank while MP1 was still on, so the next stage
  tripped near 0.7 V at N = 368. Fix then: MN1 100u, MP1 80u, a smaller MIM (ratio 5.5 at tt, 100 MHz).
- **Pulses lost near lock at 400 MHz.** With MP1 and MN1 driven straight by the previous stage's slow ramp,
  the two fought through the ramp, each ramp ended short of the rail once a cell passed about 0.2 T (mid node
  peaking at 0.8 to 1.06 V), the next "sharp" edge started early, and rise and fall parted by 40 to 100 ps a
  cell with positive feedback until the pulse died (hand runs of `benches/line_char.sp`, tt, 400 MHz,
  N = 184: no edge at tap4). A keeper on
  the node (8u and 16u, self-sensed or conditional on the input) did not cure it. Fix: a two-inverter front
  end in every stage (F1 2u/2u, F2 6u/12u), so MP1 and MN1 switch sharply together and each node swings rail
  to rail; MP1 and MN1 shrink to 20u. In the `loop` run (schematic) the master's cell C2 then shows rise
  minus fall of -2.8, -1.5 and -2.5 ps at tt, slow and fast (budget 2 ps: close, still open).
- **The front end costs range (open).** Its five fixed transitions take about 350 ps of a cell (a hand
  waveform run of `benches/line_char.sp`, tt, N = 399, 400 MHz: 530 ps a cell, 176 ps of it the starved
  ramp). In the `loop` run's own line search (schematic, 400 MHz, steady state) the four-cell delay is
  2749 ps at N = 399 on the slow corner, longer than one period, so the rows `search_start` and `range_400`
  cannot be met there and the loop cannot lock at slow; at fast it is 1341 ps at N = 300 and 2507 ps at
  N = 78. Next: a faster front end (or one shared across the cell) and a larger ramp share.
- **Code bits skewed by 50 ps at the switches (R11 asks 30 ps, open; hand runs, not a committed bench).**
  The flip-flop outputs see different
  loads per bit and the driver chains' rise and fall differ. The first driver sizing gave 264 ps, the second
  81 ps, the third 50 ps. Next: an identical first stage on every bit, then a tuned middle stage.

## Receiver, detector, divider, output buffer

- **The output buffer's first stage no longer matches the tuned stage's input (open, R7).** obuf_in was set
  to the first stage design's trip (0.47 V at tt); the stage's new receiving pair (2u/2u) trips at 0.58 V
  (DC sweep, tt). Next: obuf_in takes the receiving pair's sizes, then the duty bench.

- **The StrongARM hung mid-rail for about 700 ps near its flip point.** A full-swing input flipping during
  regeneration switched off one side's input device, leaving the winning side no path to ground. Fix: an NMOS
  joining the two internal nodes from a clock delayed by two small inverters.
- **The detector's offset was 94 ps.** The clock buffer and the latch's aperture. Fix: a six-inverter data
  chain matching the clock path; the offset is +0.8, -0.4 and +1.4 ps at tt, slow and fast (pd check bench).
- **Shifting on clk_r's rising edge raced the ck4 hold register** (ck4 lags clk_r by 0.28 to 0.54 ns). Fix:
  the shift register moves on clk_r's falling edge.
- **The detector drew 109 uW** with kit flip-flops in the shift register. Fix: TSPC shift register; 78 uW.
- **The output buffer's weak-PMOS first stage stretched the high time by 4.6 %.** Fix: a minimum-length PMOS
  of modest strength and a small stage-2 PMOS to balance rise and fall.

## Logic

- **Icarus hung with simulated time standing still.** The state machine's combinational block and the code
  stepper's combinational block woke each other through short-lived intermediate values. Fix: `code_step`
  forms both the +1 and the -1 code from the code alone, with no select input (`rtl/code_step.sv`).
- **Lock came late after a preset.** The first lock detector restarted its 16-cycle count whenever the code's
  span widened. Fix: a sliding window of the latest 16 cycles (`rtl/lock_det.sv`); in the behavioural loop
  run (`make behav`, typical) lock after the preset moved from 564 ns to 503 ns.
- **A write raced a ck4 edge in the d_cosim smoke deck.** The request toggled on a clock edge. Fix: every
  stimulus changes mid-cycle (`benches/behav/cosim_smoke.sp`).

## Benches and build

- **`benches/line_char.sp` misreads delays (open).** It pairs the k-th rising edge of tap0 with the k-th of
  tap4, and a spurious edge at start-up shifts the count: several runs printed negative four-cell delays.
  Its figures are not used in the README or the datasheet. Next: the line bench takes `line_delay` from
  `model/measure.py`, as the loop bench does.

- **The logic saw its reset as unknown for the whole run.** With behavioural stand-ins whose nodes had no DC
  path, the operating point fell back to gmin and source stepping, and the digital sources stayed unknown
  afterwards. Fix: every behavioural node has 1 Gohm to ground (`benches/behav/blocks.sp`); the loop bench
  fails when the preset code never reaches the line, so a stuck logic cannot pass unseen.
- **vlnggen wrote a library named `.so`.** It names its output after the first `*.v` argument and the
  sources are `.sv`. Fix: `rtl/Makefile` renames it to `strobe_cosim.so`.
- **The d_cosim instance added 1 ns to the logic.** Its `delay` defaults to 1 ns. Fix: `delay=20p` in the
  loop deck, like every bridge.
- **The loop bench first chose a preset 87 units off.** It timed one edge through a quiet line, which was
  taken to equal the 400 MHz delay; the first measurements of the steady state had been misread modulo one
  period. Fix: the bench measures the steady-state phase at 400 MHz and uses the quiet edge only for the
  whole number of periods (`model/measure.py`, `line_delay`, with tests).
- **A delay right at one period averaged to half a period.** Edges a picosecond either side of one period
  paired with different output edges. Fix: `line_delay` unwraps such pairs and fails when the phase wanders
  by more than a quarter period.
- **A 48-minute loop run was lost at its last step.** The bench saved a node name of the behavioural master
  (`t1`) that the transistor master calls `n1`; ngspice stopped at `wrdata`. Fix: the behavioural master uses
  the transistor master's node names, so `make behav` (in CI) catches a wrong probe in seconds.
- **A corner's loop run overran its 40-minute limit.** The whole transistor deck (about 1,600 PSP devices,
  0.65 us at 12.5 ps steps at most) takes about 48 minutes at tt. Fix for now: 75 minutes a run (corners run
  side by side). The specification's two-run substitute (behavioural line and divider for the settling run,
  ten transistor reference cycles) applies next.
