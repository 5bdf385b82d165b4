# Ennea-Strobe datasheet

## 1. Description

Ennea-Strobe is the read-strobe delay-locked loop of a DDR controller on IHP SG13G2 (`sg13_lv` devices).
One master line of four digitally controlled tuned cells is locked to one clock period. A slave cell in
each byte lane delays the incoming strobe by a quarter period. It takes the master's code in update windows
that the controller grants, and the master's bias as a current mirrored onto the lane's own supply. Each DQ bit
of the lane passes a plain path (`dqe`) that is not matched to the strobe path (section 7).

A tuned cell is two inverting current-starved stages and a restoring pair. Each stage pulls up through nine
branches of unit current sources in saturation (sources at `vdd`, gates on the bias `vbp`), each behind its
code switch, then through MP1 into a node with a MOS capacitor. The branches are weighted 1, 2, 4, 8, 16
and 32 units (fine) and 48, 96 and 192 units (coarse). The code is N = 48·coarse + fine, from 48 to 399
units. The bias is a diode-connected array of the unit source fed through a kit rppd resistor inside
`master`. A cascoded NMOS mirror in `master` sinks one lane's bias current (2.5 µA at tt) from a diode on
the lane's supply inside `slave`, which gives the slave's units their gate line.

The logic runs on `ck4`, a quarter of the input rate. It searches a ladder of codes from the fastest,
tracks one unit at a time from the majority of four detector decisions, and reports lock, loss of lock
and failure through a small register block.

## 2. Operating conditions

The table gives the conditions over which the rows of section 8 apply.

| quantity | range |
|---|---|
| supply | 1.2 V ± 5 % (corners at 1.14 and 1.26 V) |
| junction temperature | −40 to 125 °C |
| input clock | 200 to 400 MHz |
| strobe load | one lane's capture flops, 0.5 pF |
| DQ load | one capture flop a bit |

## 3. Blocks and ports

Each block is a SPICE subcircuit whose leaf cells are xschem schematics. The table lists the blocks and
their ports.

