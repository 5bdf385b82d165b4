# Ennea-Strobe design failures

This record holds each design failure met while building Ennea-Strobe, with its cause and its fix or the
reason it is still open. Every figure names its run. "Schematic" means the transistor netlists with
estimated wire loads (`cw_*`). A hand run is a scratch deck that is not committed, and its figures are
marked as such.

## 1. Revision 1 of the cell

Revision 1 used the specified stage with a triode switch bank in the charging path and a two-inverter
front end in every stage.

### 1.1 Tuned delay stage

**1.1.1 Power: the specified stage could not meet 1.5 mW.** A node of capacitance C needs about
C x 0.5 V / 600 ps of charging current at T/4 a cell. Near a lock code of N = 200 units that is 0.3 µA a unit
for C = 80 fF, which needs a PMOS of W = 0.15 µm and L of about 30 µm, whose own channel charge (tens of fF a
unit) and channel RC (tens of ns) defeat the stage. Hand runs of single-stage decks (tt, unit W = 0.15 µm)
gave 5.2 µA a unit at L = 1 µm, 2.7 µA at 2 µm and 0.55 µA at 10 µm. Long units (L = 8 µm) with a 30 fF node
gave 25 to 30 ps at every N with the switches at `vdd`, because the channel charge feeds the node, and an
inverted tuning curve with MP1 above the switches. With practical units (L = 1.4 µm) the node needs about
0.4 pF, and the whole IP drew 4.6 mW at 400 MHz in lock (`loop`, tt, schematic). No fix inside that stage
was found. Revision 2 replaced the triode bank by unit current sources in saturation (R13).

**1.1.2 The first sizing had too little range.** Unit L = 1 µm, MN1 20/0.2 µm, MP1 40 µm and a 14 x 14 µm
MIM gave a range ratio of 1.74 across corners (about 4 at tt; hand runs of `benches/line_char.sp` at
100 MHz). MN1 fought the bank while MP1 was still on, and the next stage tripped near 0.7 V at N = 368. The
fix was MN1 100 µm, MP1 80 µm and a smaller MIM (ratio 5.5 at tt, 100 MHz).

**1.1.3 Pulses were lost near lock at 400 MHz.** With MP1 and MN1 driven straight by the previous stage's
slow ramp, the two fought through the ramp. Each ramp ended short of the rail once a cell passed about
0.2 T (the node peaking at 0.8 to 1.06 V), the next edge started early, and rise and fall parted by 40 to
100 ps a cell with positive feedback until the pulse died (hand runs of `benches/line_char.sp`, tt,
400 MHz, N = 184: no edge at tap4). A keeper on the node (8 and 16 µm, self-sensed or conditional on the
input) did not cure it. The fix was a two-inverter front end in every stage (F1 2/2 µm, F2 6/12 µm), so
that MP1 and MN1 switch sharply together and each node swings rail to rail; MP1 and MN1 shrank to 20 µm. In
the `loop` run (schematic) cell C2 then showed rise minus fall of −2.8, −1.5 and −2.5 ps at tt, slow and
fast, against a budget of 2 ps.

**1.1.4 The front end cost range.** Its five fixed transitions took about 350 ps of a cell (hand waveform
run of `benches/line_char.sp`, tt, N = 399, 400 MHz: 530 ps a cell, 176 ps of it the starved ramp). In the
`loop` run's own line search (schematic, 400 MHz, steady state) the four-cell delay was 2749 ps at N = 399
on the slow corner, longer than one period. The rows `search_start` and `range_400` could not be met there
and the loop could not lock at slow. At fast it was 1341 ps at N = 300 and 2507 ps at N = 78. Revision 2
removed the front end (R13).

**1.1.5 Code bits were skewed by 50 ps at the switches.** R11 asks for 30 ps. The flip-flop outputs saw
different loads a bit, and the driver chains' rise and fall differed. Hand runs gave 264 ps for the first
driver sizing, 81 ps for the second and 50 ps for the third. The next step was an identical first stage on
every bit, then a tuned middle stage. This stays open for revision 2 (`loop`, `carry_glitch_ps`).

### 1.2 Receiver, detector, divider and output buffer

**1.2.1 The output buffer's first stage no longer matched the tuned stage's input (R7).** `obuf_in` was set
to the first stage design's trip point (0.47 V at tt), while the stage's later receiving pair (2/2 µm)
tripped at 0.58 V (hand DC sweep, tt). The first stage was to take the receiving pair's sizes, then be
checked in the duty bench.

**1.2.2 The StrongARM hung mid-rail for about 700 ps near its flip point.** A full-swing input flipping
during regeneration switched off one side's input device and left the winning side no path to ground. The
fix was an NMOS joining the two internal nodes from a clock delayed by two small inverters.

**1.2.3 The detector's offset was 94 ps.** The clock buffer and the latch's aperture delayed the sampling
instant. A six-inverter data chain matching the clock path brought the offset to +0.8, −0.4 and +1.4 ps at
tt, slow and fast (`benches/pd_check.sp` as it then was, squared taps).

**1.2.4 Shifting on clk_r's rising edge raced the ck4 hold register.** ck4 lags clk_r by 0.28 to 0.54 ns.
The shift register moves on clk_r's falling edge instead.

**1.2.5 The detector drew 109 µW** with kit flip-flops in the shift register. A TSPC shift register brought
it to 78 µW (`benches/pd_check.sp` as it then was, tt).

**1.2.6 The output buffer's weak-PMOS first stage stretched the high time by 4.6 %.** A minimum-length
PMOS of modest strength and a small stage-2 PMOS balanced rise and fall.

### 1.3 Logic

**1.3.1 Icarus hung with simulated time standing still.** The state machine's combinational block and the
code stepper's combinational block woke each other through short-lived intermediate values. `code_step`
now forms both the +1 and the −1 code from the code alone, with no select input (`rtl/code_step.sv`).

**1.3.2 Lock came late after a preset.** The first lock detector restarted its 16-cycle count whenever the
code's span widened. A sliding window of the latest 16 cycles replaced it (`rtl/lock_det.sv`). In the
behavioural loop run (`make behav`, typical) lock after the preset moved from 564 ns to 503 ns.

**1.3.3 A write raced a ck4 edge in the d_cosim smoke deck.** The request toggled on a clock edge. Every
stimulus now changes mid-cycle (`benches/behav/cosim_smoke.sp`).

### 1.4 Benches and build

**1.4.1 `benches/line_char.sp` misread delays.** It paired the k-th rising edge of tap0 with the k-th of
tap4, and a spurious edge at start-up shifted the count. Several runs printed negative four-cell delays.
Its figures are not used in the README or the datasheet. The line bench takes `line_delay` from
`model/measure.py`, as the loop bench does.

**1.4.2 The logic saw its reset as unknown for the whole run.** Behavioural stand-ins had nodes with no DC
path, the operating point fell back to gmin and source stepping, and the digital sources stayed unknown
afterwards. Every behavioural node now has 1 GΩ to ground (`benches/behav/blocks.sp`), and the loop bench
fails when the preset code never reaches the line.

**1.4.3 vlnggen wrote a library named `.so`.** It names its output after the first `*.v` argument, and the
sources are `.sv`. `rtl/Makefile` renames it to `strobe_cosim.so`.

**1.4.4 The d_cosim instance added 1 ns to the logic.** Its `delay` defaults to 1 ns. The loop deck sets
`delay=20p`, like every bridge.

**1.4.5 The loop bench first chose a preset 87 units off.** It timed one edge through a quiet line and took
that as the 400 MHz delay, and the first measurements of the steady state had been misread modulo one
period. The bench now measures the steady-state phase at 400 MHz and uses the quiet edge only for the whole
number of periods (`model/measure.py`, `line_delay`, with tests).

**1.4.6 A delay right at one period averaged to half a period.** Edges a picosecond either side of one
period paired with different output edges. `line_delay` unwraps such pairs and fails when the phase wanders
by more than a quarter period.

**1.4.7 A 48-minute loop run was lost at its last step.** The bench saved a node name of the behavioural
master (`t1`) that the transistor master calls `n1`, and ngspice stopped at `wrdata`. The behavioural master
now uses the transistor master's node names, so `make behav` catches a wrong probe in seconds.

**1.4.8 A corner's loop run overran its 40-minute limit.** The whole transistor deck (about 1,600 PSP
devices, 0.65 µs at steps of at most 12.5 ps) took about 48 minutes at tt. The limit was raised to 75
minutes a run, and the two-run form of the loop bench replaces the single run in revision 2.

## 2. Revision 2 of the cell

Revision 2 uses unit current sources at `vdd`, a MOS node capacitor, a restoring pair at each cell end and
the entry pair E. The detector takes `tap0` and `tap4` straight from the cells' restoring pairs.

### 2.1 Phase detector

**2.1.1 The StrongARM regenerated slowly near its flip point (R27).** The first cut's own figures (0.4 ns
to settle at 1.5 ps of skew, 0.9 ns at 0.1 ps) were read as a regeneration constant near 185 ps. Hand runs
of the sampler alone (first firing, taps from restoring pairs, NAND latch on its outputs) put the constant
at about 56 ps at tt and 73 ps at slow: the resolution time grew from 400 to 675 ps at tt between 1 ps and
0.01 ps from the flip. The rest of the first cut's figure is the input's own passage through the aperture,
which is not regeneration. Near the flip `en` and `ln` hung together near 0.58 V for about 300 ps, where the
1 µm and 0.6 µm cross pair carries a few tens of µA against fixed loads (the NAND latch's inputs, the
precharge drains, its own gates). The NAND latch, tied straight to `en` and `ln`, half-set during the hang
(`late` rose to 0.81 V and fell back) and fed that back through its input capacitance. The equalising
device was not the cause: at 4 µm, or with 3 µm bypasses from each internal node to the tail, the constant
stayed at 57 to 58 ps, and at 0.15 µm the sampler became slower. Without the latch on its outputs the
constant was 39 ps.

The cross pair is now 2 µm (NMOS) and 1.5 µm (PMOS), and each output drives a small NMOS-heavy inverter
(0.6 and 0.22 µm) into a NOR latch. While `en` and `ln` hang together (0.55 to 0.64 V over tt, slow, fast,
ss/1.14 V/−40 °C and ff/1.14 V/125 °C, DC runs with the outputs tied) both inverters stay below 64 mV, so a
side sets the latch only once it has won, the latch never sees a mid-rail level, and an unresolved sampler
leaves the last decision in place at a full level. The constant fell to
37 ps at tt (hand run, same fixture: 383 ps at 1 ps and 551 ps at 0.01 ps). In the `pd` bench (schematic,
400 MHz, reference high 45 % of the period) the second firing at 0.01, 0.03 and 0.1 ps either side of the
flip, after a first firing that decided early, decided the right way at tt, slow and fast. In these six
firings and two more after a late first firing, the latch held a full level at the retiming edge and the
retiming flop took it. The slowest firing resolved 350 ps (tt), 451 ps (slow) and 292 ps (fast) after
the reference edge, against 1125 ps to precharge. The first cut's sampler in the same bench at slow, with
the taps of the first revision-2 pair, also held its level there (476 ps at most). The change therefore
removes the half-set latch and a third of the constant rather than a failure of those cases. Near the flip
a late decision resolved in a fixed time (299 ps at tt at every distance from 1 ps down to 0.0001 ps, hand
run of the `pd` deck with the first revision-2 pair), while an early one slowed by about 65 ps a decade
(283 to 496 ps).

**2.1.2 The pd bench's first small-skew cases decided against their sign.** Its bisection used the first
firing, which follows the operating point rather than a period of the taps, and its flip differed from
the second firing's, where the cases were taken. The bisection and the cases now use the second firing
after a first firing that decided early, and the sign is judged only for cases that follow the same
history as the bisection.

**2.1.3 An ngspice `compose` list with negative values came out short.** `compose v values 1 -1` reads
`1 -1` as a subtraction, so the list of case signs had four entries, not eight. The bench lists signs as
1 and 0.

### 2.2 Tuned cell, revision 2

This is attempt 2 on the rows `power`, `lock_all` and the range rows. All figures in this section are hand
runs (scratch decks, not committed) on the schematic. The line deck holds rx, E, C1 to C4 and L built from
the xschem leaves, with C2 on its own supply and the code applied straight to the switch gates. The corners
are tt, ss at 1.14 V with res and cap wcs at 125 and −40 °C, and ff at 1.26 V with res and cap bcs at −40
and 125 °C. The lock code is the code at which C1 to C4 take 2.5 ns with the line clocked at 400 MHz, and
rise minus fall is that of C2 there.

