.. ----------------------------------------------------------------------------------------------------
.. design_review.rst  Review findings, fixes and covering runs
.. ----------------------------------------------------------------------------------------------------

Design review
=============

The table below holds each finding of the reviews of the plan (R1 to R21, R28 to R30), of the landed
code (R22 to R27), of the third reading of the landed revision 2 (R31 to R47), R48 to R56 of the fourth reading (of the drawn blocks) and the cases of the second reading of the plan that held. Severity is *high* where a
binding row or the lock itself fails, *medium* where a budget, a check or a sequence is weakened, and
*low* for the project's records. Results name their run; "not run yet" means no run of the covering test
is recorded in the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Latest result
   * - R1
     - The strobe passed two tuned cells (P and S), landing on the next data bit at 400 MHz.
     - high
     - Each DQ bit passes the same rx, entry and output stages (``dqe``); superseded by R14.
     - ``benches/duty.py`` (``duty``), ``dqs_dq_ps``.
     - ``dqs_dq_ps`` 23.9, 39.0, 23.1 ps at tt, slow, fast (``duty``, schematic).
   * - R2
     - Unequal node loads gave 40 to 60 ps rise against fall a cell; the PD locked the wrong edge.
     - high
     - Equal loads; a restoring pair ends each cell; the PD compares two sharp rising edges.
     - ``benches/line.py`` (``line``) ``rise_fall_ps``; ``loop`` ``quarter_error_ps``.
     - ``rise_fall_ps`` 18.2, 10.3, 8.1 ps at tt, slow, fast (``line``, schematic, CI run of 2026-12-23). The row of 15 ps is missed at tt (open).
   * - R3
     - A late window of about 0.3 T let the search step over one period and stop at two (slow, 205 MHz).
     - high
     - Ladder of 15 codes, no step over 1.2x; the model takes offset and window from the transistor PD.
     - Logic cases ``window_03T_*``, ``one_period_sweep_*``; ``model`` offset, late window and ``one_period_misses`` on the master's taps.
     - Offset −5.4, −1.2, −7.5 ps and late window 1263, 1209, ≥ 1516 ps at tt, slow, fast (``model``, master's taps, schematic). ``one_period_misses`` 0 at all three (``model``). ``window_03T_*`` pass (``logic``).
   * - R4
     - One width error for a whole m = 96 switch: about 44 ps of 3σ quarter mismatch.
     - high
     - σ_cell ≤ 4 ps budget; wide weights split into instances.
     - ``match``, row ``quarter_mismatch``, 30 samples.
     - ``quarter_mismatch`` −2.3 ± 32.4 ps over 30 samples (``match``, tt, schematic, CI run of 2026-12-23) against ±20 ps. Open; attempt 2 in design failures, section 2.2a.
   * - R5
     - Two ``ck4`` cycles of decision latency made a 3 to 6 code limit cycle.
     - medium
     - Full rate until the first reversal, then a step only on a fresh word; lock on a span ≤ 2.
     - Logic cases ``latency_*``, ``preset_12_*``; ``loop`` ``dither_pp_ps``.
     - ``dither_pp_ps`` 5.2, 1.6 ps at tt, slow (``loop``, schematic). The logic case with the hardware latency passes (``logic``).
   * - R6
     - Lock set at a clamp, a hang at 399, a false fail at the ``range_200`` edge.
     - high
     - Lock only while tracking away from both clamps; fail on a clamp held 16 cycles.
     - Logic cases ``fail_100MHz_fast``, ``clamp_48``, ``clamp_399``, ``no_lock_at_clamp``.
     - ``fail_100MHz_fast`` is a listed miss, because the fast line is 11.1 ns at N = 48 (``model``, fast, schematic); 12 always-on units (8.5 ns) passed it but broke the loop bench's search at fast and were taken back. The other cases pass (``logic``).
   * - R7
     - P's sharp entry and obuf's first stage each shortened the high time (4 % and 10 %).
     - high
     - obuf's first stage at a cell input's trip point; E replaces P (R14).
     - ``duty`` ``duty_pct``; ``benches/obuf_check.sp`` (rx and obuf alone).
     - rx and obuf: 50.41, 50.67, 50.38 % at tt, slow, fast (``make obuf-check``, schematic). ``duty_pct`` 50.08, 49.00, 49.48 % (``duty``, schematic).
   * - R8
     - A restart before the clock switch, or a switch during the search, ended at two periods.
     - high
     - Restart is a level that parks the code; the search starts when it clears.
     - Logic cases ``relock_*``, ``switch_during_search_*``; ``model`` relock rows.
     - The cases pass (``logic``, 36 cases, model tables from the schematic).
   * - R9
     - Reset released in the flops' recovery window left the state machine in no state.
     - medium
     - Two-flop reset synchroniser on ``ck4``; an unused state goes to search.
     - Logic cases ``reset_every_phase``, ``unused_state_to_search``, ``reset_x``.
     - The cases pass (``logic``, 36 cases, model tables from the schematic).
   * - R10
     - A write held 8 input cycles was gone before the synchroniser passed it.
     - high
     - Two-phase request and acknowledge, data held until acknowledged.
     - Logic cases ``writes_fast_writer``, ``writes_slow_writer``.
     - The cases pass (``logic``, 36 cases, model tables from the schematic).
   * - R11
     - 100 ps of code-bit skew moved an edge in flight by up to 90 ps across a carry.
     - medium
     - A 9-bit code register on ``ck4`` in each line.
     - ``reg`` bench (rows ``code_bit_skew``, ``code_capture``) on the drawn lines; ``loop`` ``carry_glitch_ps``.
     - Code-bit skew 21.7, 53.5 and 14.8 ps at tt, slow and fast with no code error (``reg``, extracted, ``signoff sim`` of the final register); 98.6 and 15.4 ps at slow and fast at −40 and 125 °C (``make reg-check``). Missed at slow. Carries: see R47.
   * - R12
     - Three sweeps of 448 codes a corner: CI of 25 to 85 minutes.
     - medium
     - Full sweep only in ``line``; model and loop fit from about 60 codes.
     - Wall time in every bench log; CI time in the README.
     - A whole transistor deck 1043 s for 428 ns at tt (``loop``, schematic). First whole CI run of revision 2 about 81 minutes on 8 cores, over the 30-minute aim (README). Open.
   * - R13
     - The triode bank's channel charge set a 0.4 pF node: 4.6 mW.
     - high
     - Unit sources at ``vdd``, switches below, MP1; a MOS node capacitor; no front end.
     - ``loop`` ``power_mw``; ``line`` ``fastest_ns``, ``search_start_ns`` at slow.
     - 152 µW a cell at tt (scratch run, schematic). ``power_mw`` 1.57 mW at tt after attempt 3 (``loop``, schematic), row open. Range met (``line``, schematic).
   * - R14
     - An entry cell P put a second quarter period in the strobe path; DQ needed a tuned cell a bit.
     - high
     - Restoring pair at each cell end; plain entry pair E; ``dqe`` plain.
     - ``duty`` ``dqs_dq_ps``; ``loop`` ``quarter_error_ps``.
     - ``dqs_dq_ps`` 23.9, 39.0, 23.1 ps at tt, slow, fast (``duty``, schematic). Strobe path and ``dqe`` within −17 to +66 ps of each other over five corners (scratch runs, schematic).
   * - R15
     - Tracking a 10 mV supply move in lock reached 8 same-sign majorities and set lol.
     - high
     - One majority a fresh word; a run of 128 fresh words, above the longest drift correction (79 steps at slow).
     - Logic cases ``drift_in_lock_keeps_lol_clear``, ``loss_of_lock_on_large_step``.
     - Run of 128 fresh words. ``drift_in_lock_keeps_lol_clear`` and ``loss_of_lock_on_large_step`` pass (``logic``, model tables from the schematic).
   * - R16
     - Sticky lol had no defined clear.
     - high
     - lol clears by writing 1 while restart is clear; a restart clears fail.
     - Logic case ``lol_clear_rule``; relock cases read lol 0 before each switch.
     - ``lol_clear_rule`` and the relock cases pass (``logic``, model tables from the schematic).
   * - R17
     - Off branches charged ``out`` through their unit sources, shrinking the code span.
     - medium
     - Sources at ``vdd``, an off branch isolated by its switch; unit gates stay on ``vbp``.
     - ``line`` ``dn_ratio`` at 200 and 400 MHz; row ``range_200`` at fast.
     - ``dn_ratio_400`` 1.14, 0.95, 1.27 at tt, slow, fast (``line``, schematic).
   * - R18
     - One width error for 16 units broke σ_cell at the fast corner's low lock codes.
     - high
     - Unit width, length and units an instance chosen together.
     - ``match`` at fast, 30 samples, σ of one cell printed.
     - As R4 (``match``, tt, schematic). Open.
   * - R19
     - Eight ``dqe`` and the obuf taper left the power budget about 0.25 mW low.
     - high
     - Budgets from each block's nodes; ``dqe`` copies scaled down.
     - ``loop`` ``power_mw`` with eight ``dqe`` toggling and each block's current.
     - Eight ``dqe`` in the transistor run, 0.16 mW at tt (``loop``, schematic). Power open (R13).
   * - R20
     - Cold slow end: at ss, 1.14 V, −40 °C the search locked at two periods.
     - high
     - rppd bias; resistor and diode set for both temperature ends.
     - ``line`` ``search_start_cold_ns``; ``model`` ``one_period_misses``.
     - ``search_start_cold_ns`` 2.15 ns at slow, −40 °C (``line``, schematic), met. ``slowest_hot_ns`` 9.81 ns at fast, 125 °C (``line``, schematic).
   * - R21
     - The line bench alone would take about an hour a corner.
     - medium
     - Each code held for its own delay and a margin; one deck a band in parallel.
     - Wall time in the ``line`` log; CI time in the README.
     - A whole transistor deck 1043 s for 428 ns at tt (``loop``, schematic). CI time is in the README.
   * - R22
     - ``make behav`` printed ``locked = 0`` and exited 0.
     - medium
     - The step fails unless locked, fail low, and the settled code within 3 units of the line's one-period code.
     - ``make behav`` (``benches/behav/check.py``) in CI.
     - Passes, settled code 179.5 against 180 (``make behav``, behavioural blocks).
   * - R23
     - One write of enable and preset-go from the disabled state dropped the preset.
     - medium
     - The next state is chosen from the enable bit being written.
     - Logic case ``enable_with_preset_from_idle``.
     - The cases pass (``logic``, 36 cases, model tables from the schematic).
   * - R24
     - The PD, divider and buffer benches ran nowhere; the crossings were not listed.
     - medium
     - ``make blocks``; the PD's figures as signoff benches ``pd`` and ``pd_chain``; crossings in ``signoff/pending``.
     - ``make blocks``; ``pd``, ``pd_chain`` in ``signoff run``.
     - Block benches are make targets. ``pd`` and ``pd_chain`` are sign-off benches (2.7 to 3.6 and 1.1 to 1.4 min a corner). Crossings are listed as pending.
   * - R25
     - The pending reason for ``reset_x`` was false.
     - low
     - The ``logic`` bench prints ``x_after_reset`` from the Icarus test.
     - ``logic`` ``x_after_reset``.
     - ``x_after_reset`` = 0 (``logic``).
   * - R26
     - A reset of the logic alone with the request at 1 took a spurious write.
     - medium
     - After reset the acknowledge is loaded from the synchronised request.
     - Logic cases ``reset_with_request_high``, ``write_soon_after_reset``.
     - The cases pass (``logic``, 36 cases, model tables from the schematic).
   * - R27
     - A regeneration constant near 185 ps, read from the first cut's figures, left skews under 0.015 ps unresolved at precharge.
     - high
     - Cross pair 2u and 1.5u; NMOS-heavy set inverters into a NOR latch (constant 56 to 37 ps, tt).
     - ``benches/pd_check.sp`` (``pd``): ``retime_errors``, ``resolve_max_ps`` at ±0.01 to ±0.1 ps.
     - 0 of 8 decisions invalid at the retiming edge at ±0.01 to ±0.1 ps, slowest 350, 451, 292 ps, at tt, slow, fast (``pd``, schematic).
   * - R28
     - The restoring pair was in neither the study's delays nor its power.
     - high
     - Whole cells with their pairs in every stage run; the pair counted in the cell's power.
     - ``line`` ``search_start_cold_ns``, ``slowest_hot_ns``; ``loop`` ``power_mw``.
     - ``power_mw`` 1.57 mW at tt (``loop``, schematic, attempt 3, L as obuf's first stage): master 0.67, obuf 0.36, slave 0.20, dqe 0.16, pd 0.10, rx 0.07, div4 0.02 mW. Row open. Range met (``line``, as R20).
   * - R29
     - At 400 MHz rise and fall parted by about 150 ps a cell.
     - high
     - Completion PMOS from ``vdd`` to y, gated by the following stage.
     - ``duty`` S rise and fall; ``line`` ``rise_fall_ps``; ``loop`` ``quarter_error_fall_ps``.
     - ``rise_fall_ps`` as R2 (open at tt). Duty 50.08, 49.00, 49.48 % at tt, slow, fast (``duty``, schematic), met.
   * - R30
     - Delays from a slow stepped sweep were 15 to 30 % above the 400 MHz delays.
     - high
     - Model codes and range figures measured with the line clocked near its own rate.
     - ``model`` and ``line`` clock each code near its rate; ``model`` prints the transistor 400 MHz lock code beside the table's; ``line`` ``slowest_ns``.
     - Lock code at 400 MHz 181, 232, 156 at tt, slow, fast on the line, the same in the table (``model``, schematic). ``slowest_ns`` is taken from one edge through the quiet line, because N = 48 does not pass 200 MHz.
   * - R31
     - The loop figures were taken on a moving code before ``lock`` could rise; a loop that never locked would pass them.
     - high
     - The transistor run stops 18 input cycles after ``lock`` rises; quarter errors, dither and power are taken over the last 16 cycles with ``lock`` high and ``fail`` low; a run that does not lock fails the bench.
     - ``loop`` ``ref_lock_cycle`` and the in-lock window; ``tests/test_loopfig.py``.
     - Locked 37, 36 and 40 ck4 cycles after the preset at tt, slow, fast; quarter error −11.5, −10.6, −11.8 ps over the 16 cycles in lock (``loop``, extracted, clean-clone CI run of 2026-12-23). Met.
   * - R32
     - ``settle_error_pct`` turned a one-code offset of the lock point into settling time on a 14-cycle base.
     - medium
     - Both runs and the model start from the 12-unit preset; each trajectory is measured against its own final code; the offset of the final codes is a project row (≤ 2 units); ``vbp`` is recorded.
     - ``loop`` ``settle_error_pct``, ``settle_offset_units``, ``vbp_drift_mv``.
     - 4.0, 4.17 and 17.4 % at tt, slow, fast, final codes 1, 0.5 and 0 units apart, ``vbp`` drift 0.83, 1.68, 0.47 mV (``loop``, extracted, clean-clone CI run of 2026-12-23; at fast the loop bench's table now keeps every band falling, design failures 2.6.16). Met.
   * - R33
     - One search rung without an output edge voided every loop row.
     - medium
     - A rung without an edge adds no point; the bench fails only when no rung brackets one period.
     - ``tests/test_loop_ladder.py`` (stubbed decks); ``loop`` at fast with the always-on leg.
     - Unit tests pass. The run with the always-on leg is not made yet (the leg is not back).
   * - R34
     - The detector decks copied a stale cell input and tap wire; the line decks lacked the top's ``cw_*`` wires.
     - medium
     - Decks take the top's instances and wires, or the netlist's own subcircuits.
     - ``pd``, ``pd_chain``, ``line``.
     - ``pd`` offset −0.22, −1.49, +0.52 ps and late window 1168, 1112, 1223 ps on the master's own taps; ``pd_chain`` 0 wrong decisions and words; line lock codes 182, 232, 157 with the top's wires (tt, slow, fast, schematic, CI run of 2026-12-23). Met.
   * - R35
     - Model rows could pass on codes that the line cannot run, the band fit standing in.
     - medium
     - Project rows ``line_codes_lost`` and ``standin_points`` at 0; each table point carries its clock period; a loss at a guessed rate is no longer counted as a loss at the code's own rate.
     - ``model`` at three corners; ``tests/test_linefit.py``.
     - 0 and 0 at tt, slow, fast (``model``, schematic, CI run of 2026-12-23). Under the planted c6 fault at slow, 2 codes lost and 5 stand-ins (``model``, scratch copy).
   * - R36
     - One period within a unit of a clamp: the code dithers and lock, fail and lol stay 0 for 5,000 cycles.
     - high
     - A push is a majority toward a clamp taken at the clamp or one unit from it; the count holds while the code stays within two units of the clamp, and the 16th push sets fail (``rtl/loop_fsm.sv``, ``rtl/code_step.sv``).
     - Logic cases ``verdict_at_clamp_48``, ``verdict_at_clamp_399`` (fail within 200 ``ck4`` cycles) and ``lock_beside_clamps``.
     - Fail after 115 cycles (fast table, 207.00 MHz, one period at N = 48.5) and 116 cycles (slow table, 447.12 MHz, N = 398.5); one period at N = 49.5 and 397.5 locks (``logic``, extracted tables, ``signoff sim`` of 2026-12-24). Before the repair no verdict in 5,000 cycles. Met.
   * - R37
     - A line already past one period at the first rung locks at two periods.
     - high
     - ``search_start_cold`` stays the guard with its margin on the drawn master; a harmonic check is not made.
     - ``line`` ``search_start_cold_ns``; ``mline`` on the drawn master.
     - ``search_start_cold_ns`` 2.166 ns (``line``, slow at −40 °C, schematic, CI run of 2026-12-23). On the drawn master, 2.418 ns at slow and −40 °C (``mline``, extracted, ``signoff sim``, outside CI).
   * - R38
     - The model's late window was a fixed time where the detector gives about half a period.
     - medium
     - The model bench also chirps a line shorter than half a period across its turn near 5 ns; the tables carry both windows with their periods, and the model takes the window linear in the period.
     - ``model`` printing both windows; ``tests/test_linefit.py``, ``tests/test_line_model.py``; logic case ``switch_400_200_without_request``.
     - Windows ≥ 1522 ps at 2.364 ns and 2416 ps at 5.086 ns (tt), 1297 ps at 2.525 ns and 2408 ps at 4.620 ns (slow), ≥ 1234 ps at 2.718 ns and 2352 ps at 4.916 ns (fast); model rows unchanged (``model``, extracted, ``make tables`` of 2026-12-24). Without the restart the slow table runs to the 399 clamp with lol after 512 and fail after 786 cycles, the tt table walks down to one period of 200 MHz holding lock (``logic``). Met.
   * - R39
     - The CI's critical path was one serial loop bench on an oversubscribed machine: 84 to 148 minutes.
     - high
     - Settling run without the strobe path; strobe decks of 6 cycles; ``duty`` lock code from its strobe decks; line decks only at the corners that read them; chirps beside the table; one ngspice run a core across the machine (``model/slots.py``); short checks beside ``signoff run``.
     - Clean-clone ``.ci/run`` time in the README.
     - 3273 s (54.6 minutes) on 8 cores, a clean clone with an empty HOME, SIGNOFF OPEN for ``strobe`` and PASS for the drawn master and slave (2026-12-23, on the drawn lines; 3919 and 3379 s in ``make test`` for the two commits before, design failures 2.7.11). Met against 55 minutes by 27 s; the 30-minute aim is not reached.
   * - R40
     - E's 38 ps edge against a cell's 67 ps sets C1 and S apart from C2 to C4 (−4.6 ps mismatch mean).
     - medium
     - E is its own leaf (``xschem/entry.sch``): the pair's first inverter with the output inverter at 2.3/1.25 µm, drawn by one procedure for master and slave.
     - ``line`` rise and fall per cell; ``match`` mean.
     - C1 within 4 ps of C2 at tt, slow and fast (hand decks, schematic); ``rise_fall`` 10.4, 6.5, 13.9 ps at tt, slow, fast (``line``, schematic). On the drawn lines see R44 and R46.
   * - R41
     - ``vbp`` is shared across supply domains: 3 ps a mV of supply offset at a cell.
     - high
     - The master sinks one lane's bias current through a cascoded NMOS mirror (port ``ibias`` in place of ``vbp``); the slave's diode on its own supply gives its units their gate line. The chain's mismatch is 0.24 % of the unit current at 1σ (150 draws, tt, hand deck).
     - ``duty``: ``lane_supply_shift_ps`` with the slave's supply 10 mV below and above the master's; row ``lane_supply``.
     - ``lane_supply_shift_ps`` 12.1, 11.5 and 10.5 ps at tt, slow and fast against 7.5 ps (``duty``, extracted, whole ``signoff run`` of ``strobe.toml`` on this design before the register's last change, 2026-12-23); 6.4, 8.9 and 3.7 ps on the schematic. Listed as unmet.
   * - R42
     - Sixteen unit sources share one instance and one width error.
     - high
     - Four unit sources an instance in the schematic (vectored instances); drawn as devices of at most four fingers, each unit extracted as its own device.
     - ``match``.
     - ``quarter_mismatch`` −10.2 ± 29.3 ps at 3σ over 30 samples at the lock code, codes 100 to 108 (``match``, tt, extracted, clean-clone CI run of 2026-12-23); the earlier −6.5 ± 26.1 ps was taken about 32 units short of one period (design failures 2.3.7); −5.6 ± 30.0 ps on the schematic. That run gave each merged set one size draw; with a draw a unit, −10.1 ± 26.6 ps (R50). Open.
   * - R43
     - Sensing stages called copies are unlike; rise against fall moves with skew.
     - medium
     - Comments that hold: the pair's MPS and MP1 are not copies (an exact copy leaves about −60 ps of rise against fall); MP1's drop at the next trip is 89 and 61 mV (stages B and A, tt). The skewed corners stay with the crossings.
     - Crossings at sf and fs for ``rise_fall`` and ``duty``.
     - Not run yet (open).
   * - R44
     - The switches' stored charge puts the trip on a crawl (sensing mismatch about 11 ps).
     - medium
     - Switches at 0.07 µm a weight, node capacitor 2.8/1.7 µm, pair MP1 11.3 µm; on the drawn lines each branch node carries charge in proportion to its units (design failures, 2.9.8). The sensing's trip slope is not reworked yet.
     - ``match``, ``line``, ``loop`` ``power_mw``.
     - Fine code monotonic at tt, slow and fast on the drawn lines; ``fine_step_200`` 39.9, 28.8 and 43.2 ps (``line``, extracted, whole ``signoff run`` of ``strobe.toml`` on this design before the register's last change, 2026-12-23): the y node's drawn charge now shortens the curve (design failures, 2.9.9). Open.
   * - R45
     - The bias settles 2 to 3 µs after the supply.
     - medium
     - The datasheet's power-up sequence (section 6.0) holds the resets 4 µs from the start of the supply ramp and starts reads at 8 µs, since the lane's bias is the slower; project rows ``vbp_settle`` (≤ 4 µs) and ``lane_settle`` (≤ 8 µs).
     - ``startup`` (supply ramp, extracted master and slave) at every corner; the model's lock time from the settled point.
     - ``vbp`` within 1 mV at 2.03, 2.70 and 1.57 µs, the lane's ``ibias`` at 5.08, 6.40 and 4.47 µs at tt, slow and fast (``startup``, extracted, ``signoff sim``, 2026-12-24); lock 1.60 and 1.50 µs after the release at tt and slow at 200 MHz (model).
   * - R46
     - Drawn lines have less range margin than extraction takes; finger widths off grid; a snaked rppd.
     - medium
     - The rppd as four 39.5 µm segments in the schematic and the layout; finger widths on the 5 nm grid; the node capacitor as the trim.
     - ``line`` and ``mline`` on the extracted master at slow and slow-cold.
     - ``range_400`` 1.59, 2.24 and 1.15 ns and ``search_start_cold`` 2.19 ns (``line``, extracted, whole ``signoff run`` of ``strobe.toml`` on this design before the register's last change, 2026-12-23): 10 % margin at slow. The node capacitor is not trimmed; a trial at 2.8/2.3 µm (not taken) raised the fast lock codes from 82 to 112 and would likely cost ``range_400`` at slow.
   * - R47
     - A code step across a carry moves the slave's edge in flight by up to 84 ps.
     - high
     - The slaves take the master's code only in a window the controller grants (``upd_req``, ``upd_ack``, ``scode``); the request falls two ``ck4`` edges after the load (datasheet, section 6.2).
     - ``loop`` carry run, row ``carry_glitch``.
     - ``carry_glitch_ps`` 1.18, 0.835 and 1.87 ps at tt, slow and fast (``loop`` carry run, extracted, clean-clone CI run of 2026-12-23). Met.
   * - R48
     - The drawn stage shares y's wire and the straps into the starved node when MP1 opens; one cell's a falls from 151 to 46 ns·unit and the fast line at N = 48 stays under 5 ns.
     - high
     - Open. A trial layout split the input PMOS per row, stacked with the row's switch (design failures, 2.9.15): the curve returned at every corner, but the fine code reversed at 49 to 303 codes in three arrangements of the smallest rows' input devices, because the straps' charge passes the input devices faster than the units deliver theirs. Not taken. Netlist studies of the same extraction (design failures, 2.9.16): straps at 0.3 and 0.15 of their charge keep the range but leave 43 to 46 reversals where the smallest rows' shared node floats; the switch on the output side of the input device cuts them to 16 to 22, at the floor-sized branches' carries, and slows the top end (``search_start`` 2.0 ns at tt). Next: every branch of identical drawn instances.
     - ``line`` at tt, slow and fast on the trial layout.
     - Trial, first arrangement: ``range_200`` 7.33 ns and ``slowest_hot`` 6.57 ns at fast, ``search_start`` 2.35 ns at slow, ``fine_monotonic`` 117, 119 and 111 (``line``, extracted, trial layout, ``signoff sim``, 2026-12-24). Studies: the switch on the output side with straps at 0.3, ``fine_reversals`` 22 and 16 at tt and fast, ``search_start`` 2.00 ns at tt (``line``, edited extraction, ``signoff sim``, 2026-12-24). The design keeps 4.88 and 3.65 ns at fast (CI run of 2026-12-23).
   * - R50
     - The mismatch bench gave a merged branch of 96 or 192 units one width and length draw, which undid R42.
     - medium
     - ``layout/merge.py`` writes each set of parallel units through a subcircuit that divides the kit's width and length sigmas by √units for the kit's card inside it (design failures, 2.3.8). The cell outputs n1 to n3, tap4 and sout are drawn as one net class: tap4 and sout run into a copy of the next cell's foot (``foot`` in ``layout/tuned.tcl``), L's input pair where the next cell's sits, sout with the detector share (design failures, 2.3.9).
     - ``benches/unit_draws.py`` (one m = 48 device against 48 devices, 200 copies); ``tests/test_merge.py``; ``layout/wirecap.py`` on the flat extraction (``tests/test_wirecap.py``); ``match``.
     - Current spread 0.655 % for the units subcircuit against 0.669 % for 48 separate units and 3.07 % for one m = 48 device (``unit_draws``, tt, seed 11). Wire on n1 to n3 23.8 to 24.0 fF, tap4 20.9 fF and 23.9 fF with the top's route to the detector, sout 23.8 fF, from 15.3 and 14.1 fF (flat extraction of ``make layout``, 2026-12-24). ``quarter_mismatch`` 2.8 ± 29.6 ps at 3σ over 30 samples (``match``, tt, extracted, clean-clone CI of 2026-12-24; 2.9 ± 29.5 ps, codes 101 to 107, in ``signoff sim`` of the same day), from −10.1 ± 26.6 ps (codes 100 to 106) before the net class and −10.2 ± 29.3 ps on one draw a set (a deck's CPU time within 2 %); the spread alone exceeds ±20 ps. DRC and LVS pass on both blocks. Open.
   * - R51
     - ``sduty`` judged the drawn slave at N = 182, the schematic's tt lock code, at every corner; the drawn master locks at 103, 208 and 78 at tt, slow and fast.
     - medium
     - ``sduty`` finds each corner's 400 MHz lock code on the drawn master (merged extraction, receiver and detector around it) with the duty bench's search from the corner table's guess (``bracket_lock`` in ``benches/line.py``), and runs the slave deck there.
     - ``sduty`` (``signoff/slave.toml``, row ``duty_drawn``) at tt, slow and fast; ``tests/test_lock_search.py``.
     - ``duty_drawn`` 49.7, 47.7 and 49.2 % at codes 103, 208 and 78 (``sduty``, tt, slow, fast, slave extracted, ``signoff sim``, 2026-12-24), against 48.7, 47.9 and 49.1 % at N = 182 (CI run of 2026-12-23). Met.
   * - R52
     - After a switch from 400 to 200 MHz lock rose while ``scode`` held the 400 MHz code, and nothing told the controller; ``upd_req`` rose in the search too, and a logic reset set ``scode`` to 368 with no request or grant.
     - medium
     - Updates requested only in tracking, a request not yet granted withdrawn when tracking ends, and ``scode`` loaded only in tracking; ``scode`` and the handshake reset by the power-on reset ``por_n`` alone; lane ready (status bit 6, port ``lane_ready``) rises in lock, with no request pending and the codes within two units, once a window has loaded ``scode`` in this lock or ``scode`` has equalled ``code`` with no request pending, and holds while the code stays within two units; the clock-switch sequence waits for it (datasheet, sections 6.1 to 6.3; design failures 2.11.4).
     - Logic cases ``lane_switch_400_200_grants_after_lock``, ``lane_switch_200_400_grants_after_lock``, ``lane_switch_400_200_grants_at_once``, ``lane_switch_200_400_grants_at_once``, ``lane_reset_during_read`` and ``lane_drift_without_grant``; the ``d_cosim`` smoke deck's request and lane-ready checks.
     - Four of the six cases pass; the two with every request granted at once are listed misses, since the lane takes the new code in tracking before lock and the case counts a change of ``scode`` after lock (logic bench, 46 cases, 7 failures, ``signoff sim`` of ``logic``, 2026-12-24; design failures 2.11.4). The transistor ``loop`` run gets lane ready at every corner (clean-clone CI of 2026-12-24: ``lock_all``, ``quarter_error`` 0.79, 4.30 and −8.04 ps at tt, slow and fast). On trial builds without one part of the fix each (not committed) the request ungated fails five of the six, ``scode`` on the logic reset fails ``lane_reset_during_read``, lane ready taken as lock fails all six, and lane ready held without the two-unit test fails ``lane_drift_without_grant``. Open for the two listed cases.
   * - R54
     - ``make loop`` on a fresh clone stopped after 14 s: ``signoff sim`` needs the drawn master's extraction, which only ``make layout`` writes.
     - medium
     - ``make all`` builds the netlists, the logic and the drawn lines; ``loop``, ``test``, ``signoff``, ``tables``, ``carry`` and the bench targets depend on it, and ``.ci/run`` builds through it.
     - ``make loop`` and ``.ci/run`` on a clean clone.
     - ``make loop`` run on this tree after the change (README, section 3); the clean-clone CI builds through ``make all``.
   * - R55
     - The line model's a + b/N band fit missed the measured extracted curve by up to 288 ps in band 1; the model locked 400 MHz at 100 to 101 at tt against 103 to 104 on transistors.
     - medium
     - The table runs through every measured code of a band (D·N linear in N between neighbours) and keeps the band fit only beyond the band's outer measured codes, joined at the outer code. Project row ``table_residual``: the worst miss at an inner measured code held out, in fine steps of the line there, against one step. ``make tables`` copies every corner's table and fails at the end when a row misses.
     - ``model`` ``table_residual_steps`` at tt, slow and fast; unit tests ``tests/test_line_model.py`` (``Table``).
     - ``table_residual_steps`` 0.986, 0.701 and 1.035 at tt, slow and fast (19.9, 48.1 and 23.8 ps at most, in band 1); lock code at 400 MHz 103, 207 and 78, transistors 103, 209 and 78 (``model``, extracted, ``make tables`` of 2026-12-24). Missed at fast, in band 2 (5 to 8 measured codes). ``make unit`` passes; ``make logic-bench`` 37 cases, the four listed misses.
   * - R56
     - The fitted tables said "netlist": "schematic" though the ``model`` bench fits them on the extracted master.
     - low
     - ``linefit`` reads the master's kind from the netlist that ``signoff`` hands the bench (flat with wire capacitors: extracted; instantiating its own subcircuits: schematic) and writes it into the table and its ``generated`` text; the loop bench's own table takes the same label.
     - Unit tests ``tests/test_linefit.py`` (``NetlistKind``, ``Flow``): a table measured on an extraction says extracted, on a schematic says schematic; an unclear or missing netlist fails before any deck.
     - The refit tables say extracted at tt, slow and fast (``model``, ``make tables`` of 2026-12-24); ``netlist_kind`` reads schematic on the cells that ``signoff sim --schematic`` wrote for ``reg`` at tt. Tests pass.
   * - Second reading, case 1
     - Ordinary tracking after a 10 mV supply move set lol (held; entered as R15).
     - high
     - As R15.
     - As R15.
     - As R15 (fixed).
   * - Second reading, case 2
     - Eight DQ paths toggling were outside the 1.5 mW budget (held; entered as R19 with R14).
     - high
     - As R19 and R14.
     - As R19.
     - ``dqe`` built and in the power figure (R19, R14). Power open.
   * - Second reading, case 3
     - Sticky lol had no way to clear (held; entered as R16).
     - high
     - As R16.
     - As R16.
     - As R16 (fixed).