| block | ports | content |
|---|---|---|
| `rx` | `in out vdd vss` | two-inverter receiver for clock, strobe and each DQ bit |
| `master` | `in tap0 tap4 ck4 ibias c0..c8 vdd vss` | entry buffer E, cells C1 to C4, load L (obuf's first stage, as S drives), bias and lane mirror, code register and drivers |
| `slave` | `in sin sout ck4 ibias c0..c8 vdd vss` | E, cell S, its load, lane bias diode and decoupling, code register and drivers |
| `pd` | `ref dat ck ck4 w0 w1 w2 w3 vdd vss` | StrongARM on `tap0` and `tap4`, SR latch, retiming flop, 4-bit shift register on `ck`, hold register on `ck4` |
| `div4` | `in out vdd vss` | TSPC divide-by-four, self-starting |
| `obuf` | `in out vdd vss` | tapered inverters into 0.5 pF |
| `dqe` | `in out vdd vss` | rx, E and a scaled obuf copy into one capture flop |

The analog top (`netlist/top.sp`, subcircuit `strobe_analog`) has one supply pin a block group, so the
current of each group can be read. Its ports are listed below.

| port | direction | function |
|---|---|---|
| `clk_in` | in | controller clock |
| `dqs_in` | in | read strobe of the lane |
| `dqs_out` | out | strobe delayed by a quarter period |
| `dq_in` | in | DQ input (the eight `dqe` share it in the top) |
| `dq_out0` .. `dq_out7` | out | DQ outputs, one capture flop each |
| `ck4` | out | `clk_r` divided by four, the logic's clock |
| `w0` .. `w3` | out | detector word, 1 = late (line longer than one period), `w0` oldest |
| `c0` .. `c8` | in | master code, `c0..c5` fine, `c6..c8` coarse, 1 turns a switch on |
| `sc0` .. `sc8` | in | slave code, as `c0..c8` |
| `vrx`, `vmaster`, `vslave`, `vpd`, `vdiv`, `vobuf`, `vdqe` | supply | 1.2 V, one a block group |
| `vss` | supply | ground |

The logic's top (`rtl/strobe_ctrl.sv`) takes `pdw[3:0]` from `w3..w0`, drives `code[8:0]` to `c8..c0` and
`scode[8:0]` to `sc8..sc0`, and exchanges the update handshake with the controller. Its ports beyond the
register interface are listed below.

| port | direction | function |
|---|---|---|
| `por_n` | in | power-on reset (low) of all the logic, `scode` and the update handshake included |
| `rst_n` | in | logic reset (low) of the loop and the registers, `scode` and the update handshake excluded |
| `code[8:0]` | out | master code, moved every `ck4` cycle by tracking |
| `scode[8:0]` | out | slave code, follows `code` only in a granted window; 368 after power-on |
| `upd_req` | out | rises in tracking while `scode` differs from `code` and no grant is seen; falls `GUARD` `ck4` edges after the load |
| `upd_ack` | in | controller grant, any clock (two-flop synchroniser) |
| `lane_ready` | out | lane ready (section 6.3), also status bit 6 |
| `GUARD` | parameter | 2 |

Both resets assert asynchronously and are released through two flops on `ck4`.

## 4. Timing

The StrongARM fires on the rising edge of `tap0` and compares it with the rising edge of `tap4`. Its SR
latch holds the decision through precharge, and the retiming flop takes it on the next rising edge of
`clk_r`. The shift register moves on the falling edge of `clk_r`, because `ck4` rises 0.28 to 0.54 ns after
`clk_r` (`make div4-check`, schematic, fast and slow). The hold register, the code registers in each line and the logic run on
`ck4`. A decision reaches the code within two `ck4` cycles. The divider and the logic never pass a tuned
cell, so no code can stop the logic's clock.

The logic is timed with the budgets in the table below, counted from `ck4` at its port, with a 5 %
early and late derate. The crossings to the controller have no hold check, since each passes a two-flop
synchroniser or is held by the handshake.

| ports | budget |
|---|---|
| `pdw[3:0]` | valid 0.1 to 2.0 ns after `ck4` |
| `code[8:0]`, `scode[8:0]` | valid 2.0 ns before the next `ck4` edge, held 0.1 ns after it |
| `por_n`, `rst_n`, `wreq`, `upd_ack`, `waddr`, `wdata`, `raddr` | 5 ns to the first register or to `rdata` |
| `wack`, `rdata`, `upd_req`, `lock`, `lol`, `fail`, `lane_ready`, `state` | 5 ns from the register |

## 5. Registers

Writes use a two-phase handshake. The writer holds `waddr` and `wdata`, toggles `wreq` and waits until
`wack` equals `wreq`. A write may start four `ck4` cycles after reset is released; an earlier toggle is
acknowledged and not written. Reads are a plain multiplexer on `raddr`. The table gives the register map.

| address | name | write | read | reset |
|---|---|---|---|---|
| 0 | control | bit 0 enable, bit 1 restart (level), bit 2 preset-go (self-clearing) | `{6'b0, restart, enable}` | enable 1, restart 0 |
| 1 | status | bit 1 = 1 clears lol (while restart is clear) | `{1'b0, lane_ready, state[2:0], fail, lol, lock}` | |
| 2 | code fine | ignored | `{2'b0, code[5:0]}` | |
| 3 | code coarse | ignored | `{5'b0, code[8:6]}` | |
| 4 | preset fine | bits 5:0 | `{2'b0, preset fine}` | 32 |
| 5 | preset coarse | bits 2:0 | `{5'b0, preset coarse}` | 7 |
| 6, 7 | none | ignored | 0 | |

A preset is clipped to 48..399 where it is used: coarse 0 becomes (1, fine − 48), or (1, 0) for fine
below 48. Control writes act on the edge that takes them, so status read after the acknowledge already
shows a restart (lock 0, lol 1), and a preset-go written with enable follows that enable.

The status field `state` reads as follows.

| state | meaning |
|---|---|
| 0 | search |
| 1 | slew (full-rate tracking until the first reversal) |
| 2 | track |
| 3 | idle (disabled) |
| 4 | park (restart set) |
| 5 | fail |

## 6. Operation

After reset the search starts by itself from N = 368. It waits at each ladder code for a whole decision
word and stops at the first late word after an early one has been seen, which is one period. With no turn
by N = 48, `fail` is set and the code parks at (7, 32). Tracking then steps at full rate until the
majority first reverses, and afterwards steps only on a word taken wholly under the current code. Lock is
asserted while tracking, away from both clamps, with `fail` clear and the code's span over 16 cycles at
most two units.

Loss of lock sets the sticky `lol` and drops lock on a restart, on a clamp while locked, or on a run of 128
same-sign majorities counted once a fresh word. A restart clears `fail`.

`fail` is sticky and is set by the 16th push toward a clamp. A push is a majority toward the clamp taken with
the code at it or one unit from it (N = 48 or 49, N = 398 or 399). The count holds while the code stays
within two units of the clamp (N ≤ 50 or N ≥ 397) and clears once the code moves further away. A clamp held
against the majority fails after 16 cycles. One period within a unit of a clamp, where the code dithers
against the clamp and lock is not set, gives one push a dither period of about 8 cycles and fails within
200 `ck4` cycles of a preset 8 or 9 units away (`logic` cases `verdict_at_clamp_48` and `verdict_at_clamp_399`,
fast table at 207.00 MHz and slow table at 447.12 MHz). One period two units from a clamp locks
(`lock_beside_clamps`).

One bang-bang detector cannot tell a line delay under half a period from one just over a period. The
search therefore relies on the line being shorter than one period at its first rung (N = 368): a line
already past one period there would lock at two periods with lock set. The four-cell delay at N = 368 at
−40 °C on the slow corner (section 8.1) is that guard, and it must stay under 2.5 ns with margin in every
integration; no harmonic check on an intermediate tap backs it up.

### 6.0 Power-up

The master's bias (`vbp`) and each lane's bias (`ibias`) start with the supply and settle on their own. The
lane's bias comes through long-channel mirrors at a few microamperes and is the slower of the two. The
following table gives the time from the start of a 100 ns supply ramp until each stays within 1 mV of its
settled value (`startup` bench, extracted master and slave, 2026-12-24).

| bias | limit | tt | slow | fast |
|---|---|---|---|---|
| master, `vbp` | ≤ 4 µs | 2.03 µs | 2.70 µs | 1.57 µs |
| lane, `ibias` | ≤ 8 µs | 5.08 µs | 6.40 µs | 4.47 µs |

At 2 µs the lane's bias is still 0.27, 0.43 and 0.17 V from its settled value at tt, slow and fast, so the
slave's delay is meaningless before it settles. The controller keeps this sequence:

1. Hold `por_n` and `rst_n` low while the supply ramps, and for 4 µs from the start of the ramp.
2. Release both. The search starts from N = 368 on a settled master bias and locks within the lock time
   of section 8.4 (1.60 and 1.50 µs at 200 MHz at tt and slow, model).
3. Grant update windows (section 6.2) until lane ready reads 1, and start reads no earlier than 8 µs from
   the start of the ramp.

### 6.1 Clock switch

A change between 400 and 200 MHz must follow this sequence:

1. Write control with restart set (enable kept at 1). The code parks at (7, 32), lock reads 0 and lol 1.
2. Switch the input clock.
3. Write control with restart clear. The search starts.
4. Clear lol by writing 1 to bit 1 of status, and read it back as 0.
5. Wait for lock.
6. Grant update windows (section 6.2) until lane ready (status bit 6) reads 1. Reads may start then.

A write of 1 to the lol bit while restart is set has no effect. At lock the lanes still hold the old
clock's code and delay by a quarter of the old period (0.625 ns after a switch from 400 to 200 MHz, against
1.25 ns), and lane ready reads 0 until a window has loaded the new code (or the master's code comes to equal the lanes').