**2.2.1 The study's sizing parted rise and fall over the corners and lost edges at ff/125 °C.** The first
landing of this revision carried the study's completed cell (node PMOS 4.2/2 µm, pair 4n/10p then 2n/4p).
At the lock codes rise minus fall was −16 ps (tt, N = 198), −46 ps (ss/125 °C), −62 ps (ss/−40 °C) and
+31 ps (ff/−40 °C), at 211 µW a cell at tt. At ff/125 °C it reached +100 ps at N = 172 and +245 ps at
N = 140, where the narrowing pulses vanished within the line, so the line could not reach 2.5 ns there.
The two ramps are sensed by different circuits: a falling input's ramp by stage B's input (MP1 in series
with the completion device against MN1), a rising input's ramp by the pair's plain first inverter. At
0.2 to 0.5 V/ns a few tens of mV between their trip points is hundreds of ps, and the difference moves with
the corner. A MIM node capacitor instead of the MOS gate did not help (slow clock, +219 ps at ff/125 °C
and N = 80 against −69 ps at ss/−40 °C and N = 250), nor did a half-size copy of the stage with its own node
capacitor as the pair's first inverter (−70 to −150 ps at the lock codes).

The pair's first inverter is now a copy of stage B's input, with an always-on PMOS standing for the
completion device, so both ramps are sensed alike (the spread over the corners fell to about 50 ps, around
an offset of about −170 ps). The offset comes from stage B's output lagging its input on the falling edge.
It is taken out by a smaller MN1 in stage A (1.65 µm against 4 µm), whose slower fall adds to the rising
edge, and by a PMOS in the copy 2.2 times stage B's, which raises its trip slightly. Dummies on stage A's
output bring its load close to stage B's, which cut the growth of rise minus fall at low codes. Result
(product sizing) in the table below.

| corner | lock code | rise − fall | C2 power |
|---|---|---|---|
| tt | 184 | −13 ps | 152 µW |
| ss, 125 °C | 231 | +10 ps | 124 µW |
| ss, −40 °C | 297 | −5 ps | 116 µW |
| ff, −40 °C | 155 | +12 ps | 201 µW |
| ff, 125 °C | 130 | +100 ps | 245 µW |

No edge was lost at ff/125 °C at 400 MHz down to N = 127. The centring is sensitive: rounding the sizes to
tidy values moved the three signoff corners by 12 to 15 ps.

**2.2.2 Power.** The cell was scaled to 0.66 of the study's node and widths with the unit current lowered
through the rppd (135 to 158 µm), which holds the lock codes near the study's: 152 µW a cell at tt. The
master draws 797 µW and the slave 195 µW at tt and N = 184 (400 MHz, both on their own supplies, hand run
of the block netlists with their code registers), against 670 and 180 µW. Five toggling cells (C1 to C4
and L) take about 760 µW, so the master's budget cannot hold with L as a whole cell at 150 µW a cell. Still
open.

**2.2.3 N = 48 loses its edges at ff clocked at 200 MHz.** From a slow clock D(48) is 7.9 ns (ff/125 °C)
and 9.3 ns (ff/−40 °C), a cell 2.0 to 2.3 ns with rise minus fall near +200 ps. At 200 MHz stage B's ramp
has about half a period before stage A's next ramp, which starts with a step of about 0.4 V from y's
stored charge, turns B's MN1 on. At 200 MHz the line passes edges at N = 64 at ff/−40 °C (7.6 ns) but not at
ff/125 °C, where rise minus fall is +323 ps. The range itself holds with margin at the slow end (D(368) at
400 MHz: 2.04 ns at ss/125 °C, 2.14 ns at ss/−40 °C), and the ratio of the slow-clock D(48) at ff/125 °C to
D(368) at ss/−40 °C is 3.7. Near the 200 MHz lock codes the line passes its edges (D = 5.13 ns at N = 76,
ff/125 °C; 5.14 ns at N = 90, ff/−40 °C; 5.75 ns at N = 96, tt; 5.05 ns at N = 120, ss/125 °C), but only
about 12 codes above the point where they vanish at ff/125 °C. Still open: the low codes need rise and
fall held together away from the lock codes, not only at them.

**2.2.4 Mismatch is four times its budget.** Eight samples of the kit's mismatch models (tt, N = 155,
400 MHz, four cells a sample) gave σ = 19 ps for one cell's rising delay against 4 ps. With the units'
mismatch switched off it was 14.6 ps, with only the units' on 7.4 ps. With only the pair's devices drawn
the rising delay had σ = 11.3 ps (falling 2.9 ps), and with only the stages' MP1, MN1 and completion
devices the falling delay had 13.1 ps (rising 3.5 ps). The larger part is thus the trip-point mismatch of
the minimum-length sensing devices (the pair's first inverter for a rising edge, stage B's input for a
falling one), about 4 mV read on ramps of about 0.4 V/ns. Area enough for 4 ps (about 16 times) would
roughly double each node's capacitance and the cell's power. The units are 16 to an instance at W = 0.15 µm. Still open: larger sensing devices and
smaller unit instances both add node capacitance and power.

**2.2.5 The code bits reached the switches up to 101 ps apart.** The first drivers (fanout-6 chains whose
small stages took a longer L) gave 53 to 69 ps at tt and up to 101 ps at ss/125 °C, with all nine bits
toggling each way (master netlist). Every chain now has the same sizes relative to its load, and the
lighter code lines carry a PMOS gate pad up to the c8 line's load: 14 ps (tt), 22 ps (ss/125 °C), 20 ps
(ss/−40 °C), 13 ps (ff/−40 °C) and 23 ps (ff/125 °C). A static flop of two clocked latches in place of the
kit's flop halved the master's simulation time (132 against 246 s for the same 160 ns deck) but its output
parted rise from fall with temperature (up to 34 ps of skew at ss/125 °C and ff/125 °C), and a version with
always-on keepers lost its operating point at ss/−40 °C, so the kit's flop stays.

**2.2.6 The line deck's operating point was false.** After gmin stepping ngspice returned `vbp` = 0.625 V
with 6.8 µA in the 69 kΩ rppd, which needs 9 µA, and the transient drifted toward the true 0.594 V with a
time constant of about 150 ns. A `.nodeset` of `vbp` near vdd − 0.6 V gives the true point. Decks that
contain the bias set it.

**2.2.7 The first dqe was 180 ps faster than the strobe path.** Its copies at minimum size drove one flop
much faster than obuf drives 0.5 pF. Three long-channel stages (L = 0.25 µm) now stand for obuf's taper.
rx + E + obuf against dqe, rising and falling (hand run, 400 MHz): 449/438 against 449/467 ps at tt,
611/599 against 643/665 ps at ss/125 °C and 334/328 against 317/338 ps at ff/−40 °C. The dqe draws 17 to
22 µW against a budget of 15 µW.

**2.2.8 Attempt 3 on power: L was a fifth tuned cell.** The master's load L was a whole cell, so five
cells toggled in a master budgeted for four (2.2.2). L is now what the slave's cell drives: obuf's first
stage with that stage's own load, so C4 and S drive one load. The master fell from 0.81 to 0.67 mW and the
whole IP from 1.69 to 1.57 mW at tt (`loop` transistor run, tt, schematic, `signoff sim`, 2026-12-22):
rx 0.07, master 0.67, slave 0.20, pd 0.10, div4 0.02, obuf 0.36 and eight `dqe` 0.16 mW. The master meets
its 0.67 mW budget; obuf (0.36 against 0.33), the slave (0.20 against 0.18) and the `dqe` (0.16 against
0.12) do not. Analysis: a starved cell at a set delay draws the charge of its node capacitor each edge, and
that capacitor is held by the range rows (at least three times y's, R13) and the mismatch budget, so the
cells give no more without a range or matching row. obuf's 0.5 pF alone takes C·V²·f = 0.29 mW at
400 MHz. The `dqe` copies carry three long-channel stages for their delay (2.2.7), the part left to
trim. Still open.

**2.2.9 Rise against fall at the lock codes spreads over the corners (open).** At the 400 MHz lock codes C1
to C4 read −20.2, −15.1, −16.9 and −16.4 ps at tt (N = 181), +7.9 to +10.2 ps at slow (N = 231) and −0.1 to
+7.8 ps at fast (N = 156) (`line`, schematic, the first whole CI run after the L change). The row takes the
largest magnitude, so it misses at tt only. Two parts add up. The corners spread by about 25 ps around −3.5
ps, and C1, whose input comes from E's sharp edge rather than a cell's restoring pair, reads 1 to 8 ps
below the other three at every corner (S, after the slave's E, reads −19.9 ps: `duty`, tt). A uniform shift
alone cannot hold the three corners within ±15 ps with C1 where it is; E's output edge has to match a
cell's first. No sizing was tried this session.

### 2.2a Quarter mismatch and rise against fall, attempt 2

Attempt 2 on `quarter_mismatch` and `rise_fall` was made on a trial revision of the cell in three steps,
each judged by `signoff sim` on the schematic (tt unless named). It is not taken into the design, because
the judge, `match` at 30 samples, read no better, and the drawn master would have to follow it. The table
gives the figures against the design's.

| figure | design | step 1 | step 2a | step 2b |
|---|---|---|---|---|
| `quarter_mismatch`, mean ± 3σ | −4.6 ± 27.0 ps (29 of 30) | −0.7 ± 29.2 ps (30 of 30) | −2.4 ± 28.6 ps (28 of 30) | −1.7 ± 34.8 ps (10 of 30, stopped) |
| `rise_fall` at tt, slow, fast | 20.2, 10.2, 7.8 ps | 17.5, 11.4, 8.0 ps | as step 1 | 11.9, 3.8 ps, fast not run |
| 400 MHz lock code at tt, slow, fast | 181, 231, 156 | 181, 231, 156 | as step 1 | 178, 216, not run |
| duty cycle | 50.09 % | 49.88 % | | 49.67 % |

Step 1 (R40) gave E its own leaf, the pair with its output inverter at 2.3/1.25 µm in place of 2.6/1.3 µm.
Matching E's 20 to 80 % slew to a cell's (1.4/1.1 µm) had overshot to C1 13 ps late, because the two edges
differ in shape; sized for equal C1 and C2 delays instead, C1's rising delay lies −2.0, +3.3 and −3.6 ps
from C2's at tt, slow and fast, against −4.9, −0.5 and −5.9 ps before (hand decks of the clocked master at
400 MHz). The mismatch mean moved from −4.6 to −0.7 ps. `rise_fall` at tt stayed missed, because C2 to C4
read −15 to −17 ps themselves.

Step 2a (R42) split the unit sources to four an instance. It did not move the σ: in a fixture of four
cells over 6 to 8 seeds with the bias's mismatch removed, one cell's σ was 9.3 ps rising and 8.8 ps
falling with every device's mismatch on, 2.6 and 2.5 ps with the units' alone, and 5.9 and 10.8 ps with the
sensing devices' alone (hand runs). The lever is the sensing, not the units. Two of 30 samples failed their
operating point at the slave's stage A node `s6` ("timestep too small"), seed 5 again in step 2b. The
cause is not found; each such sample costs the row.

Step 2b (R44) set the switches at 0.07 µm a weight in place of 0.1 µm, the node capacitor at 2.8/1.7 µm
to hold the lock code, and the pair's MP1 at 11.3 µm to centre rise against fall, which moves about 22 ps
a micrometre of MP1. The switches at 0.05 µm a weight had given +20 ps at fast, as had the earlier trial's
halved switches with the capacitor at 2.8/1.5 µm. `rise_fall` came within its row at tt and slow, and
`range_400` at slow fell from 2.059 to 1.946 ns, but its match run was stopped after 10 samples with σ 11.6
ps, and on the same 10 samples step 1 read 6.7 ps and step 2a 10.8 ps, so σ on 10 samples is noisy.

Two sensing changes were tried on hand decks and not kept. Longer sensing NMOS (4/0.26 µm in stage B and
the pair) cut one cell's σ to 6.7 ps rising and 5.8 ps falling, but rise against fall reached +38 to +46 ps
at fast, since the kit's threshold shift with length moves stage B's trip about twice as far at ff and
−40 °C as at tt. The pair as an exact copy of stage B's input (R43) left about −60 ps of rise against fall
at every corner, because stage B trips while its node b is still high and heavily loaded. Attempt 3 is to
re-centre the sensing devices over the three corners and to find the failing operating point first.

### 2.2b Attempt 2 taken into the design

Attempt 2 (steps 1 to 2b above) is now the design's cell, with three more changes. E's MP1 is 11.3 µm like
the pair's, so E's first inverter is the pair's. The comments of the pair and the stages now say what the
devices are: the pair's MPS (4 µm) and MP1 (11.3 µm) are not copies of stage B's completion device (2.6 µm)
and MP1 (5.3 µm), since an exact copy leaves about −60 ps of rise against fall, and MP1 drops 89 mV in stage B
and 61 mV in stage A at the next trip (tt, N = 181, hand deck), where the old comment promised a few mV. The
leaf writer `xschem/leaves.py` is gone and every leaf is edited by hand.

The failing operating point of mismatch sample 5 came from nodes with no DC path (the detector's dynamic
nodes and the flops' inner nodes), held only by the decks' 1 TΩ `rshunt`: gmin and source stepping then
failed for some samples, and the node named in the error only marked where the solver stopped. The line,
duty and match decks now use `rshunt` = 1e11, at which every sample converges. `rshunt` also loads each
device's inner gate node, about 6 nA on `vbp`, which moves a cell by 0.2 ps (1e9 moved it 21 ps, so 1e9 is
not used).

On the schematic the cell reads `rise_fall` 10.4, 6.5 and 13.9 ps, `range_400` 1.425, 1.957 and 1.060 ns
and lock codes 178, 217 and 155 at tt, slow and fast (`line`, schematic, `signoff sim`), and
`quarter_mismatch` −5.6 ± 30.0 ps over 30 samples (`match`, tt, schematic), against −2.3 ± 32.4 ps before:
the row is still missed. One cell's σ is 6.5 to 8.8 ps and the slave's 11.0 ps. The sensing is the lever
left (R44: less stored and Miller charge on the starved node); it was not tried in this attempt.

### 2.2c Rise against fall on the drawn cell, attempt 3

On the drawn cell rise trailed fall by 39 to 43 ps at slow (N = 208), while tt read −8 to −11 ps (N = 103)
and fast +8 to +17 ps (N = 78). A probe deck of the line bench's clocked master (C1 to C4 at each corner's
lock code, times of in, a, b, p and out at vdd/2, hand runs on the merged extraction, 2026-12-24) puts the
slow excess in the rising edge's first step: stage A's MN1 (1.65 µm) pulls a down in 157 ps at slow
against 113 ps at tt and 89 ps at fast. At slow the lock code is twice the typical one, and the starved
ramps there rise at 2.4 to 2.7 V/ns against 0.6 to 0.9 V/ns at tt and fast, so the sharp edges take a
larger share of a cell and the two sensing thresholds matter less.