A switch from 400 to 200 MHz without the restart leaves the 400 MHz lock code, whose line lies near half
the new period, where the detector's late window at 200 MHz decides the way. Where it reads late, the code
runs up, lol is set after 128 steps of one sign and fail at the 399 clamp. Where it reads early, the code
walks down to one period of 200 MHz with lock held and lol clear, and the lanes hold the old code until a
window is granted. The model gives the first at slow (lol after 512 and fail after 786 `ck4` cycles) and the
second at tt (lock at N = 56 after 188 cycles, `logic` case `switch_400_200_without_request`). A restart
then relocks at one period in both.

### 6.2 Slave update

The slave lanes take a new code only in a window that the controller grants, because a code step moves a
strobe edge that is in the slave cell by up to 85 ps. The controller must keep this sequence:

1. `upd_req` rises while the loop tracks (state 2, or state 1 once its first step has set the direction)
   and the slave code differs from the master's. Out of tracking no request is raised, and one not yet
   granted is withdrawn.
2. The controller raises `upd_ack` once no read strobe will reach `dqs_in` until it sees `upd_req` low.
3. The logic loads `scode` on the first `ck4` edge with the synchronised grant high, and the slave registers
   take it one edge later.
4. `upd_req` falls `GUARD` = 2 edges after the load. Read strobes may arrive from then on, and the
   controller lowers `upd_ack`.

The window is four to five `ck4` cycles from the grant. Refresh and other read-free intervals suit it. A
grant that the logic sees after tracking has ended gives a window with no load, and `upd_req` still falls
`GUARD` edges later. A code set by hand in idle (preset-go with enable clear) does not reach the lanes.

### 6.3 Lane ready and resets

Lane ready rises on a `ck4` edge in lock once, in this lock, a window has loaded the slave code or the
slave code has equalled the master's with no request pending, and then with no update request pending and
the slave code within two units of the master's. It then stays high while lock holds and the master's code stays within two units of the slave
code, the span that lock itself allows, so the requests of the dither do not clear it. It falls with lock
(restart, loss of lock, fail or a logic reset) and when tracking carries the master more than two units away
with no window granted. A granted window then brings it back.

The logic reset `rst_n` parks the master and restarts the search, but it leaves the slave code and the
update handshake alone. A lane therefore keeps its delay through a reset that comes during a read, and a
window under way still ends `GUARD` edges after its load. Only the power-on reset `por_n` sets the slave
code to 368.

## 7. Strobe insertion

The strobe passes rx, E, S and obuf, and each DQ bit passes rx, E and a scaled obuf copy into one capture
flop. `dqe` is not matched to the strobe path, so the strobe reaches the capture flops later than T/4 after
its data, by the `duty` bench's `dqs_dq_ps` (the larger in magnitude of the rising and falling edges'
means): 60.5, 66.6 and 52.8 ps at tt, slow and fast, all on rising edges; falling edges read +33.2, −15.2
and +10.8 ps (`duty`, extracted, clean-clone CI of 2026-12-25 on commit 828b7b3; design failures 2.3.9).
No row reads this skew, and an integration's capture timing must allow for it. Every DQ bit of a lane must
use `dqe`, and the eight `dqe` of a lane count in the power figure.

## 8. Results