About 30 single-device what-ifs and 25 combinations on the same probe (widths, lengths, dummies and added loads on a, b, p and
the y nodes) moved the three corners along one line: a change that lowers slow against tt raises fast
against tt, and the typical corner, lowest of the three, stays outside the others. Fitted linearly, no
combination that holds the four-cell delay at the lock codes within 3 % reaches ±15 ps (about ±17 to 19 ps
at best). Removing the a-node dummies with a 1.5 times wider pair MN1 and B completion device gave a spread
of 29 ps (probe), within ±15 ps once centred, but the line then ran 7 to 13 % faster at the lock codes,
which moves the range and step rows, so it was not taken.

Attempt 3 sized stage A's MN1 at 1.9 µm and its completion device at 3.9 µm (two fingers), whose gate on b
slows stage B's ramp, more at tt and fast than at slow. The table gives the figures (`line` at each corner
and `loop` at slow, extracted, `signoff sim`, 2026-12-24) against the design's (CI run of 2026-12-24).

| row | design, tt / slow / fast | attempt 3, tt / slow / fast |
|---|---|---|
| `rise_fall` | 10.7 / 43.5 / 17.1 ps | 17.0 / 15.3 / 21.7 ps |
| rise − fall, C1 to C4 | −9 to −11 / +39 to +43 / +8 to +17 ps | −13.7 to −17.0 / +12.1 to +15.3 / +12.0 to +21.7 ps |
| 400 MHz lock code | 103 / 208 / 78 | 102 / 185 / 78 |
| `range_400` | 1.59 / 2.24 / 1.15 ns | 1.53 / 2.15 / 1.10 ns |
| `range_200` | 5.96 / 6.94 / 4.88 ns | 6.10 / 7.05 / 5.01 ns |
| `fine_step_400` | 5.36 / 1.14 / 13.9 ps | 6.16 / 1.45 / 13.6 ps |
| `fine_step_200` | 39.9 / 28.8 / 43.2 ps | 35.1 / 30.3 / 43.9 ps |
| `quarter_error`, `quarter_error_fall` at slow | −10.6, −53.9 ps | −10.0, −27.6 ps |
| `power` at slow | 1.52 mW | 1.52 mW |

`rise_fall` and `quarter_error_fall` are still missed. The fast corner's spread over C1 to C4 (about 10
ps, C1 lowest) is part of the fast figure. DRC and LVS of the drawn master and slave pass. Attempt 3 is kept on a branch and not
taken: it halves the slow corner's miss but moves tt out of its limit and fast further out, and it moves the
slow lock code from 208 to 185, which the tables, the loop and match would have to follow before the next CI run.

**2.2c.1 The carry run lost the slave's first two strobes.** On attempt 3 the loop bench at slow stopped
in its carry run: the slave passed no edge before the first `ck4` edge (6.7 ns), so the first input edges
paired with outputs 3 to 6 ns later. The slave's code register holds its power-up state until that edge,
and in this extraction that state left the branches off (b reached 0.34 V in half a period). The carry run
now pairs only strobes launched after the first `ck4` edge (`benches/loop.py`, taken into the design): `carry_glitch_ps` 0.81 ps
and `carry_in_flight_ps` 24.9 ps at slow (`make carry`, extracted, 2026-12-24). The other `loop` figures
above come from the run that stopped, whose transistor runs had ended before the carry run.

### 2.3 Line, duty and match benches

**2.3.1 The operating point failed at -40 °C.** A deck with the master and the detector (typical process
at -40 °C, `line` bench, schematic) failed gmin and source stepping, and the transient could not start.
The kit's flip-flops in the code register and the detector gave no solution from the default start. Every
bench deck now sets `rshunt=1e12`, which lets the operating point converge and moves no delay.

**2.3.2 A stepped sweep with a short lead read false steps.** With 0.3 ns from the code step to the input
edge, a step that changed many switches read up to 2.3 ps slow against a 40 ns lead (typical corner,
scratch runs of the `line` sweep on the schematic). The steps of the switch gates disturb the starved
nodes for a few nanoseconds. A lead chosen per code (1 ns, or 3 ns where more than the two lowest bits
change) still left a sawtooth of 0.7 ps. The sweep now gives every code the same 2 ns lead, which agreed
with 40 ns within 0.1 ps.

**2.3.3 Codes stepped in one clocked transient carried each other's history.** At 400 MHz the master at
N = 196 read 2502 ps after N = 368 and 2510 ps after N = 195 (typical corner, schematic, scratch runs of
the `line` bench). Under the line's switching `vbp` leaves its operating point, which is the bias's true
DC point, with a time constant of about 150 ns, so the four-cell delay rises about 0.35 ps a cycle for
many cycles. Each code is now a deck of its own started from its operating point, so every code is
measured after the same clocked time and one-unit steps compare like with like. The rise remains as an
offset common to all codes, about 20 ps of the four-cell delay when settled (estimate), under one unit
at the 400 MHz lock code.

**2.3.4 The first sweep measured a quarter of each band in the band below.** It set each code by its
unit count through the logic's split, which places fine codes 0 to 15 of band c at fine 48 to 63 of band
c - 1. The band overlap then read exactly 15 steps at both corners run, and the reversals it found at fine
15 to 16 were crossings between bands (typical and slow corners, schematic). The sweep now sets coarse
and fine directly, so every one of the 64 fine codes of each band is measured.

**2.3.5 The detector and line decks were not the sign-off netlist (R34).** `pd_check.sp` and `pd_chain.sp`
copied a cell input with stage B's 4 µm input device, where a cell input and L are 1.65 µm, and 5 fF of tap
wire against 8 fF, and the line bench's master decks left out the top's `cw_*` wires. The detector decks now
take E, C1, L, the bias and their wires cut from the master by `benches/deck.py`, and the line decks take
the top's instances and wires. With them the detector offset reads −0.22 ps and the late window 1168 ps,
and `pd_chain` has no error (`pd`, `pd_chain`, tt, schematic, `signoff sim`, 2026-12-23). The line's tt
lock code stays 181 with the top's wires (`line`, tt, same day), so the wires are not what sets it one
below the model's 182.

**2.3.6 The strobe decks ran cycles that no figure needed.** They ran 10 cycles after the code load and
measured the last 6. At 6 cycles with the last 3 measured, the figures moved as the table gives (`duty`,
schematic, `signoff sim`, 2026-12-23; the 10-cycle run on a scratch copy of the same commit). The duty
bench also takes its lock code from its own strobe decks now, in place of four or more master decks.

| corner | duty, 10 / 6 cycles (%) | S rise (ps) | strobe after data (ps) | lock code | wall time (s) |
|---|---|---|---|---|---|
| tt | 50.096 / 50.096 | 618.73 / 618.58 | 17.27 / 17.11 | 182 / 182 | 150 / 125 |
| slow | 48.992 / 48.992 | 623.04 / 622.98 | 41.46 / 41.54 | 232 / 232 | 157 / 98 |
| fast | 49.497 / 49.497 | 621.60 / 621.34 | 24.89 / 24.65 | 156 / 156 | 143 / 111 |

**2.3.7 The match bench measured its samples about 32 units short of one period.** Its first code stayed
179, the schematic line's 400 MHz lock code, and a sample moved to N·D/T, a move that holds for D ∝ 1/N.
The drawn line is flatter (2.9.9): at 179 the four cells took 1.85 ns, the move landed on 133 to 137, and
every sample of the CI run of 2026-12-23 was judged at about 2.10 ns against 2.50 (`match`, tt, extracted,
30 samples, codes in each sample's log). The first code is now the drawn line's lock code (103, `line`, tt,
extracted), and a sample moves by its offset over the typical table's step there (`tests/test_match.py`).

**2.3.8 The match bench gave a merged branch one width draw (R50).** The merged extraction (2.9.5) makes
each weight's units one device of m = 48 to 192. The kit's mismatch card divides its threshold and mobility
sigmas by √m but draws width and length once an instance (4 nm and 2 nm whatever m), so a branch of
0.15 µm units moved as one unit. `layout/merge.py` now writes every set of two or more parallel
transistors as an instance of a subcircuit of its own (`master_units_sg13_lv_pmos`, units = N). The kit's
width and length sigma parameters are set inside it to their values over √units, read from the kit's
cards, and the kit's card sees them in place of the global ones. The merge stops on a card that draws
anything else once an instance. Singles stay kit devices. One operating point of 200 copies of each group
(`benches/unit_draws.py`: W/L 0.15/1.5 µm, gate and drain at 0.6 V, tt, seed 11) gives the spreads below;
√48 is 6.93.

| group | current | σ / mean | single unit's σ over it |
|---|---|---|---|
| one unit | 0.346 µA | 4.26 % | 1.00 |
| 48 units, each its own instance | 16.55 µA | 0.669 % | 6.36 |
| one instance of m = 48 (merge before) | 16.51 µA | 3.07 % | 1.39 |
| units subcircuit, units = 48 | 16.54 µA | 0.655 % | 6.50 |

`quarter_mismatch` moved from −10.2 ± 29.3 to −10.1 ± 26.6 ps (`match`, tt, extracted, 30 samples,
`signoff sim`). The two runs share every other draw (same seeds, correlation 0.93 sample by sample), and
their difference, the shared size draw's part, is 10.6 ps at 3σ. The rest comes from draws that were
already per device, and the row is still missed. A deck costs about the same: one sample's deck took 42.8
against 41.9 s of CPU time with the same 5862 transient iterations, the two run side by side. Whole bench runs read 2046 s of
ngspice (54 decks) before and 2689 s (52 decks) after, but the second shared the machine with other runs.
The flat extraction, with a device for each unit, ran eight times slower (2.9.5).

**2.3.9 The cell outputs carried unequal wire (R50, `quarter_mismatch` attempt 4).** Each of n1 to n3 ran
into the next cell's foot, its input bus of 41.4 µm on metal 2 over the tail band, and into the detector
share's bus, while tap4 and sout ended on short buses over small bands. Magic's flat extraction gave n1 to
n3 23.8 to 24.0 fF of wire, tap4 15.3 fF and sout 14.1 fF (`layout/wirecap.py`), and C4 was the fastest cell
and S the fastest path on average. Above C4 and S the output now runs into a copy of the next cell's foot
(`foot` in `layout/tuned.tcl`), its input bus at the tail's heights and length with the vss and vdd buses
beside it. L's input pair sits where the next cell's does, with n5 on the level of that cell's a node. sout
carries the detector share as n1 to n3 do, and obuf's first stage outside the block. The copy has none of
the tail's crossings under its bus, so its bus runs on by 8.6 µm on tap4 and 16.3 µm on sout (about 0.155 fF
a µm) to make up their charge. tap4 takes no share, because its detector lies outside the block behind the
top's 3 fF route (`cw_tap4`), about the share's 3.5 fF of drawn wire, as tap0 and sin already stood. The
tuned cell and its devices are unchanged, and the master and slave pass DRC and LVS (`signoff run` of each
block, `--only drc,lvs`).

The table gives each output's wire in the flat extraction of `make layout` (fF) and the means of the 30
samples at the code nearest one period (`match`, tt, extracted, `signoff sim`, both runs 2026-12-24).

| figure | before | after |
|---|---|---|
| wire on n1, n2, n3 | 23.82, 23.82, 23.95 | 23.82, 23.82, 23.95 |
| wire on tap4, with the top's route | 15.28, 18.28 | 20.88, 23.88 |
| wire on sout | 14.13 | 23.75 |
| wire on n5 | 6.75 | 12.17 |
| C1, C2, C3, C4 | 623.5, 628.8, 627.3, 617.8 ps | 622.2, 625.4, 624.2, 625.1 ps |
| S | 614.3 ps | 627.1 ps |
| samples with C4 the fastest cell | 18 of 30 | 7 of 30 |
| `quarter_mismatch`, mean ± 3σ | −10.1 ± 26.6 ps | 2.9 ± 29.5 ps |

The mean moved by 12.9 ps. The row is still missed on its spread alone (3σ of 29.5 ps). Unlike the runs of
2.3.8 these two do not share their draws sample by sample. Only 116 of the slave's 326 merged devices keep
their place in its netlist (318 of 500 in the master), so most of its draws fall on other devices, and its
delay correlates 0.24 between the runs (the cells 0.55 to 0.90). The 3σ moved within the error of a
30-sample estimate (about 13 % a sigma). Without mismatch the quarter shift at the lock code moved from −9.6
to +3.1 ps rising and from −9.8 to +2.4 ps falling (`duty`, tt, extracted). At tt the other rows moved
little (`lane_supply` and `fine_step_200` still missed): `duty_cycle` 49.72 to 49.63 %, `lane_supply` 12.13
to 12.17 ps, `range_400` 1.587 to 1.594 ns, `search_start` 1.604 to 1.611 ns, `range_200` 5.957 to 5.970 ns,
`fine_step_400` 5.36 ps, `band_overlap` 14.5 steps, no fine reversals, `fine_step_200` 39.9 to 33.6 ps and
`rise_fall` 10.7 to 9.2 ps, with the 400 MHz lock code 103 to 104 (`duty` and `line`, tt, extracted,
`signoff sim` before and after, 2026-12-24). The strobe now reaches the capture flops 60.5 ps after its data
less T/4, against 45.7 ps (`dqs_dq_ps`, `duty`, no row).

### 2.4 Logic

**2.4.1 Ordinary tracking in lock read as loss of lock (R15).** The first rule set lol after 8 same-sign
majorities, one a `ck4` cycle, which is fewer than the steps that a 60 mV supply step needs at the slow
corner's 400 MHz lock code. Attempt 1 counted one majority a fresh word and set lol after a run of 64. The
same step took 24 steps on the slow table of an earlier cell (N = 218, scratch run). The slow table of the
current cell turns a step of 14 % into 79 steps (N = 233 to 312), and the logic bench's case
`drift_in_lock_keeps_lol_clear` failed at 64. Attempt 2 sets the run at 128 fresh words, and the case passes
(logic bench, model tables from the schematic). The case `loss_of_lock_on_large_step` moves the lock point
by 150 units.

**2.4.2 A status read right after a restart write still showed lol 0.** A restart sets lol and clears lock,
but both followed the restart register one edge after the acknowledge. The model's relock on a stand-in tt
table printed `lol_flag` 0 in both directions. Control writes now act on the edge that takes them
(`rtl/regs.sv`), which also covers R23.

**2.4.3 At 100 MHz the fast corner locks instead of failing (R6, open).** The fast line is 11.1 ns at N =
48 (model bench, fast, schematic table), longer than one 100 MHz period, so the search finds a turn and the
loop locks where the specification's case must end in `fail`. Attempt 1: a tenth branch of 12 units behind
a switch held on, in every stage. A fit of the fast table's five lowest codes (D = −1.39 ns + 599 ns / N)
put D(48) near 8.6 ns. Measured (schematic, `signoff sim`, fast): the model bench's line at N = 48 was 8.51
ns clocked near its own rate, the quiet line 8.55 ns, and 7.46 ns at 125 °C (against at least 5.0 ns); the
lock codes moved by 12 to 14 units (400 MHz: 168, 217 and 143 at tt, slow and fast), every line, model and
duty row stayed met at the three corners, and `fail_100MHz_fast` passed. In the whole CI run on that cell
(a clean clone, 2026-12-22) the loop bench stopped at fast: its search deck that starts at N = 83 gave no
output edge at its first code, which the bench treats as a failed measurement rather than the end of the
ladder, so `lock_all` and the other loop rows had no value at fast. With no time left for another whole
run, the units were taken back and the case stays a listed miss; the search's first-code case is the repair
to make before they return.

**2.4.4 One period within a unit of a clamp gave no verdict (R36).** The clamp count grew only while the
code sat at a clamp with the majority pushing into it, and any other majority cleared it. Lock is not set
while the code touches a clamp. With one period at N = 398.5 the code dithers between 398 and 399 and reads
early at the clamp, so neither grew. On the slow table at 447.12 MHz (one period at N = 398.5) and the fast
table at 207.00 MHz (N = 48.5), lock, fail and lol stayed 0 for 5,000 `ck4` cycles from a preset (`logic`
cases `verdict_at_clamp_399` and `verdict_at_clamp_48` run on the logic before the repair, extracted tables
of 2026-12-24). A push is now a majority toward a clamp taken with the code at it or one unit from it. The
count holds while the code stays within two units of the clamp, and the 16th push sets fail. Both cases now
fail after 116 and 115 cycles, and one period at N = 397.5 and 49.5 still locks (`lock_beside_clamps`). The
earlier case `no_lock_at_clamp` required no fail at N = 48.5. It gives way to `verdict_at_clamp_48`.

**2.4.5 A clock switched during the search turns at half a period (open).** With the window measured at
200 MHz in the model (section 2.5.8), the case `switch_during_search_400_200` fails. The rungs read at 400
MHz before the switch give an early word, and the first rung read at 200 MHz (N = 224, 1.76 ns) lies under
the window of about half a period and reads late. The search takes that pair for the turn, tracking slews
up to the 399 clamp and fail is set (`logic`, tt table, extracted, 2026-12-24). With the 400 MHz window held
the rung read early and the case passed. The repair is not made. A likely one checks each turn by reading
the rung above again and searches on with `seen` cleared when that reads late. The case stays a listed miss.

### 2.5 Model and model bench

**2.5.1 The model's detector decisions came one input cycle late.** An edge launched at input edge 4n runs
under the code that the line register takes at `ck4` edge n, because the code switches change while that
edge is still in C1. The model used the code of the edge before. The error was found from the decisions,
words and codes of the tt transistor loop run. The fix is in `model/loopsim.py`, and `settle_error_pct` fell
from 26 % to 6.7 % at tt and slow (model settling against the transistor codes of the loop runs).

**2.5.2 The line measurement at N = 48 varied by 2.3 % from edge to edge.** The line was clocked at its own
16 ns rate (tt, model bench, schematic). The steady-state limit of the measurement is now 5 %, and the table
takes the mean of two edges.

**2.5.3 The detector's late window is wider than half a period.** With the line clocked faster than 400 MHz,
the high time of `tap4` shrank from 0.9 ns to nothing (tt, model bench, schematic), and the reading stayed
late until the pulse was lost. The bench now stops at the first `tap4` pulse shorter than 10 % of the period
and gives the window as a lower bound.

**2.5.4 The fault copy at slow stopped the bench instead of failing a row.** Band 1 at 16 units drops edges
near its rate. Such codes are now left out of the table and counted (`line_codes_lost`), because a crash
is not a catch.

**2.5.5 Codes lost in the first pass counted as lost after the second pass measured them (R35).** With the
project rows `line_codes_lost` and `standin_points` at 0, a code that lost its edges at a rate guessed
before the first pass and was measured at its own rate in the second still counted. Such a code now counts
only if no pass measures it, and each table point carries the period it was clocked at. Both rows read 0 at
tt, slow and fast (`model`, schematic, `signoff sim`, 2026-12-23); under the planted c6 fault at slow two
codes are lost and five points stand in.

**2.5.6 Table decks at 50 steps a period moved model rows.** An A/B of the model bench at 50 against 100
steps a period was run on 2026-12-23, to halve the table decks' time. Rows moved with the coarser step, so
the table decks stay at 100 steps a period. The A/B's figures were not kept in the repository.

**2.5.7 One a + b/N a band missed the drawn line by up to 288 ps (R55).** On the extracted tables the fit
of band 1 (N = 48 to 111) missed its measured codes by 265, 288 and 267 ps at tt, slow and fast, because
the shared y charge bends the drawn curve (R48), and the model's 400 MHz lock code at tt was 100 to 101
against 103 to 104 on transistors. The table now runs through every measured code (D·N linear in N between
neighbours) and keeps each band's fit only beyond its outer measured codes. The row `table_residual` holds
each inner measured code out and judges the table's miss there against one fine step of the line. In the
refit of the tables (`make tables`, extracted, 2026-12-24) it reads 0.99, 0.70 and 1.04 steps at tt, slow
and fast, the worst in band 2, which holds only 5 to 8 measured codes, and the model locks 400 MHz at 103,
207 and 78. `make tables` stopped at the first corner with a missed row and left its table uncopied; it now
copies every corner's table and fails at the end.

**2.5.8 The model held one late window at every rate (R38).** The table carried the window measured near
400 MHz (1.2 to 1.5 ns), where the detector reads late until `tap4` falls before the next `tap0` edge, which
is about half of any period. The model bench now also chirps a line shorter than half a period (the code
nearest 0.48 of 5 ns) across the turn to early, and the table carries both windows with the period of each
turn. The model takes the window linear in the period through them. At tt and fast the 400 MHz chirp loses
the line's edges before the reading turns, so that window is a lower bound and the model's window between
the two leans on it. The table gives the windows (`model`, extracted, `make tables` of 2026-12-24).

| corner | window, period near 400 MHz | window, period near 200 MHz | window at 5 ns in the model |
|---|---|---|---|
| tt | ≥ 1522 ps at 2.364 ns (lower bound) | 2416 ps at 5.086 ns | 2388 ps |
| slow | 1297 ps at 2.525 ns | 2408 ps at 4.620 ns | 2610 ps |
| fast | ≥ 1234 ps at 2.718 ns (lower bound) | 2352 ps at 4.916 ns | 2395 ps |

The lock, relock and one-period rows did not move at any corner. A switch from 400 to 200 MHz without the
restart leaves a line of about 2.5 ns at the 5 ns period. On the slow table that reads late, so the code
runs up, lol follows after 512 cycles and fail at the 399 clamp after 786. On the tt table it reads early
and the code walks down to one period at N = 56 in 188 cycles with lock held and lol clear. With the 400
MHz window held, both read early (`logic` case `switch_400_200_without_request`). The new chirp costs 66,
70 and 74 s of ngspice at tt, slow and fast.

A `make tables` run labelled the tables `schematic`. The merged extraction puts its parallel devices behind
`master_units_*` subcircuits, and `netlist_kind` took those for a schematic's cells. It now counts them as
devices. The table points were unchanged.

### 2.6 Loop bench

**2.6.1 `make behav` failed after the loop bench was rewritten.** The behavioural detector had no `late` or
`r` nodes, the behavioural buffers had no delay, and the behavioural code register started at zero. The
top's PSP capture-flop loads needed the kit's `.spiceinit`. XSPICE `d_dff` adds rise and fall delays of 1 ns
by default, and behavioural `ck4` came 2.08 ns after `clk_r`. The behavioural detector now has the
transistor chain's latch, retiming flop and shift, the code register is loaded at start, the kit's
`.spiceinit` is read, and every flop sets its delays. The loop bench's fitted register and divider had the
same 1 ns defaults and now set them too.

**2.6.2 The first fitted line never locked.** Its one timer node ramped rail to rail at the cell's rate.
Near a quarter period the ramp did not reach the rail before the next edge, and pulses were lost. The fitted
line now has a ramp for each sense and an output latch.

**2.6.3 The fitted line's latch lost up to 20 ps an edge at T/100 steps (open).** The line read 2504 ps
against a fit of 2491 ps (loop bench, tt). Taking the output straight from the ramps removed the error in a
scratch deck but broke the operating point, with the logic held in reset. That change was reverted, and the
error is open.

**2.6.4 The first transistor run settled above the line's one-period code (scratch run, tt).** The detector
turns at one period plus its offset. The offset is now measured on the master's taps with a chirp, and the
lock code is the code whose fitted delay is nearest T plus that offset.

**2.6.5 At 400 MHz the line loses pulses beyond about 1.6 T** (loop bench search, tt, schematic, N = 128). A
search run now ends at its first code without a steady output.