Every figure names its run: the bench, the corner and the netlist (model, schematic or extracted). The
corners are tt (1.2 V, 25 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs) and fast (ff,
1.26 V, −40 °C, bcs). The figures of this section come from the whole CI run of 2026-12-24 on a clean clone
of commit 5b59833, with the master and slave extracted (Magic's extraction, parallel devices merged) and the
other blocks on their schematics.

### 8.1 Master line

The table gives the line figures of the `line` bench (extracted). Range figures are taken with the whole
master clocked at the rate they name; N = 48 does not pass a 200 MHz clock, so its delay is that of one
edge through the quiet line. Steps and reversals come from one cell stepped through all 7 x 64 codes.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| four-cell delay at N = 399, 400 MHz | ≤ 2.5 ns | 1.59 | 2.25 | 1.16 |
| four-cell delay at N = 368, 400 MHz | ≤ 2.5 ns | 1.61 | 2.27 | 1.17 |
| four-cell delay at N = 368, 400 MHz, at −40 °C | ≤ 2.5 ns | | 2.20 | |
| four-cell delay at N = 48 (quiet line) | ≥ 5.0 ns | 5.97 | 6.96 | 4.89 |
| four-cell delay at N = 48 (quiet line), at 125 °C | ≥ 5.0 ns | | | 3.66 |
| band overlap | ≥ 8 steps | 14.5 | 14.6 | 14.4 |
| fine reversals | 0 | 0 | 0 | 0 |
| fine step at the 400 MHz lock code | ≤ 12.5 ps | 5.36 | 1.06 | 13.8 |
| fine step at the 200 MHz lock code | ≤ 25 ps | 33.6 | 29.6 | 43.2 |
| cell rise minus fall at the 400 MHz lock code (magnitude) | ≤ 15 ps | 9.15 | 42.9 | 17.2 |

The 400 MHz lock codes are 104, 211 and 78 at tt, slow and fast (`line` bench, extracted), against 178, 217 and 155 on the schematic: the drawn y wire shortens the curve (design failures,
section 2.9.9).

The four-cell delay at N = 48 also fails its 5.0 ns on typical transistors at 1.26 V and 125 °C, so 200 MHz
does not lock at one period there either; the cause is that of the fast corner's short curve.

### 8.2 Slave, strobe and DQ

The table gives the strobe figures of the `match`, `duty` and `loop` benches (extracted).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| quarter error, rising, 400 MHz, in lock with the lane ready | ±15 ps | 0.79 | 4.30 | -8.04 |
| quarter error, falling, 400 MHz, in lock with the lane ready | ±15 ps | 6.37 | -37.7 | -14.5 |
| quarter-shift mismatch at the lock code, mean ± 3σ (30 samples) | ±20 ps | 2.8 ± 29.6 | | |
| output duty cycle, 400 MHz | 46 to 54 % | 49.6 | 47.6 | 49.1 |
| quarter shift moved by a lane supply 10 mV off the master's | ≤ 7.5 ps | 12.2 | 11.9 | 10.5 |
| slave edge after an update window across a carry, strobe running through the window | ≤ 15 ps | 0.93 | 0.81 | 1.79 |

The cell outputs n1 to n3, tap4 and `sout` are drawn as one net class (design failures, 2.3.9).

The falling quarter error also fails its ±15 ps at ff, 1.14 V, 125 °C and at ss, 1.14 V, −40 °C. It follows
the cell's rise against fall, 65.7 and 25.3 ps there (`line`, extracted, the crossing runs of 2026-12-24,
design failures 2.13).

A lane's supply must stay within about 3 mV of the master's for its move to stay within 3.75 ps, a quarter
of the quarter error (12.2 ps for 10 mV at tt, `duty`, extracted). Edges that pass the slave while its
code changes move by up to 68 ps (`loop` carry run, extracted, worst of the three corners); the update window of section 6.2
keeps strobes out of it.

### 8.3 Phase detector