**2.6.6 `benches/model.py` hid the `model/` package in the loop script.** Python puts the script's folder
first on the import path. The loop script now takes `benches/` off the path.

**2.6.7 A whole transistor deck took 1451 s for 408 ns at T/200 (R21).** The deck holds about 1,650 devices
(loop bench, tt, schematic). Steps of T/100 and a strobe that toggles only for the last 24 cycles brought it
to 1043 s for 428 ns.

**2.6.8 A transistor run planned as the model's settling plus 10 cycles stopped while the code was still
walking** (behavioural loop, fresh clone). The run now lasts the settling plus 16 cycles.

**2.6.9 The closed loop on transistors turns about 1.5 codes from the stepped line's one period (open).**
The difference is 15 to 19 ps (loop bench, tt, schematic). In the whole top all 182 decisions read late,
while the table calls that code early at D − T = −9.3 ps. The cause is not found. Loading of the slave and
of `vbp`, or the top's separate supplies, may account for it.

**2.6.10 The loop bench stopped at the fast corner in the first whole CI run.** The refine run's record
ended inside a rising edge of `tap4`, and the 20 to 80 % edge timing found a 20 % crossing with no 80 %
crossing after it (loop bench, fast, schematic, CI run in a clean clone). An edge still under way when a
record ends is no longer timed.

**2.6.11 The transistor run's code climbs three units after the preset's approach (closed in 2.6.14).** After the
L change the tt run reached 180 eleven cycles from the preset and then rose one unit every four cycles to
184 (30 cycles), while the model on the same preset and the same line table settled at 182 to 183 (`loop`,
tt, schematic, `signoff sim`, 2026-12-22). The final code then lies nearer 184, so the transistor run's
settling reads 17 cycles against the model's 14, and `settle_error_pct` is 21.4 % against 20. The climb
matches the bias drift of 2.3.3 (`vbp` leaving its operating point under the line's switching, with a
time constant of about 150 ns), which the model's fixed table does not hold.

**2.6.12 The loop bench's own table rose with N in one band at slow.** With the always-on units of 2.4.3
the slow lock code fell from 233 to 220, so band 5 held one measured code (280), and the second point came from
D·N held from the nearest measured code (245), 15 units away. With the slow line's large fixed part that
point lay below the measured one, the model refused the table, and the run lengths fell back to their
largest (`loop`, slow, schematic, CI run of 2026-12-22, stopped). A fitted point now moves the nearest
measured code along D = a + b/N fitted to every measured code; on that run's own measurements the plan
came out at 50 and 30 cycles, as at tt (hand run of the plan). On the three loop runs of the CI run before
those units the plan comes out as it did there, 50 and 30 cycles at each corner (hand run of the plan).

**2.6.13 The loop figures were taken before `lock` could rise (R31).** The transistor run ended at the
model's settling plus 16 cycles, the first cycle at which the logic can raise `lock`, so the quarter
errors, the dither and the power averaged a moving code. The run now stops itself 18 input cycles after
`lock` rises, its figures come from the last 16 cycles with `lock` high and `fail` low, and a run that does
not lock fails the bench. It locked at `ck4` cycle 39 after the preset at tt, slow and fast (`loop`,
schematic, `signoff sim`, 2026-12-23).

**2.6.14 The climb of 2.6.11 was the tracking cadence, not the bias.** Printed in the transistor run,
`vbp` moved 0.69, 0.85 and 0.65 mV over the run (tt, slow, fast). Both runs started three units above
the table's lock code, and the whole top turns about 1.5 codes above the table, so the transistor run
under-shot and climbed back one unit a fresh word, as the model did on the same table. Both runs and the
model now start from the 12-unit preset, each trajectory is timed against its own final code, and the two
final codes' offset is a project row. `settle_error_pct` reads 13.0 % at the three corners, with the
final codes one unit apart (`loop`, schematic, `signoff sim`, 2026-12-23).

**2.6.15 The settling run without the strobe path stayed in reset at tt.** Without the slave and the
buffer the deck's operating point fell back to source stepping and left the logic's reset asserted. The
fitted timers now get a node set at rest, and the run locks at the three corners.

**2.6.16 The loop bench's own table rose with N in band 5 at fast on the drawn line.** A band with one
measured code gets stand-in points, the nearest measured code moved along the slope of one fit of every
code. The drawn line is flatter at high N than that fit (2.9.9), so the stand-in at 260 came out 1.2 ps
faster than the measured 280 (search points of the loop bench, fast, extracted, run of 2026-12-23), the
model refused the table, and every loop row had no value at fast. The stand-ins now move along the slope
through the measured codes either side of them (`tests/test_loop_table.py`, with the fast points typed in).
With the model running, the fast transistor run stops at lock (683 ns at the latest against 983) and every
loop row has a value at fast: locked, right sign and count, quarter error −11.8 ps, model agreement 17.4 %,
offset 0 units, carry glitch 1.9 ps met (`loop`, fast, extracted, `signoff sim` of 2026-12-23, 1909 s).
The falling quarter error, a stretch row that gates nothing, is −18.1 ps there against ±15 (open).

**2.6.17 The quarter error at fast moved out with the lane logic (mended by the output net class).** After the lane logic of
R52 the loop's transistor run reads -21.5 ps at fast (-11.8 ps in the CI run of 2026-12-23), with the master
on 78 and 79 in turn; tt reads -14.2 ps (-11.5) and slow -10.6 ps (unchanged). The run now records the slave's
code: 368 from power-on, then 86, 78, 77 and, over the window, 79 (`loop`, fast, extracted, signoff sim of
2026-12-24). Updates take about eight `ck4` cycles from request to the fall of the request, and the master
dithers with a half period of four, so a load takes whichever side of the dither the grant meets. The logic
works as designed. What moved the figure is the step of one unit at this code. On the slave alone (a quick
deck outside the benches: slave, receiver and obuf with the master's bias current, extracted, fast, strobe
running), S rises in 637.6, 628.8, 617.4, 611.0, 601.2, 590.2, 580.5 and 573.5 ps at N = 75 to 82: 6 to 11 ps
a unit. The window holds S on 79 (601.2 ps) where the CI run of 2026-12-23 held it on 78 (611.0 ps, as `duty`
measures at the lock code). At the master's mean code (78.5) S would read about 606 ps, -19 ps, so most of the
error is S against the mean master cell (design failures 2.3.8, the output net class of R50), and the choice
of side adds about +-5 ps at fast. The strobe's start also moves the lane's bias by -1.2 mV (724.1 to 723.0
mV, recovering by about 0.1 mV every 40 ns), which is worth about 1.5 ps of S (same deck, code 78, 610.6 to
612.0 ps over 530 ns). With the cell outputs drawn as one net class (2.3.9) the quarter error reads 0.8,
4.3 and -8.0 ps at tt, slow and fast, and the falling edge's 6.4, -37.7 and -14.5 ps (`loop`, extracted,
`signoff sim` of 2026-12-24), so the row is met at every corner; the falling edge at slow stays listed.

### 2.7 Continuous integration

**2.7.1 The line bench ran out of its 15 minutes in the first whole CI run.** It had finished 12 of its 14
sweep decks at tt when it was stopped (CI run in a clean clone, every core busy with the other benches, load
average about 17 on 8 cores). Each bench's time limit is now sized for CI's load: line 40, loop 45, model
30, duty 20, match 10 a sample, pd and pd_chain 10 minutes.

**2.7.2 `signoff run` did not run the pd and pd_chain deck benches.** Each of their rows gave "rx has no
schematic" in the first whole CI run, while `signoff sim` had run the same decks at tt, slow and fast (pd
and pd_chain benches, schematic). The two decks now run through a short command bench (`benches/deck.py`) that
includes the corner's header and netlist, as the other benches do (pd and pd_chain, tt, `signoff sim`).

**2.7.3 The model fault's bench ran out of its 20 minutes** in the first whole CI run (model bench on the
patched copy, tt and slow), so the fault could not show its row failing. The model bench's limit is now 30
minutes.

**2.7.4 One match sample's operating point failed (open).** Sample 24 at tt stopped with "timestep too small"
at the start of its transient, at node `clk_in` (match bench, schematic, first whole CI run), and gave no
value; five more samples ran out of their 5 minutes. The quarter-shift figure then stood on 24 of 30
samples. The time limit is now 10 minutes a sample; the failed operating point is not yet understood, and
the sample stays in the run.