The table gives the detector figures of the `pd` and `pd_chain` benches (400 MHz, on the extracted
master's E, C1 and L with their wires, reference high 45 % of the period).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| offset (tap4 − tap0 − T at the turn to late) | ±12 ps | 2.55 | 2.49 | 2.62 |
| late window (turn back to early) | ≥ 750 ps | 1171 | 1116 | 1171 |
| decisions invalid at the retiming edge, ±0.01 to ±0.1 ps | 0 | 0 | 0 | 0 |
| wrong decisions in a 40-decision pattern | 0 | 0 | 0 | 0 |

The `model` bench measures the late window on the extracted master's taps at two periods, near 400 MHz on
a line of about 1.55 periods and near 200 MHz on a line under half a period, and the model takes it linear
in the period between them (`make tables` of 2026-12-24). At tt and fast the 400 MHz figure is a lower
bound, because the line stops carrying edges before the reading turns.

| late window | tt | slow | fast |
|---|---|---|---|
| near 400 MHz | ≥ 1522 ps at 2.364 ns | 1297 ps at 2.525 ns | ≥ 1234 ps at 2.718 ns |
| near 200 MHz | 2416 ps at 5.086 ns | 2408 ps at 4.620 ns | 2352 ps at 4.916 ns |

### 8.4 Loop and power

The table gives the loop figures of the `model` bench (model on the corner's extracted tables) and the
`loop` bench (extracted).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| lock from reset, 200 MHz (model) | ≤ 8 µs | 1.60 | 1.50 | 40 |
| relock 400 to 200 MHz (model) | ≤ 8 µs | 1.61 | 1.51 | 40 |
| relock 200 to 400 MHz (model) | ≤ 8 µs | 0.827 | 0.607 | 40 |
| inputs of 21 not locked at one period (model) | 0 | 0 | 0 | 1 |
| settling, transistors against model | ≤ 20 % | 0 | 0 | 17.4 |
| final codes, transistors against model | ≤ 2 units | 0 | 0.5 | 0 |
| analog power, 400 MHz in lock, eight `dqe` | ≤ 1.5 mW | 1.77 | 1.53 | 2.05 |
| random jitter at the slave output, estimate | ≤ 2 ps rms | | not measured yet | |

At fast the 40 µs entries are the model's time-out: the fast line at N = 48 stays under 5 ns and 200 MHz
does not lock.

Figure 8.1 shows the model loop (the tt and slow tables closed around the logic) locking from reset at
400 MHz, taking the clock switch of section 6.1 to 200 MHz and back. Dotted lines mark the restarts. `lol`
rises with each restart and is cleared by the write of step 4. Made by `make plots` (model, tables of
2026-12-24).

![Lock transient](relock.png)

*Figure 8.1. Code, line delay over the period, lock and lol (model, tt and slow).*

### 8.5 Receiver, output buffer and divider

The table gives the figures of the plain block benches (`make rx-check`, `obuf-check` and `div4-check`,
schematic, 400 MHz input with 150 ps edges through 200 Ω, runs of 2026-12-23).

| figure | tt | slow | fast |
|---|---|---|---|
| `clk_r` duty, entry buffer, divider and detector flops as load | 49.8 % | 49.6 % | 49.8 % |
| `clk_r` rise, fall (20 to 80 %) | 116, 70 ps | 158, 97 ps | 84, 56 ps |
| `dqs_out` duty through rx and obuf into 0.5 pF | 50.4 % | 50.7 % | 50.4 % |
| `clk_r` to `ck4` rising edge | 384 ps | 542 ps | 276 ps |
| divider start-up failures from six forced states | 0 | 0 | 0 |

### 8.6 Drawn blocks

The table gives the figures of `signoff run` on the drawn blocks' configurations in the same CI run; the
receiver, detector and buffer around each block stay schematic.

| block | check or row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| master | DRC, LVS | 0, match | pass, pass | | |
| master | `search_start_drawn` (`mline`, extracted) | ≤ 2.5 ns | 1.61 | 2.27 | 1.17 |
| master | area, wire capacitance | | 66134 µm², 5968 fF | | |
| slave | DRC, LVS | 0, match | pass, pass | | |
| slave | `duty_drawn` (`sduty`, extracted, at each corner's lock code) | 46 to 54 % | 49.6 | 47.6 | 49.2 |
| slave | area, wire capacitance | | 34430 µm², 2355 fF | | |

`sduty` runs at each corner's 400 MHz lock code on the drawn master (104, 211 and 78), found as the `duty`
bench finds it.

The code register reaches the switch gates within 21.7, 53.5 and 14.8 ps at tt, slow and fast of bit skew (`reg`, extracted; limit
30 ps).

### 8.7 Logic

The logic goes through the kit's stock OpenROAD flow (`make flow`, 1278 cells on a 230 µm square die). The
table gives the figures of the `flow` bench (`signoff sim`, 2026-12-24, a fresh flow run) at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners (revision 0.1.4) on the flow's final parasitics, with the 5 %
derate in force. LVS of the logic is not checked, as the flow has no LVS deck for this platform.

| figure | limit | slow | fast |
|---|---|---|---|
| violations after detailed routing | 0 | 0 | |
| worst setup slack | ≥ 0 ns | 1.324 | 3.527 |
| worst hold slack | ≥ 0 ns | 0.156 | 0.057 |