**2.7.5 The faults ran on a quarter of the machine, after every other check.** `signoff run` judges the
faults last, each in its own run with the cores shared out among them (two of eight here). The model
fault reran the model bench at three corners, two at a time, each bench with two ngspice runs, so about
25 minutes (estimate from the bench's 1313 ngspice seconds at tt) came after the rest of CI had ended. The
same commit's CI took 5031 s and then 6099 s. The model bench now runs four decks at a time; at that
setting the tables at tt, slow and fast took 476 to 502 s each, run side by side with the `loop` and `line`
benches (`signoff sim`, 2026-12-22).

**2.7.6 The line, duty and match decks used ngspice's older sparse solver.** The loop and model decks
already used KLU. Seven decks of the tt `line` and `duty` runs, rerun by hand both ways with nothing else
on the machine, ran 6 to 37 % faster with KLU in six cases and 6 % slower in one (the cold lock-code deck),
with every edge within 0.14 ps (sweep decks within 0.001 ps). The shared deck head now sets KLU. The loop
bench's limit is raised from 45 to 60 minutes, since four model decks a corner now share the machine with it.

**2.7.7 A match sample ran out of its 10 minutes again.** In the CI run of 2026-12-22 (a clean clone) sample 3
ran in the spec check's first ten minutes, beside the `line` and `model` benches at three corners; its
first deck took 356 s against 92 s for the like strobe deck of the `duty` bench run alone by hand, and its second deck, four codes away, had not
finished when the limit stopped it, so `quarter_mismatch` stood on 29 of 30 samples. A sample runs one or
two decks, so its limit is now 20 minutes.

**2.7.8 A clean clone took 148 minutes (R39).** The landed CI took 84 and 102 minutes on 8 cores, and a
clean clone here, with short review runs beside it in its first hour, about 148 minutes, when it was
stopped on time alone: the `model` bench at tt ran past its 30 minutes and a `pd` run past 10, while
about 20 ngspice runs shared the 8 cores. Every bench now takes one of the machine's slots, one a core,
before each ngspice run (`model/slots.py`), the loop's runs first; the short checks run beside
`signoff run`; the settling run leaves out the strobe path; the strobe decks are cut (2.3.6); the line
bench's cold and hot decks run only at the corner whose row reads them, and its 200 MHz span ratio moved
to `make dn-ratio` (1.108 at tt, schematic, 2026-12-23); the detector chirps run beside the second table
pass; and the code register is lighter (2.8.1). Bench time limits are set for a full machine. The next
clean clones, with the drawn master and slave beside the `strobe` configuration, passed in 3122 s and
2806 s (52 and 47 minutes; CI runs of 2026-12-23).

**2.7.9 `make unit` failed once the deck tests ran before the model tests.** The deck test puts
`benches/` on the path to import the deck script, and a module `benches/model.py` there beats a folder
`model/` without an `__init__.py` wherever it stands on the path, so `from model import codes` took the
model bench (unit tests, 2026-12-23; the cocotb error of a missing package had hidden it in the first run).
`model/` is now a regular package, which the path's order decides, and the loop model's cocotb runner,
which hands its path to the simulator's Python, puts the project root first.

**2.7.10 The settling run simulated the whole drawn master to bias nothing.** On the schematic the fitted
line kept the transistor bias block; the flat extraction has no bias subcircuit, so the deck took the whole
extracted master, held quiet, in its place. No block of the settling run reads `ibias`. The run took 1231,
783 and 2184 s at tt, slow and fast, as long as the whole-top transistor run, and at fast it set the end of
the spec check (clean-clone CI of 2026-12-23, 3919 s in all). Without it the fast settling run took 567 s
(`loop`, fast, extracted); `ibias` ends on a 1 GΩ resistor.

**2.7.11 The clean clone took 3919 s, then 3379 s in `make test` (R39).** In the first run of 2026-12-23 the
settling run of 2.7.10 set the spec check's end (3179 s), and the faults came after it (714 s). With that
mended, the spec check took 2648 s, CPU-bound in the slots, and the faults 730 s: `signoff run` shares a
configuration's cores out among its faults, so each fault ran two of its three corners at a time and the
planted c6 fault's three `model` benches took 12 minutes. `strobe` is now given 12 cores, so each fault
runs its corners at once (the slots still hold ngspice to one run a core); the drawn blocks' decks run
three at a time with the line benches' priority, and the short checks yield the cores (nice). A trial that
signed the slave off on its merged extraction voided the run: `make layout` makes that file from
`signoff extract` of the slave's own configuration, which then no longer extracts, so the file was never
written and every strobe bench on the slave gave no value (clean clone of 2026-12-23, stopped); it was
taken back. The next clean clone took 3273 s in all: spec check 2648 s, faults 591 s (CI run of
2026-12-23), 27 s inside the bound.

**2.7.12 The landed CI of 2026-12-24 failed, and took 3935 s.** A clean clone of the same commit failed here
too (3128 s, 8 cores) on three items. (1) `line` at slow: after the outputs became one net class the slow
400 MHz lock code moved from 208 to 211, the table's guess lay eight codes fast, and the lock search, which
added two codes a round, ran out of its four rounds ("the codes around the lock code were not all
measured"). Each round now also runs the codes around the a + b/N guess of the codes already measured
(`tests/test_lock_search.py`, far guesses from both sides); the slow bench then found 211 in its second
round (`line`, slow, extracted, 2026-12-24). (2) `loop` at slow: the loop locked on 212 with no dither,
raised no update request, so no window came, and lane ready, which waited for a window loaded in lock,
never rose (2.11.4). (3) The planted `code_bits_crossed` fault voided `mline` at tt: with the crossed bits
ngspice's dynamic gmin and source stepping found no operating point ("timestep too small"), and a crash is
no catch, so the fault was not caught although slow read 2.563 ns. The deck now asks for spice3 gmin
stepping, which with source stepping settles it (1.846 ns at tt under the fault); the clean figures are
unchanged to the last digit (1.16746, 2.2691, 1.61091 ns at fast, slow, tt; `mline`, extracted,
2026-12-24), and `benches/deck.py` counts a failed spice3 stepping as no failure where a later method
settles (`tests/test_deck.py`). The loop's search now starts with one rung about the corner table's lock
code and climbs the ladder only where that rung brackets no period, which drops three of its four search
decks at tt and fast. The clean clone of these fixes passed in 3216 s (53.6 minutes, commit 5b59833): the
spec check took 2586 s and the faults 604 s, longer than before because the slow `line` and `loop` runs
now finish, and the whole run is CPU-bound in the slots (about 25,500 ngspice seconds on 8 slots). Three
cuts followed, each without a row's run: the master's own step on the slave (`carry_master_ps`, about
1,150 ngspice seconds at three corners) judges no row and now runs in `make carry` alone; the line
bench's lock searches start from the corner table's lock codes (the slow 400 MHz search took 15 decks
from the clocked fixture's guess of 203 against 211; 14, 15 and 11 lock decks at tt, slow and fast now,
against 16, 21 and 11, with every figure unchanged, `line`, extracted, `signoff sim` of 2026-12-24). The
planted c6 fault, about 3,760 ngspice seconds on the `model` bench without a verdict, was tried again on
`band_overlap` with those table guesses: the faulted line bench still stopped at every corner (tt "the
codes around the lock code were not all measured", slow "lock200_61: an input edge has no output edge",
fast the same at lock400_75; `signoff run --only faults`, stopped once the three had failed), so the fault
stays on `one_period` (2.9.13). The next clean clone, with the other cuts (commit 4d2cd65), passed in
3339 s, 39 s over the bound: spec check 2596 s, faults 712 s. The whole-top run at fast took 1935 s and
the c6 fault's benches 108 s more than before, which is more than the cuts saved, and the spec check
still ends with the deck benches, which start only once every `match` sample has started (open, listed
under `ci-time`).

### 2.8 Code register

**2.8.1 The first static flop missed the bit skew at ff and 125 °C.** The kit's flops held 288 of the
master's 809 devices and 33.7 fF of `ck4` load, and each deck evaluates them at every step. The first leaf
in their place (18 devices a bit, one clock buffer a line) delivered the nine bits within 17.8, 23.6, 29.6,
32.6 and 19.5 ps (`reg_check` at tt, ss −40 °C, ss 125 °C, ff 125 °C and ff −40 °C, schematic, rerun on
2026-12-23 of that commit), over 30 ps at ff and 125 °C. The slave's keeper is now clocked, the slave's pass
gate and output inverter are twice as wide, and the clock buffer is stronger: 14.2, 28.2, 23.7, 28.8 and
15.1 ps at the same corners, with 12.6 fF of `ck4` load (`reg_check`, schematic). The master fell from 724
to 602 devices and the slave from 449 to 327, and a strobe deck from 131 to 107 s with every delay within
0.2 ps (`duty`, tt, hand runs).

### 2.9 Layout

**2.9.1 The keepers' gate contacts broke M1.b.** On the 0.15 µm wide long-gate keepers of the code flop
(0.15/1 and 0.15/2.5 µm), the kit generator's gate-contact row spans the gate and sits 0.145 µm from the
strip metal, under the 0.18 µm rule (36 errors, Magic DRC). The two devices are drawn without generator
contacts, with one contact on a poly extension below the gate.

**2.9.2 The extracted master was too slow at slow.** Its four-cell delay at N = 368 read 2.94 ns against
2.5 ns (`mline`, slow, extracted, first master run), 2.10 ns at tt. Tail buses switching in opposite
directions lay side by side at 0.3 µm over the whole band (in and a, a and b, b and p, about 7 fF each and
doubled by the switching). Quiet nets between switching ones gave 2.70 ns, and buses of 0.2 µm cut to their
contacts 2.42 ns: the nodes a, b and p fell from 22 to 24 fF to 14 to 19 fF of wire, and a cell output
from 33 to 23 fF (`signoff sim` of `mline` at slow, extracted). With the top's wires on the deck's nets
the figure is 2.43 ns, 3 % under the limit (`mline`, slow, extracted, 2026-12-23).

**2.9.3 The drawn master's tt and fast runs were thrown out.** `benches/deck.py` took ngspice's warning
that gmin stepping failed as a failure, though source stepping or the transient's own operating point then
settled it (the static flop latches are the likely cause). `.option gminsteps=0` only moved the warning to
source stepping. Those warnings are ignored where a later method succeeded.

**2.9.4 The first layout fault was not caught.** A 48-unit row moved to g4 moved the slow search start
only from 2.42 to 2.48 ns, because at N = 368 only about 0.4 ns of the four-cell delay comes from the
starved current, and its first run gave no value because the probed nets were named only through the LVS
match. The cell nodes n1 to n3 are now labelled in the layout, and the fault crosses register bits 4 and
8 (192 units off), which reads 2.85 ns at slow and fails the row (`signoff run` of the master).


**2.9.5 The strobe benches on the flat extraction ran eight times slower.** Magic's flat netlist of the
master holds 4558 transistors (every unit and finger its own device) and 1868 capacitors; the `mline` deck
took 278 s against 33 s on the schematic (tt, `signoff sim`). `layout/merge.py` merges parallel transistors
(same model, size and nets, drain and source either way) into one device of m units with the set's mean
junction areas and keeps every capacitor: 4554 transistors became 449 devices, and the same deck read
1.7292 against 1.7388 ns (0.6 %) in 40 s. A first try, the drawn netlist with Magic's capacitance lumped on
its hierarchy, read 6 to 10 % slow (1.848 and 1.912 ns): the schematic's devices carry the kit's pre-layout
estimates (`pre_layout` = 1: longer charge length and overlap), which the extraction then adds again.
A merged set keeps a size draw for each unit (2.3.8).

**2.9.6 The fixtures could not cut a flat master.** The line and detector benches cut E, C1 and L from the
master's cell instances, which a flat extraction does not have, and the drawn master names n0 and n4 by
their ports tap0 and tap4. The cut now also works on a flat body, by the nets' instance paths (xc2_xa_y),
with wire capacitors to a net that went kept to vss; the benches probe tap0 and tap4; the detector decks
take the schematic's pair for their own tap4 driver.

**2.9.7 The drawn code register missed its bit skew by six times.** On its extracted lines the bits reached
the switch gates 930 to 1050 ps after ck4, 170 ps apart, with 18 code errors (`reg_check`, tt, extracted):
ck and ckb ran side by side along a 125 µm riser through every flop (150 fF each, 63 fF of it between them),
and the first driver stage (0.15/0.32 µm) and the flop output were slow into their drawn wires. Each flop now
makes its own ck and ckb from one buffered line (`ckd`, metal 5), ck and ckb with a supply bus between them,
the flop mirrored about its clock inverter, stronger drivers, and pads trimmed on the drawn loads at a carry
into c8. The register check is now the `reg` bench of the sign-off (rows `code_bit_skew` and
`code_capture`). Still missed at tt (32.5 ps against 30, `reg`, tt, extracted): the gates' fall is slower
than their rise, and at slow the step set 0.3 ns before its edge leaves c8 close to metastable.

**2.9.8 Branch nodes not in proportion to their units broke the fine code.** On main's first layout the
fine code reversed 406 times, with steps of 41.9 ps at 400 MHz and 176.7 ps at 200 MHz (`line`, tt,
extracted). Each row's metal 2 strap ran to a switch column at a fixed place, so every branch node carried
about 10 fF whatever its weight, and an on branch shares that charge with y when MP1 opens: a code of many
small branches (127 = 1 + 2 + 4 + 8 + 16 + 96 units) ran faster than one of fewer, larger ones (128 = 32 +
96). The rows now end beside their switch, and narrow metal 2 lines on the vdd rail and the vbp plate keep
two branches' straps from coupling (bit 5 weighed 0.90 of its units with branch 6 on and 1.05 with it off):
each branch node carries 0.53 to 0.64 fF a unit, and the fine code is monotonic at tt, slow and fast (`line`,
extracted).

**2.9.9 The tuning curve is short on the drawn lines.** A fit D = a/N + b of one cell gives a = 46 ns·unit
and b = +239 ps on the extracted line against about 151 ns·unit and −134 ps on the schematic, and the 400 MHz
lock code falls from 178 to 103 at tt. The y node of each stage carries 35 fF (stage A) and 39.8 fF (stage B)
of drawn wire against the schematic's 2 fF estimate, and y's charge is shared with the starved node when MP1
opens, so much of the swing comes from the share instead of the starved ramp (reading of the extraction,
not a separate run). On the drawn lines `fine_step_200`, `range_200` and `slowest_hot` at fast,
`fine_step_400` at fast and `rise_fall` at slow are missed (`line`, extracted; figures in the README and
`signoff/pending`). The shields of 2.9.8 took the slowest delay at tt from 7.12 to 5.96 ns.

**2.9.10 The duty bench's lock search ran out of decks.** It started at the schematic table's 182 at tt
and tried 182, 136, 96 and 104 against a lock at 103 on the extracted lines. It now has six decks, and the
tables are fitted on the extracted lines. The line bench's lock search also gave up with every code around
its lock measured (slow, extracted): it now checks the codes of its last round before it fails.

**2.9.11 The register's setup at slow and g8's late fall.** With a 0.15 µm hold-delay NMOS the flop's da
node fell far more slowly than it rose, and rising data set 0.3 ns before its edge left c8 near metastable
(722 ps of skew, `reg`, slow, extracted). The NMOS is 0.3 µm, which leaves the flop's setup about 145 ps at
slow, and g8's last NMOS is half as wide again, since g8 alone falls while its switches turn on: 21.7, 53.5 and
14.8 ps at tt, slow and fast (`reg`, extracted). At slow a rising q still leaves the flop 35 to 47 ps after a
falling one, through the slave latch's NMOS on ck.

**2.9.12 Attempt on the short curve, not taken.** Narrower y trunks 1.2 µm apart on metal 3, with g8 moved
1.6 µm from yB, took C1's yA from 35.0 to 33.4 fF and yB from 39.8 to 35.3 fF; the rest of y's charge is
built in (about 8 fF to vdd and 5.6 fF to s8 from the switch's interleaved fingers). At fast `range_200` rose
from 4.88 to 5.38 ns and `fine_step_400` fell to 12.0 ps, `slowest_hot` rose only to 4.06 ns, and
`fine_step_200` grew to 46.8 ps; at slow `fine_step_200` came to 23.8 ps and `rise_fall` to 45.8 ps (`line`,
extracted, trial branch). The node capacitor at 2.8/2.3 µm then raised the fast lock codes from 82 to 112
at 400 MHz and 50 to 68 at 200 MHz and the slowest path from 5.38 to 8.05 ns, and the fastest code by 14.6 %,
which would put `range_400` at slow near 2.57 ns (extrapolated, not run). Neither was judged at tt or taken;
a capacitor near 2.0 µm, longer in stage A than in B (rise slower than fall by about 45 ps in every cell at
slow), is the next trial.

**2.9.13 The line bench cannot measure the planted c6 fault's line (open).** The c6 fault stays unjudged
while `one_period` fails at fast without it, so `band_overlap` (14.4 steps at every corner, limit 8) was
tried as its row. On the faulted copy the 400 MHz lock guess from codes 150, 173 and 199 fell to 48, where
the clocked master passes no pulse, and the bench stopped ("lock400_48: paired_delays: no edges"; `line`,
tt, faulted copy, 2026-12-23), which is no catch. The fault stays on `one_period` and pending; a lock search
that counts a code without edges as slower than one period would let the line bench judge it.

**2.9.14 The drawn slave was judged at the schematic's lock code (R51).** `sduty` held N = 182, the
schematic line's tt lock code, at every corner, while the drawn master locks at 103, 208 and 78 at tt,
slow and fast. At 182 it gave 48.7, 47.9 and 49.1 % (CI run of 2026-12-23). The bench now brackets each
corner's lock code on the drawn master (merged extraction, receiver and detector around it) from the
corner table's guess, with the search of the duty bench, and runs the slave deck there: 49.7, 47.7 and
49.2 % (`sduty`, slave extracted, `signoff sim`, 2026-12-24). The table's guess at slow (209) is one code
above the bracketed lock. The duty bench read the same four-cell delays at 207 to 209 within 0.1 ps and
took 208 too, with a duty of 47.68 % (`duty`, slow, extracted, `signoff sim`, 2026-12-24). The search adds two master decks at tt and fast and three at slow, 42, 38 and 58 s of
ngspice.

**2.9.15 The split input restores the curve but breaks the fine code (R48, three arrangements, not taken).**
A trial layout split the stage's input PMOS per row of units and stacked it with the row's switch in one
diffusion (out | in | m | switch fingers | m | in | out, the second input finger on rows of 16 units and
more), with no node capacitor, the completion behind a device gated by the stage input, the trunks of both
starved nodes the nodes themselves, the input fingers joined by metal 3 spines (one for the rows facing up,
one for the rows facing down, in each stage), MN1 at 4 µm in both stages, the pair's and E's pull-downs at
three fingers, a 10.4 µm gate dummy on b and a 24 µm gate dummy on L and on obuf's first stage (C4 and S
then see C2's load). Master and slave passed DRC and LVS. The three arrangements differ in the input
devices of the rows below 16 units. Figures are four-cell delays in ns and steps in ps (`line`, extracted,
trial layout, `signoff sim` of 2026-12-24).

| input devices below 16 units | `fine_monotonic` tt, slow, fast | `range_200` fast, `slowest_hot` | `search_start`, `range_400`, `search_start_cold` at slow | `fine_step_400` fast | `fine_step_200` tt, slow, fast | `rise_fall` tt, slow, fast |
|---|---|---|---|---|---|---|
| each row 0.15/0.13 µm (floor) | 117, 119, 111 | 7.33, 6.57 | 2.35, 2.27, 2.39 | 13.2 | 34.7, 25.2, 47.5 | 18.3, 56.6, 3.5 |
| W/L 0.135 a unit on longer channels, the switch with it | 303, not run, 296 | 7.24, 6.49 | not measured | 11.8 | 38.8, not run, 70.2 | 36.9, not run, 28.1 |
| rows of 1 to 8 units behind one 0.28 µm device (netlist edit of the first, not drawn) | 60, 68, 49 | 7.25, 6.48 | 2.34, 2.28, 2.38 | 10.7 | 29.7, 15.2, 38.5 | 15.8, 57.4, 7.1 |

At tt the first arrangement gives D = 102 ns·unit / N + 139 ps for one cell (from N = 48 and 399). The fast
corner locks at 200 MHz again (lock codes 74 at 200 MHz and 117 at 400 MHz). Cause of the reversals: on the
split stage the strap charge of the branches that are on exceeds what the starved node needs near the lock
codes (0.57 fF a unit of strap wire and about 0.37 fF of devices against about 110 fF on the node), so the
delay is set by how fast that charge passes the input devices, and a branch is worth its input device's
conductance rather than its units. Clocked at 200 MHz (tt, third arrangement) N = 79, 80 and 81 read 5.73,
5.91 and 5.76 ns: the 32-unit row (0.56 µm in two 0.28 µm fingers) is slower than the 31 units below it
(0.58 µm in 0.15 µm fingers). A longer channel matches the conductance but multiplies the channel charge a
unit, and the lowest bit becomes worth several units. Fix, not yet drawn: input fingers of one width in every
row, their count in proportion to the units, and straps that carry less charge a unit, so that the units
set the ramp. The trial was not taken: it breaks `fine_monotonic`, met on the design, and moves `rise_fall`
at tt out. Its drawing (stack, spines, input and gate lines under the facing row, out lines on metal 2 in
the band two rows share) is the starting point for the next attempt.

**2.9.16 The split input with less strap charge and the switch on the output side (R48, netlist studies,
not taken).** Four variants of the trial extraction of 2.9.15 were run through the line bench, each an edit
of the merged extraction and of the schematic it is checked against (no drawing): the third arrangement
(rows of 1 to 8 units behind one 0.28 µm input device) with every capacitor on the straps scaled to 0.3 and
to 0.15, and the first arrangement with each row's switch moved to the output side of its input device
(units, strap, input device, switch, starved node), with the straps as drawn and scaled to 0.3. Figures are
four-cell delays in ns and one cell's steps in ps (`line`, tt and fast, edited extraction, `signoff sim` of
2026-12-24).

The table lists, for each variant, the reversals of the fine code and the rows that bound the range.

| variant | `fine_reversals` tt, fast | `search_start` tt | `range_200` fast, `slowest_hot` | `fine_step_200` tt, fast | `fine_step_400` fast | `rise_fall` tt, fast | 400 MHz lock code tt, fast |
|---|---|---|---|---|---|---|---|
| group, straps × 0.3 | 46, 45 | 1.56 | 8.58, 7.87 | 20.7, 22.8 | 12.8 | 15.2, 51.0 | 183, 144 |
| group, straps × 0.15 | 45, 43 | 1.56 | 8.86, 8.17 | 29.3, 19.4 | 7.7 | 24.8, 56.4 | 192, 153 |
| switch on the output side | 48, 45 | 1.98 | 13.18, 11.70 | 34.8, 28.1 | 8.5 | 50.8, 48.9 | 236, 166 |
| the same, straps × 0.3 | 22, 16 | 2.00 | 13.66, 12.39 | 13.1, 15.1 | 5.6 | 33.3, 20.5 | 274, 210 |

Less strap charge keeps the range with margin but leaves the reversals: in the group variants they sit where
the group turns on (fine 0 → 1, 16 → 17, 32 → 33, 48 → 49, rising edge), with up to +120 ps at 96 → 97. With
the group off its shared node floats, and the line bench's stepped sweep holds each code for a slow edge, so
the node's charge depends on the time since the last edge: at 96 the rising delay reads 1030 ps against 1138
ps at 97. Clocked at 200 MHz the same netlist steps the right way (C1 rising 1544.9 → 1511.4 ps, falling 1385.7
→ 1356.3 ps, quick decks outside the benches, tt). With the switch on the output side no branch node floats
against the starved node, and the reversals fall to 16 to 22, all at carries into the floor-sized branches
(23 → 24, 31 → 32, 55 → 56, 1 to 6 ps): the branches of 1 to 8 units still weigh by their devices' 0.15 µm
floor. The top end slows, because the on branches' middle nodes start discharged and the off branches' switch
junctions load the node: `search_start` 2.0 ns at tt, which leaves the slow corner's 2.5 ns out of reach
without more unit current. Next: branches built from one drawn instance (four units, their switch and their
input device), the smallest branches included, so that charge, conductance and current follow the units by
construction; the unit current raised for the top end; then drawn.

**2.9.17 Wire loads from the drawing on the schematic (R49, on a branch, not taken).** A trial set every `cw_*` of
the schematic from the flat extraction (y 35.0 and 39.8 fF, a and b 18.2 and 16.9 fF, the straps 0.6 to
106 fF, n1 to n3 about 24 fF, g0 to g8 95 to 163 fF in the master), and the undrawn blocks' and the top's
wires by analogy with drawn nets (the top's `cw_tap0` and `cw_tap4` 3 → 24 fF, `cw_clk_r` and `cw_ck4`
33 fF). On the schematic one cell's a read 64.0, 68.1 and 54.4 ns·unit against 58.4, 63.2 and 48.6 on the
extraction at tt, slow and fast (`line`, probe fit, `signoff sim` of 2026-12-24): 9.6, 7.8 and 11.9 % high,
the rest most likely the kit's pre-layout device estimates that the schematic keeps. The rows met differ at
tt (`fine_monotonic` and `rise_fall` missed on the schematic alone) and at fast, and both slow runs stopped
(the schematic's lock search between 364 and 365, an extracted sweep window with no output edge). The top's
tap wires by analogy count the taps' drawn wire twice against the net class of 2.3.9, which already
carries the block's part. Not taken; next: the top's route estimates from the pins' placement alone, and the
slow runs mended.

**2.9.18 Branches built from one four-unit instance (R48, netlist study, not taken).** The trial extraction of
2.9.15 (first arrangement) and the schematic it is matched against were edited so that a branch of k units
is k/4 copies of one instance: four units (0.15/1.5 µm), their strap, an input device at the 0.15/0.13 µm
floor, a middle diffusion and a switch of 0.28/0.13 µm on the starved node (units, strap, input device,
switch, starved node, the order of 2.9.16). The copies of a branch are joined in parallel and simulate as
one instance of m = k/4. The 1- and 2-unit branches are a quarter and a half of an instance (one and two
units, the input device and the switch at m = 0.25 and 0.5), which cannot be drawn at those widths. Every
branch net carries the wire of the 192-unit branch in proportion to its units (0.573 and 0.569 fF a unit
on the straps of stages A and B, 0.047 fF on the middle nets), and every unit that branch's drain junction.
The nine switches, the code span 48 to 399, four units an instance and the lane bias are kept. The input
width of a stage rises from 7.34 to 14.96 µm (0.0375 µm a unit against 0.0175 µm on the trial's rows of
32 units and more), so the gate dummies on b and on L grow by 7.62 µm. The edit is `layout/unit_instance.py`
on the study branch (its first version wrote the first netlist below).

Three netlists were run. The first scaled each branch's extracted wire to the same total a unit, which left
the nets within 4 % of each other once the couplings between branches were counted. The second copies the
192-unit branch's wire onto every branch. The third is the second with the bias's reference resistors
shortened from 39.5 to 29.04 µm, which gives 1.29 times the unit current (the bias's operating point at tt,
611 and 578 mV across the resistors). The lane bias mirrors the master's and follows, but the line bench
does not include it.

The table gives the line bench's figures: four-cell delays in ns, one cell's steps and rise against fall
in ps, and one cell's fit D = a/N + b from the probe's rising edges at N = 48 and 399 (`line`, edited trial
extraction, `signoff sim` of 2026-12-24).

| netlist | corner | `fine_reversals` | a (ns·unit), b (ps) | `range_200` | `search_start`, `range_400` | `slowest_hot` | `fine_step_400`, `fine_step_200` | `rise_fall` | lock codes 400, 200 MHz |
|---|---|---|---|---|---|---|---|---|---|
| wire scaled a net | tt | 7 | 232, −149 | 18.35 | 1.772, 1.733 | | 4.83, 15.6 | 117.7 | 210, 130 |
| wire scaled a net | fast | 7 | 182, −158 | 14.34 | 1.231, 1.205 | 12.91 | 7.55, 18.0 | 77.5 | 168, 109 |
| wire scaled a net | slow | stopped | 285, −82 | 22.93 | 2.587, 2.532 | | not measured | not measured | none, 160 |
| 192-unit wire | tt | 1 | 225, −141 | 17.90 | 1.743, 1.703 | | 4.93, 16.3 | 108.0 | 204, 127 |
| 192-unit wire | fast | 1 | 176, −151 | 13.98 | 1.211, 1.183 | 12.51 | 7.36, 19.3 | 80.3 | 162, 105 |
| 192-unit wire, unit current × 1.29 | tt | 1 | 177, −27 | 14.43 | 1.719, 1.684 | | 4.35, 16.2 | 80.2 | 191, 113 |
| 192-unit wire, unit current × 1.29 | slow | stopped | 221, +59 | 18.34 | 2.512, 2.462 | | not measured | not measured | none, 141 |
| 192-unit wire, unit current × 1.29 | fast | 1 | 137, −57 | 11.14 | 1.193, 1.169 | 10.19 | 6.93, 20.1 | 70.9 | 147, 91 |

At slow both runs stopped in the 400 MHz lock search ("the codes around the lock code were not all
measured"): without more current the line does not reach 2.5 ns at N = 399, and with it the search walked up
from 347 one code a round and ran out of rounds below the crossing, which lies near N = 376. The slow
figures are the bench's own decks at N = 368 and 399 and its quiet edge at N = 48. The master's supply at
400 MHz and tt, at the 400 MHz lock code, read 1036 µW on the second netlist (N = 204) and 1039 µW on the
third (N = 191), against 879 µW for the unedited trial at N = 204 (the line bench's clocked deck with the
master on its own supply, a plain deck outside the benches). A cell's own power was not separated, and the
loop bench was not run.

Cause of what failed. With the wire a unit equal on every branch net the carries are monotonic at tt and fast.
With wire that differed by up to 4 % a unit, the carries into the 16-unit branch reversed (15 → 16 and 47 →
48, rising, +0.05 to +0.28 ps), where a unit step of the top bands is 0.4 to 0.5 ps on the rising edge. The
one reversal left (band 4, fine 0 → 1, rising, +1.0 to +1.5 ps in every run at tt and fast) is the first
rising edge after the band step from (3, 63) to (4, 0), where 51.75 instances switch off and 48 on. A quick
deck outside the benches held each code for two edge pairs (tt, second netlist): (4, 0) read 675.0 ps on its
first rising edge and 681.9 ps on its second, (4, 1) 676.3 and 677.6 ps, (3, 63) 624.4 and 623.4 ps. The first
edge after a large code step is about 5.6 ps fast, and the second edges fall with the code. The instances just
switched start from the node voltages of their other state, which is likely the cause. Rise against fall is
the second failure: rise is faster than fall at the 400 MHz lock code in every cell at tt and fast (−55 to
−118 ps), while the stepped probe at N = 399 reads rise and fall within 3 ps at tt, and at slow rise is slower
(+14 to +43 ps at N = 368). The top end at slow is set mostly by the fixed part of the delay: from the decks
at N = 368 and 399 the four cells' b is about 1.87 ns at slow on the first and third netlists, and with 1.29
times the unit current `search_start` read 2.512 ns against 2.587 ns on the first netlist.

Next: the instance's middle node held at a defined level while its switch is open (or the stack reordered
so that no node of a switched instance keeps the other state's charge), checked with the two-edge deck
at the band steps; the input stack and the pull-down sized for the fixed part of the delay at slow rather
than more unit current, which costs power; rise against fall at the 400 MHz lock codes; and the line
bench's 400 MHz lock search made to bracket the crossing, so that the slow corner gives its fine-code
figures. Then drawn.

### 2.10 Lane bias

**2.10.1 A plain NMOS mirror for the lane's current.** The kit's long NMOS loses about 1 % of its current
for 180 mV less drain at slow and 125 °C, and the mirror's two drains sat at the NMOS diode voltage and at
the lane's PMOS diode voltage, which part at the corners: −0.24, −1.55 and +0.63 % at tt, slow and fast (chain
DC deck). Both stacks now have a wide cascode gated from the input stack's gate, with the input stack at
W/L 0.15: +0.04, −0.11 and +0.19 %.

**2.10.2 Cascode gates on `vbp`.** At fast `vbp` is high and the input cascode fell into triode (2 mV
across it), +0.67 %. The cascodes are gated from the stack's own gate line.

**2.10.3 The chain at 1.25 µA.** Gate tunnelling, about 10 pA/µm² for NMOS at 0.6 V, from about 1000 µm²
of mirror gates took 0.35 % of the current. The chain runs at 2.5 µA for the same area.

**2.10.4 The lane's supply still moves the quarter shift.** With the slave's own diode the bias follows the
lane's supply within 0.003 to 0.012 % of the unit current for 10 mV (chain DC deck), and a 10 mV offset moved
the quarter shift 6.4, 8.9 and 3.7 ps at tt, slow and fast on the schematic (`duty`), against about 30 ps with
the shared `vbp`. The rest is the cell's own supply dependence, which is larger at the drawn lines' low lock
code (12.1 ps at tt, `duty`, extracted). The row `lane_supply` (at most half the quarter error) is listed.

### 2.11 Slave update

**2.11.1 A carry moved the slave's edge in flight by up to 85 ps.** The switch gates' charge reaches the
starved nodes while an edge is in the cell (81.0, 14.0 and 84.7 ps at tt, slow and fast, `loop` carry run,
schematic); the master's own carry moves the slave's edges by 4 ps at most through the bias. The slave now
takes its code only in a window that the controller grants (`upd_req`, `upd_ack`), and the request falls two
ck4 edges after the load: edges that reach the lane after that lie within 2.0, 1.1 and 3.3 ps of the steady
delay (`loop` carry run, schematic).

**2.11.2 The first carry figure gave in-flight edges to the wrong cycle.** An edge launched just before a
step counted in the previous step's last cycle, which showed 81 ps three cycles after the load. An edge in
flight now counts in cycle 0 of the step it straddles.

**2.11.3 After a clock switch the lanes were stale, and a reset moved them (R52).** The request rose whenever
the slave code differed from the master's, in the search too, lock rose while the lanes still held the old
clock's code, and the logic reset set `scode` to 368, which the slave registers took on the next `ck4` edge
with no window. Requests are now raised in tracking alone, `scode` and its handshake are reset only by the
power-on reset, and a lane-ready status waits for a window after lock. A first lane ready taken as lock,
no request pending and `scode` equal to `code`, on every edge, read low in 41 of 64 cycles in lock with every
request granted and in all of 120 with none (logic bench, tt table, trial build), because each dither step
raises a request. It now holds while the code stays within two units of the slave code, and the six cases
of R52 pass.

**2.11.4 Lane ready never rose on the tables that follow their measured codes.** Ready rose only on a `ck4` edge
in lock with no request pending and `scode` equal to `code`. On the tables of R55 the master's dither and the
update handshake run in step, so every edge with `scode` equal to `code` had a request pending, and the six
lane cases failed from the merge of those tables on (logic bench, 43 cases, 10 failures at that merge and on
main before this fix, where the CI run counted them under the listed row). Ready now waits for a window that
loads `scode` in this lock, then for no request pending with the codes within two units. Four of the six
cases pass. That rule alone failed the clean-clone CI's loop bench at slow: the loop locked on code 212 with
no dither, raised no request, so no window came and ready never rose (loop, slow, extracted, 2026-12-24). The
lane is now also fresh on an edge in lock with `scode` equal to `code` and no request pending. A rule that
instead requested one window in each lock until a load also mended the loop, but left the two cases below
failing as before, since they count changes of `scode` and such a window reloads the code the lane holds
(logic, tt, trial build, 2026-12-24); it was not taken. The two cases with every request granted at once
fail on one check, a change of `scode` after lock: the lane takes the new clock's code in tracking before
lock, and the windows after lock reload the code it holds. They are listed misses (logic, 46 cases, 7
failures, 2026-12-24).

### 2.12 OpenROAD flow of the logic

**2.12.1 The first floorplan was too small for the logic.** A 160 µm die with a 120 µm core, sized from a
20-line counter, stopped global placement at 133 % utilisation (GPL-0301): the logic maps to 1217 cells and
16,432 µm² in synthesis (118 flops, 35 % of the area) and 18,700 µm² once placement buffers are added. The
die is now 230 µm square with a 190 µm core, and the routed block fills 50 % of it (`make flow`).

**2.12.2 A second flow emptied the work folder under the first.** The flow bench was started while a
`make flow` was still running, and its own `make flow` removed `build/flow/`, so the first run failed and
left a mix of both runs' files. The target now takes a lock (`build/flow.lock`) before it empties the folder
and stops a second flow with a message. A report left by a failed stage is removed, so a later `make flow`
reruns rather than taking it as done.

**2.12.3 The flow bench's first output held make's recipe.** The bench passed make's echo of the recipe
through to its output, and `signoff sim` read lines such as `start=$(date +%s)` as figures with no value.
Make now runs silent, and its output is shown only when it fails.

### 2.13 Crossings

The crossings were run once outside CI on 2026-12-24: the signoff benches through `signoff sim` with the slow
corner at −40 °C and the fast corner at 1.14 V and 125 °C (`--at`), and the plain block decks through the
Makefile's crossing corners, which also swap the passives (ss with bcs, ff with wcs). `signoff sim` takes no
process or passives other than the corner's, so the passive swaps of the `pd`, `pd_chain` and `duty` benches
ran by hand: the bench's own command (`benches/deck.py` with the deck, `benches/duty.py`) under a copy of the
slow or fast header with the other resistor and capacitor sections. The sf and fs corners ran as hand decks (2.13.3).

The table gives what each crossing showed (extracted master and slave). The `pd` figures at −40 °C and with
the passives swapped, and the `pd_chain` figures, are those of the mended decks (2.13.2).

| bench | ss, 1.14 V, −40 °C | ff, 1.14 V, 125 °C | ss with bcs (125 °C) | ff with wcs (−40 °C) |
|---|---|---|---|---|
| `rx_check`, `obuf_check`, `div4_check` | all run, no start-up failure, duty 48.5 to 50.3 % | the same | the same | the same |
| `pd` | offset 4.05 ps, window 1117 ps, no retime or sign error | offset 2.97 ps, window 1171 ps, no retime or sign error | offset 2.49 ps, window 1116 ps, no retime or sign error | offset 2.62 ps, window 1171 ps, no retime or sign error |
| `pd_chain` | no wrong decision or word, latency 2 | no wrong decision or word, latency 2 | the same | the same |
| `duty` | duty 48.4 %, quarter shift −8.6 ps (rise), −12.1 ps (fall), lock code 228 | duty 47.1 %, −8.5 and −5.5 ps, lock code 82 | duty 47.7 %, 4.1 and 3.2 ps, lock code 207 | duty 48.7 %, 1.2 and 4.4 ps, lock code 82 |
| `line` | `search_start` 2.19 ns, no reversal, `rise_fall` 25.3 ps | `range_200` 4.39 ns, `fine_step_200` 36.9 ps, `rise_fall` 65.7 ps | not run | not run |

The passive swaps move little against the corners themselves: at slow and fast `duty` reads 47.6 and 49.1 %
at lock codes 211 and 78, and `pd` reads offsets of 2.49 and 2.62 ps (`signoff sim` of the same commit). The
`duty` bench's `lane_supply` reads 11.9 ps with ss and bcs and 10.8 ps with ff and wcs, above its 7.5 ps as at
every corner.

**2.13.1 The plain block decks had done nothing since the code register's deck joined them.** The Makefile's
rule for `rx-check`, `obuf-check` and `div4-check` lost its recipe to `reg-check`'s, so `make blocks-plain`
and CI's checks printed nothing for them and passed. The four targets now share one recipe.

**2.13.2 The detector decks had no operating point at ss and −40 °C.** `pd_check.sp` and `pd_chain.sp` were
the only bench decks without `rshunt` (2.3.1). The detector's dynamic nodes and the flops' inner nodes have no
DC path, and at ss and −40 °C their leakage no longer holds them. For `pd_check.sp` dynamic gmin, true gmin
and source stepping and the transient operating point all failed, and every node read NaN; `pd_chain.sp`
failed gmin stepping and reached its operating point by source stepping alone (operating point of each
composed deck, by hand). Both decks now set `rshunt=1e12`, as the register and drawn-line decks do; dynamic
gmin stepping then settles the detector deck. What the decks measure is unchanged: at tt, slow and fast `pd`
reads offsets of 2.545, 2.485 and 2.621 ps and late windows of 1170.55, 1115.82 and 1170.61 ps, as before the
change (`pd`, `signoff sim`, extracted, both 2026-12-24), and `pd_chain` at tt has no wrong decision or word at
a latency of 2 and 82.68 µW, as before (`pd_chain`, `signoff sim`, extracted).

**2.13.3 sf and fs at the typical lock code.** The `line` bench's clocked-master deck and the `duty` bench's
strobe deck at N = 104, the tt lock code at 400 MHz, were run by hand with the kit's `mos_sf` and `mos_fs`
sections at 1.2 V and 25 °C with typical passives (extracted master and slave, 2026-12-24). Their figures come
from the benches' own functions, and the deck at tt gives the bench's own `rise_fall` of 9.15 ps.

| figure (N = 104) | tt | sf | fs |
|---|---|---|---|
| four-cell delay (ps) | 2498.7 | 2592.7 | 2444.6 |
| rise − fall of C1..C4 (ps) | −8.3, −8.8, −6.5, −9.2 | −6.2, −4.5, −2.0, −5.1 | −8.4, −9.9, −7.7, −10.0 |
| `rise_fall` (ps, limit 15) | 9.15 | 6.20 | 10.0 |
| `dqs_out` duty (%, 46 to 54) | 49.6 | 50.2 | 49.1 |
| quarter shift, rise and fall (ps) | 3.1, 2.4 | 2.0, 3.2 | 4.0, 2.0 |

Both skews meet `rise_fall` and duty. They move the worst cell's rise against fall by 3.0 ps (sf) and 0.9 ps
(fs), and any one cell by at most 4.5 ps, where the review's cell moved C2 by 10 and 6 ps at N = 181 (R43).
At N = 104 the sf line is 3.7 % longer than a period and the fs line 2.2 % shorter, so the loop would lock a
few codes away. Those lock codes were not run.
