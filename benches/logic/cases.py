# ----------------------------------------------------------------------------------------------------
# cases.py  Logic bench cases around the line model
# ----------------------------------------------------------------------------------------------------
import json
import os
import pathlib
import re

import cocotb
from cocotb.triggers import Timer

from model import codes
from model.line import Line, load_table
from model.loopsim import (CODE_COARSE, CODE_FINE, CONTROL, ENABLE, FAIL, IDLE, LOCK_HORIZON, LOL_BIT, PARK,
                           PRESET_COARSE, PRESET_FINE, PRESET_GO, RESTART, SEARCH, SLEW, STATUS, Loop,
                           lock_from_reset)

OUT = pathlib.Path(os.environ.get("LOGIC_OUT", "."))
TABLES = json.loads(os.environ.get("LOGIC_TABLES", "{}"))


def line(corner="tt"):
    return Line(load_table(TABLES[corner]))


class Checks:
    def __init__(self, dut):
        self.log = dut._log
        self.failed = []

    def __call__(self, ok, what):
        if not ok:
            self.failed.append(what)
            self.log.error(f"check failed: {what}")

    def note(self, text):
        self.log.info(text)

    def done(self):
        assert not self.failed, "; ".join(self.failed)


async def watch(loop, k, check=None):
    """k cycles; returns (lo N, hi N, lock ever, fail ever, lol ever)."""
    lo, hi, locked, failed, lol = 999, 0, False, False, False
    for _ in range(k):
        await loop.cycles(1)
        n = loop.n()
        lo, hi = min(lo, n), max(hi, n)
        locked |= bool(loop.lock)
        failed |= bool(loop.fail)
        lol |= bool(loop.lol)
        if check is not None:
            check(loop)
    return lo, hi, locked, failed, lol


async def locked_at_one_period(loop, c, mhz, what):
    us, one = await lock_from_reset(loop, mhz)
    c(us is not None, f"{what}: lock from reset")
    c(one, f"{what}: lock at one period (N = {loop.n()}, table {loop.line.lock_code(loop.period_ns)})")
    c.note(f"{what}: {mhz:.0f} MHz, lock after {us} us at N = {loop.n()}")
    return us


async def hold_lock(loop, c, k, what, lol0=0):
    lo, hi, _, failed, _ = await watch(loop, k)
    c(hi - lo <= 1, f"{what}: dither of two codes (N {lo}..{hi})")
    c(loop.lock == 1 and not failed, f"{what}: lock held, no fail")
    c(loop.lol == lol0, f"{what}: lol {lol0}")


# ---- reset
def unknown_bits(dut):
    bits = 0
    for sig in (dut.code, dut.scode, dut.upd_req, dut.lock, dut.lol, dut.fail, dut.lane_ready, dut.state, dut.wack,
                dut.rdata):
        bits += sum(ch in "xXzZ" for ch in str(sig.value))
    return bits


@cocotb.test()
async def reset_x(dut):
    """Icarus reset test: no unknown output bit after reset."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    count = 0
    await loop.reset(settle=1)
    for _ in range(16):
        for addr in range(8):
            dut.raddr.value = addr
            await Timer(1, unit="ps")
            count += unknown_bits(dut)
        await loop.cycles(1)
    dut.raddr.value = STATUS
    (OUT / "x_after_reset.json").write_text(json.dumps({"x_after_reset": count}))
    c(count == 0, f"{count} unknown output bits after reset")
    loop.stop()
    c.done()


@cocotb.test()
async def reset_every_phase(dut):
    """R9: release at eight phases of ck4 and on both sides of its edge."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    ck4_ps = round(4e3 * loop.period_ns)
    phases = [1, ck4_ps // 2 - 1, ck4_ps // 2 + 1, ck4_ps - 1] + [ck4_ps * k // 8 + 3 for k in range(8)]
    firsts = set()
    for ph in phases:
        await loop.reset(phase_ps=ph, settle=0)
        start, first = loop.cycle, None
        for _ in range(12):
            await loop.cycles(1)
            c(unknown_bits(dut) == 0, f"phase {ph} ps: no unknown output")
            if first is None and loop.n() != 368:
                first = loop.cycle - start
        c(loop.state == SEARCH, f"phase {ph} ps: searching")
        firsts.add(first)
    c.note(f"first ladder step {sorted(firsts)} edges after release")
    c(len(firsts) == 1 and None not in firsts, "one ladder timing at every phase")
    loop.stop()
    c.done()


@cocotb.test()
async def unused_state_to_search(dut):
    """R9: an unused state goes to search from the first code."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    await locked_at_one_period(loop, c, 400.0, "first lock")
    for s in (6, 7):
        await Timer(round(1e3 * loop.period_ns), unit="ps")
        dut.u_fsm.st.value = s
        await loop.cycles(1)
        c(loop.state == SEARCH and loop.n() == 368, f"state {s}: search from 368")
        took = await loop.until_lock()
        c(took is not None and loop.at_one_period(), f"state {s}: lock again at one period")
    loop.stop()
    c.done()


# ---- search and tracking
async def search_case(dut, corner, mhz, window_frac=None, extra=0):
    c = Checks(dut)
    loop = Loop(dut, line(corner), mhz, extra=extra)
    loop.window_frac = window_frac
    await locked_at_one_period(loop, c, mhz, f"{corner}")
    await hold_lock(loop, c, 64, "after lock")
    loop.stop()
    c.done()


@cocotb.test()
async def search_200_tt(dut):
    await search_case(dut, "tt", 200.0)


@cocotb.test()
async def search_400_tt(dut):
    await search_case(dut, "tt", 400.0)


@cocotb.test()
async def search_400_slow(dut):
    await search_case(dut, "slow", 400.0)


@cocotb.test()
async def search_200_fast(dut):
    await search_case(dut, "fast", 200.0)


@cocotb.test()
async def window_03T_400(dut):
    """R3: a late window of 0.3 T."""
    await search_case(dut, "slow", 400.0, window_frac=0.3)


@cocotb.test()
async def window_03T_200(dut):
    """R3: a late window of 0.3 T."""
    await search_case(dut, "fast", 200.0, window_frac=0.3)


@cocotb.test()
async def latency_plus_one_input_cycle(dut):
    """R5: one input cycle more than the detector's latency still locks with two codes."""
    await search_case(dut, "tt", 400.0, extra=1)


@cocotb.test()
async def latency_dither(dut):
    """R5: at the hardware's latency a step waits for a word wholly under the code."""
    c = Checks(dut)
    loop = Loop(dut, line("slow"), 400.0)
    await locked_at_one_period(loop, c, 400.0, "slow")
    last, gaps = loop.n(), []
    since = None
    for _ in range(200):
        await loop.cycles(1)
        if since is not None:
            since += 1
        if loop.n() != last:
            if since is not None:
                gaps.append(since)
            since, last = 0, loop.n()
    c.note(f"cycles between steps in lock: {sorted(set(gaps))}")
    c(bool(gaps) and min(gaps) >= 4, "steps in lock at least 4 ck4 cycles apart")
    c(loop.lock == 1, "lock held")
    loop.stop()
    c.done()


async def sweep(dut, corner, window_frac=None):
    c = Checks(dut)
    loop = Loop(dut, line(corner), 200.0)
    loop.window_frac = window_frac
    misses = []
    for k in range(21):
        mhz = 200.0 + 10.0 * k
        us, one = await lock_from_reset(loop, mhz)
        if us is None or not one:
            misses.append(f"{mhz:.0f} MHz N = {loop.n()}")
    c.note(f"{corner}: {len(misses)} of 21 inputs miss one period {misses}")
    c(not misses, f"{corner}: one period at every input ({misses})")
    loop.stop()
    c.done()


@cocotb.test()
async def one_period_sweep_tt(dut):
    await sweep(dut, "tt")


@cocotb.test()
async def one_period_sweep_slow(dut):
    await sweep(dut, "slow")


@cocotb.test()
async def one_period_sweep_fast(dut):
    await sweep(dut, "fast")


@cocotb.test()
async def one_period_sweep_slow_03T(dut):
    """R3: the sweep with a late window of 0.3 T."""
    await sweep(dut, "slow", window_frac=0.3)


async def preset_case(dut, offset):
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    target = loop.line.lock_code(2.5)
    await loop.reset()
    await loop.preset(target + offset)
    c(loop.n() == target + offset and loop.state == SLEW, "preset taken, tracking at once")
    states, trace = set(), [loop.n()]
    for _ in range(400):
        if loop.lock:
            break
        await loop.cycles(1)
        states.add(loop.state)
        trace.append(loop.n())
    moves = [b - a for a, b in zip(trace, trace[1:])]
    first = next(k for k, m in enumerate(moves) if m)
    c(all(m == moves[first] for m in moves[first:first + 8]), "full rate until the first reversal (R5)")
    c(moves[first] == (1 if offset < 0 else -1), "first step toward lock")
    c(loop.lock == 1 and loop.at_one_period(), f"lock at one period from {offset:+d} units")
    c(SEARCH not in states, "no search")
    await hold_lock(loop, c, 32, "after preset lock")
    loop.stop()
    c.done()


@cocotb.test()
async def preset_12_below(dut):
    await preset_case(dut, -12)


@cocotb.test()
async def preset_12_above(dut):
    await preset_case(dut, 12)


# ---- fail and clamps
@cocotb.test()
async def fail_100MHz_fast(dut):
    """100 MHz at the fast corner: no code reaches one period, the search ends in fail."""
    c = Checks(dut)
    loop = Loop(dut, line("fast"), 100.0)
    slowest = loop.line.delay_ns(1, 0)
    c.note(f"fast line at N = 48: {slowest:.2f} ns against a 10 ns period")
    c(slowest < 10.0, f"the fast line stays under one 100 MHz period ({slowest:.2f} ns at N = 48)")
    await loop.reset(settle=1)
    _, _, locked, _, _ = await watch(loop, 120)
    c(loop.fail == 1 and loop.state == FAIL and loop.n() == 368, "fail, code parked at (7,32)")
    c(not locked, "lock never set")
    await loop.write(CONTROL, ENABLE | RESTART)
    c(loop.fail == 0 and loop.state == PARK and loop.lol == 1, "restart clears fail, parks, lol 1")
    await loop.write(CONTROL, ENABLE)
    await loop.cycles(2)
    c(loop.state == SEARCH, "search after restart cleared")
    loop.stop()
    c.done()


@cocotb.test()
async def stuck_detector(dut):
    """A detector stuck late or stuck early ends in fail."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    for word, name in ((0xF, "late"), (0x0, "early")):
        loop.stuck = word
        await loop.reset(settle=1)
        _, _, locked, failed, _ = await watch(loop, 150)
        c(failed and loop.state == FAIL and loop.n() == 368, f"stuck {name}: fail, parked")
        c(not locked, f"stuck {name}: lock never set")
    loop.stuck = None
    loop.stop()
    c.done()


async def clamp_case(dut, corner, clamp, preset):
    c = Checks(dut)
    ln = line(corner)
    # input period past the clamp's reach: late at 399 by 0.3 ns, early at 48 by 1.5 ns
    if clamp == 399:
        period = ln.delay_ns(7, 63) - 0.3
    else:
        period = ln.delay_ns(1, 0) + 1.5
    loop = Loop(dut, ln, 1e3 / period)
    await loop.reset()
    await loop.preset(preset)
    reached = set()
    locked = False
    for _ in range(600):
        await loop.cycles(1)
        locked |= bool(loop.lock)
        if loop.fail:
            break
        reached.add(loop.n())
    c.note(f"{corner}, {loop.mhz:.1f} MHz from N = {preset}: N {min(reached)}..{max(reached)}")
    c(clamp in reached, f"code reached the clamp {clamp}")
    c(loop.fail == 1 and loop.n() == 368, "fail at the clamp, code parked")
    c(not locked, "no lock at a clamp")
    loop.stop()
    c.done()


@cocotb.test()
async def clamp_48(dut):
    """R6: a line under one period at 48 pushes into the lower clamp."""
    await clamp_case(dut, "fast", 48, 60)


@cocotb.test()
async def clamp_399(dut):
    """R6: a line over one period at 399 pushes into the upper clamp."""
    await clamp_case(dut, "slow", 399, 380)


# One period half a unit inside a clamp: the code dithers against it, and each dither period of about eight
# cycles brings one majority toward the clamp from the unit beside it. Sixteen such pushes end in fail.
VERDICT_CYCLES = 200


def between(ln, clamp, units):
    """Input period whose one period lies `units` inside the clamp, halfway between two codes."""
    slower = int(clamp + units if clamp == 48 else clamp - units)
    d = 0.5 * (ln.delay_of_n(slower) + ln.delay_of_n(slower + 1))
    return slower, d - ln.offset_ps * 1e-3


async def clamp_verdict_case(dut, corner, clamp, preset, cycles=VERDICT_CYCLES):
    c = Checks(dut)
    ln = line(corner)
    slower, period = between(ln, clamp, 0.5)
    c(ln.late(ln.delay_of_n(slower), period) and not ln.late(ln.delay_of_n(slower + 1), period),
      f"one period between N = {slower} and {slower + 1}")
    loop = Loop(dut, ln, 1e3 / period)
    await loop.reset()
    await loop.preset(preset)
    start, verdict, seen, locked, lol = loop.cycle, None, set(), False, False
    for _ in range(cycles):
        await loop.cycles(1)
        locked |= bool(loop.lock)
        lol |= bool(loop.lol)
        if loop.fail:
            verdict = loop.cycle - start
            break
        seen.add(loop.n())
    c.note(f"{corner}, {loop.mhz:.2f} MHz from N = {preset}: N {min(seen)}..{max(seen)}, fail after {verdict} "
           f"cycles, lock {int(locked)}, lol {int(lol)}")
    c(clamp in seen, f"the dither touched the clamp {clamp}")
    c(verdict is not None, f"fail within {cycles} ck4 cycles of the preset")
    c(loop.state == FAIL and loop.n() == 368, "code parked at (7,32)")
    c(not locked, "no lock at a clamp")
    loop.stop()
    c.done()


@cocotb.test()
async def verdict_at_clamp_48(dut):
    """R36: one period at N = 48.5 (fast table): fail within the stated count."""
    await clamp_verdict_case(dut, "fast", 48, 56)


@cocotb.test()
async def verdict_at_clamp_399(dut):
    """R36: one period at N = 398.5 (slow table): fail within the stated count."""
    await clamp_verdict_case(dut, "slow", 399, 390)


@cocotb.test()
async def lock_beside_clamps(dut):
    """R36: one period at N = 49.5 (fast) and 397.5 (slow), two codes clear of the clamp: lock, no fail."""
    c = Checks(dut)
    for corner, clamp, preset in (("fast", 48, 56), ("slow", 399, 390)):
        ln = line(corner)
        slower, period = between(ln, clamp, 1.5)
        loop = Loop(dut, ln, 1e3 / period)
        await loop.reset()
        await loop.preset(preset)
        _, _, _, failed, _ = await watch(loop, 400)
        c.note(f"{corner}, {loop.mhz:.2f} MHz: N = {loop.n()} after 400 cycles, lock {loop.lock}")
        c(not failed, f"{corner}: no fail two codes from the clamp {clamp}")
        c(loop.n() in (slower, slower + 1), f"{corner}: code at N = {slower} or {slower + 1}")
        await hold_lock(loop, c, 64, f"{corner}")
        loop.stop()
    c.done()


# ---- relock and lol
async def relock_case(dut, mhz_from, mhz_to, restart_first):
    c = Checks(dut)
    loop = Loop(dut, line("tt"), mhz_from)
    await locked_at_one_period(loop, c, mhz_from, "first lock")
    await loop.cycles(20)
    await loop.write(STATUS, LOL_BIT)
    c(not await loop.read(STATUS) & LOL_BIT, "lol read 0 before the switch")
    if not restart_first:
        loop.set_mhz(mhz_to)
        await loop.cycles(10)
    await loop.write(CONTROL, ENABLE | RESTART)
    status = await loop.read(STATUS)
    c(status & LOL_BIT and not status & 1, "restart: lol 1, lock 0 when acknowledged")
    await loop.cycles(2)
    c(loop.state == PARK and loop.n() == 368, "parked at 368")
    if restart_first:
        loop.set_mhz(mhz_to)
    _, _, locked, _, _ = await watch(loop, 10)
    c(loop.state == PARK and not locked and loop.lol, "parked while restart is set")
    await loop.write(CONTROL, ENABLE)
    took = await loop.until_lock()
    c(took is not None and loop.at_one_period(), f"relock at one period (N = {loop.n()})")
    c.note(f"{mhz_from:.0f} -> {mhz_to:.0f} MHz: relock {took} ck4 cycles after restart cleared")
    c(loop.lol == 1, "lol still 1 after relock")
    await loop.write(STATUS, LOL_BIT)
    c(loop.lol == 0 and loop.lock == 1, "lol cleared by writing 1, lock kept")
    loop.stop()
    c.done()


@cocotb.test()
async def relock_400_200_restart_first(dut):
    await relock_case(dut, 400.0, 200.0, True)


@cocotb.test()
async def relock_400_200_switch_first(dut):
    await relock_case(dut, 400.0, 200.0, False)


@cocotb.test()
async def relock_200_400_restart_first(dut):
    await relock_case(dut, 200.0, 400.0, True)


@cocotb.test()
async def relock_200_400_switch_first(dut):
    await relock_case(dut, 200.0, 400.0, False)


# A switch with no restart leaves the 400 MHz lock code, whose line lies near half the new period, where the
# detector's late window at 200 MHz decides the way. Read late, the code runs up: 128 steps of one sign set
# lol and the 399 clamp ends in fail. Read early, it walks down to one period of 200 MHz, holding lock.
SWITCH_CYCLES = 2000


@cocotb.test()
async def switch_400_200_without_request(dut):
    """R38: 400 to 200 MHz in lock without the restart: the verdict the window at 200 MHz gives, then a
    restart relocks at one period."""
    c = Checks(dut)
    for corner in ("tt", "slow"):
        loop = Loop(dut, line(corner), 400.0)
        await locked_at_one_period(loop, c, 400.0, corner)
        await loop.cycles(20)
        await loop.write(STATUS, LOL_BIT)
        n0, ln = loop.n(), loop.line
        readings = {ln.late(ln.delay_of_n(n), 5.0) for n in (n0 - 1, n0, n0 + 1)}
        c(len(readings) == 1, f"{corner}: one reading at 200 MHz over N = {n0 - 1}..{n0 + 1}")
        up = readings == {True}

        loop.set_mhz(200.0)
        start, lol_at, fail_at, top = loop.cycle, None, None, n0
        for _ in range(SWITCH_CYCLES):
            await loop.cycles(1)
            if loop.lol and lol_at is None:
                lol_at = loop.cycle - start
            if loop.fail:
                fail_at = loop.cycle - start
                break
            top = max(top, loop.n())
            if not up and loop.lock and loop.at_one_period():
                break
        held = ln.late(ln.delay_of_n(n0), 5.0, window_ps=ln.windows[0][1])
        c.note(f"{corner}: window {ln.window_ps(5.0):.0f} ps at 200 MHz against D = "
               f"{ln.delay_of_n(n0) * 1e3:.0f} ps at N = {n0}, read {'late' if up else 'early'} "
               f"({'late' if held else 'early'} with the 400 MHz window held): highest N {top}, lol after "
               f"{lol_at} and fail after {fail_at} cycles, lock {loop.lock} at N = {loop.n()} after "
               f"{loop.cycle - start} cycles")
        if up:
            c(top == 399, f"{corner}: code ran up to the clamp (highest N {top})")
            c(lol_at is not None and fail_at is not None and lol_at < fail_at,
              f"{corner}: lol, then fail within {SWITCH_CYCLES} cycles")
            c(loop.state == FAIL and loop.lock == 0, f"{corner}: failed, lock 0")
        else:
            c(fail_at is None and loop.lock == 1 and loop.at_one_period(),
              f"{corner}: lock at one period of 200 MHz within {SWITCH_CYCLES} cycles (N = {loop.n()})")
            await loop.cycles(32)
            await hold_lock(loop, c, 64, f"{corner} at 200 MHz", lol0=int(lol_at is not None))

        await loop.write(CONTROL, ENABLE | RESTART)
        await loop.write(CONTROL, ENABLE)
        took = await loop.until_lock()
        c(took is not None and loop.at_one_period() and not loop.fail,
          f"{corner}: restart relocks at one period of 200 MHz (N = {loop.n()})")
        loop.stop()
    c.done()


async def switch_in_search(dut, mhz_from, mhz_to):
    c = Checks(dut)
    loop = Loop(dut, line("tt"), mhz_from)
    await locked_at_one_period(loop, c, mhz_from, "first lock")
    await loop.write(CONTROL, ENABLE | RESTART)
    await loop.write(CONTROL, ENABLE)
    await loop.cycles(14)
    c(loop.state == SEARCH, "searching when the clock switches")
    loop.set_mhz(mhz_to)
    took = await loop.until_lock()
    c(took is not None and loop.at_one_period() and not loop.fail,
      f"lock at one period of the new clock (N = {loop.n()})")
    loop.stop()
    c.done()


@cocotb.test()
async def switch_during_search_400_200(dut):
    """R8: the clock switched while the search runs."""
    await switch_in_search(dut, 400.0, 200.0)


@cocotb.test()
async def switch_during_search_200_400(dut):
    """R8: the clock switched while the search runs."""
    await switch_in_search(dut, 200.0, 400.0)


@cocotb.test()
async def lol_clear_rule(dut):
    """R16: lol clears only by writing 1 while restart is clear; restart clears fail."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    await locked_at_one_period(loop, c, 400.0, "first lock")
    c(loop.lol == 0, "lol 0 after reset and lock")
    await loop.write(CONTROL, ENABLE | RESTART)
    c(loop.lol == 1, "restart sets lol")
    await loop.write(STATUS, LOL_BIT)
    c(await loop.read(STATUS) & LOL_BIT, "a clear while restart is set is ignored (read at once)")
    await watch(loop, 4, lambda lp: c(lp.lol == 1, "lol 1 while restart is set"))
    await loop.write(CONTROL, ENABLE)
    took = await loop.until_lock()
    c(took is not None, "relock")
    await loop.write(STATUS, 0x00)
    await loop.write(STATUS, 0xFD)
    await loop.cycles(2)
    c(loop.lol == 1, "writes without bit 1 leave lol set")
    await hold_lock(loop, c, 40, "locked with lol set", lol0=1)
    await loop.write(STATUS, LOL_BIT)
    c(loop.lol == 0, "write 1 clears lol")
    await hold_lock(loop, c, 40, "locked after the clear", lol0=0)
    loop.stop()
    c.done()


# ---- drift in lock (R15)
async def drift(loop, to_scale, cycles):
    start = loop.line.scale
    for k in range(1, cycles + 1):
        loop.line.scale = start + (to_scale - start) * k / cycles
        await loop.cycles(1)


@cocotb.test()
async def drift_in_lock_keeps_lol_clear(dut):
    """R15: 60 mV supply steps (14 % of the line delay) and temperature ramps, slow corner."""
    c = Checks(dut)
    loop = Loop(dut, line("slow"), 400.0)
    await locked_at_one_period(loop, c, 400.0, "slow")
    await loop.cycles(40)
    n0 = loop.n()
    seen = {"lol": False, "unlock": False}

    def mon(lp):
        if lp.lol and not seen["lol"]:
            c.note(f"lol set at N = {lp.n()}, scale {lp.line.scale:.3f}")
        seen["lol"] |= bool(lp.lol)
        seen["unlock"] |= not lp.lock

    # supply steps, then temperature ramps far faster than real ones
    for scale, ramp in ((1.14, 1), (1.0, 1), (0.88, 1), (1.0, 1), (1.10, 400), (0.92, 800)):
        t = loop.cycle
        await drift(loop, scale, ramp)
        mon(loop)
        await watch(loop, 320, mon)
        c.note(f"scale {scale:.2f} over {ramp} cycles: N {n0} -> {loop.n()} after {loop.cycle - t} cycles")
        c(loop.at_one_period(), f"scale {scale:.2f}: back at one period")
    c(not seen["lol"], "lol clear through the drifts")
    c(not seen["unlock"], "lock held through the drifts")
    loop.stop()
    c.done()


@cocotb.test()
async def loss_of_lock_on_large_step(dut):
    """R15: a step of the line beyond any drift in the ranges sets lol, and the loop recovers."""
    c = Checks(dut)
    loop = Loop(dut, line("slow"), 400.0)
    await locked_at_one_period(loop, c, 400.0, "slow")
    await loop.cycles(40)
    # A correction of 150 units, well past the 128-word run, toward a slower line where there is
    # room: a much faster line falls under the late window's reach and reads late.
    target = loop.n() + 150 if loop.n() + 150 <= 390 else loop.n() - 150
    loop.line.scale = loop.period_ns / loop.line.delay_of_n(target)
    c.note(f"line scaled by {loop.line.scale:.2f}: one period moves from N = {loop.n()} to {target}")
    _, _, _, _, lol = await watch(loop, 600)
    c(lol, "lol set by a step of 150 units")
    took = await loop.until_lock()
    c.note(f"after the step: N = {loop.n()}, lock {loop.lock}, state {loop.state}, "
           f"D - T = {(loop.line.delay_of_n(loop.n()) - loop.period_ns) * 1e3:.1f} ps")
    c(took is not None and loop.at_one_period(), "lock regained at one period")
    loop.line.scale = 1.0
    loop.stop()
    c.done()


# ---- registers
async def writes_case(dut, wclk_ns):
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    loop.wclk_ns = wclk_ns
    await loop.reset()
    for addr, data, back in ((PRESET_FINE, 0x2A, 0x2A), (PRESET_COARSE, 0x03, 0x03),
                             (CONTROL, 0x00, 0x00)):
        await loop.write(addr, data)
        c(await loop.read(addr) == back, f"register {addr} reads {back:#x}")
    await loop.cycles(1)
    c(loop.state == IDLE, "enable cleared: idle")
    await loop.write(CONTROL, PRESET_GO)
    await loop.cycles(1)
    c(loop.code() == (3, 42) and loop.state == IDLE, "manual code (3,42) held in idle")
    await loop.cycles(4)
    c(int(dut.upd_req.value) == 0, "no update request for a code set by hand in idle (R52)")
    c(await loop.read(CODE_FINE) == 42 and await loop.read(CODE_COARSE) == 3, "code read back")
    await loop.write(CONTROL, ENABLE)
    await loop.cycles(1)
    c(loop.state == SEARCH, "enable set: search")
    await loop.write(CONTROL, ENABLE | RESTART)
    c(loop.state == PARK, "restart taken")
    await loop.write(CONTROL, ENABLE)
    c.note(f"writer clock {wclk_ns} ns, ck4 {4 * loop.period_ns} ns: writes taken")
    loop.wclk_ns = 2.5
    loop.stop()
    c.done()


@cocotb.test()
async def writes_fast_writer(dut):
    """R10: a writer clock faster than ck4."""
    await writes_case(dut, 1.3)


@cocotb.test()
async def writes_slow_writer(dut):
    """R10: a writer clock slower than ck4."""
    await writes_case(dut, 37.0)


@cocotb.test()
async def enable_with_preset_from_idle(dut):
    """R23: one write of enable and preset-go from the disabled state tracks from the preset."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    await loop.reset()
    await loop.write(CONTROL, 0)
    await loop.cycles(2)
    c(loop.state == IDLE, "disabled: idle")
    target = loop.line.lock_code(2.5)
    coarse, fine = codes.split(target - 10)
    await loop.write(PRESET_FINE, fine)
    await loop.write(PRESET_COARSE, coarse)
    await loop.write(CONTROL, ENABLE | PRESET_GO)
    c(loop.code() == (coarse, fine) and loop.state == SLEW, "preset taken, tracking")
    states = set()
    for _ in range(200):
        await loop.cycles(1)
        states.add(loop.state)
        if loop.lock:
            break
    c(SEARCH not in states and IDLE not in states, f"no search, no idle (states {sorted(states)})")
    c(loop.lock == 1 and loop.at_one_period(), "lock at one period from the preset")
    loop.stop()
    c.done()


@cocotb.test()
async def reset_with_request_high(dut):
    """R26: a reset of the logic alone with the request left at 1 takes no write."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    await loop.reset()
    await loop.write(CONTROL, ENABLE | RESTART)
    c(int(dut.wreq.value) == 1 and loop.state == PARK, "last write: restart, request left at 1")
    dut.rst_n.value = 0
    await loop.cycles(3)
    await Timer(round(1.3e3 * loop.period_ns), unit="ps")
    dut.rst_n.value = 1
    await loop.cycles(12)
    c(await loop.read(CONTROL) == ENABLE, "control after reset: enable 1, restart 0")
    c(loop.state == SEARCH and loop.lol == 0, "searching, lol 0: no spurious restart")
    c(int(dut.wack.value) == 1, "wack loaded from the request")
    await loop.write(PRESET_FINE, 0x11)
    c(await loop.read(PRESET_FINE) == 0x11, "the next write is taken")
    loop.stop()
    c.done()


@cocotb.test()
async def write_soon_after_reset(dut):
    """R26: a write started four ck4 cycles after reset is released is taken."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    for wclk_ns in (1.3, 37.0):
        loop.wclk_ns = wclk_ns
        await loop.reset(settle=4)
        await loop.write(PRESET_FINE, 0x15)
        c(await loop.read(PRESET_FINE) == 0x15, f"writer clock {wclk_ns} ns: first write taken")
    loop.stop()
    c.done()


# ---- slave code updates
def guard_cycles():
    text = (pathlib.Path(__file__).resolve().parents[2] / "rtl" / "strobe_ctrl.sv").read_text()
    return int(re.search(r"parameter\s+int\s+GUARD\s*=\s*(\d+)", text).group(1))


async def controller(dut, grant, step_ps):
    """Raises the grant while the request is up and grants are on; drops it once the request falls."""
    while True:
        await Timer(step_ps, unit="ps")
        req = int(dut.upd_req.value)
        if req and grant["on"]:
            dut.upd_ack.value = 1
        elif not req:
            dut.upd_ack.value = 0


@cocotb.test()
async def slave_code_on_grant(dut):
    """The slave code moves only on a grant, never while no grant, and the request falls GUARD edges
    after the load."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    guard = guard_cycles()
    grant = {"on": False}
    ctrl = cocotb.start_soon(controller(dut, grant, 3300))
    state = {"scode": None, "code": None, "ack": 0, "req": 0, "load": None, "moves": 0, "falls": 0,
             "granted": None, "windows": []}

    def mon(lp):
        scode, code = int(dut.scode.value), int(dut.code.value)
        ack, req = int(dut.upd_ack.value), int(dut.upd_req.value)
        if state["scode"] is not None and scode != state["scode"]:
            state["moves"] += 1
            c(state["ack"] == 1, f"cycle {lp.cycle}: scode moved with the grant high on the edge before")
            c(scode == state["code"], f"cycle {lp.cycle}: scode took the code of the edge before")
            c(req == 1, f"cycle {lp.cycle}: request held over the load")
            state["load"] = lp.cycle
        if state["ack"] == 0 and ack == 1:
            state["granted"] = lp.cycle
        if state["req"] == 1 and req == 0:
            state["falls"] += 1
            c(state["load"] is not None and lp.cycle - state["load"] == guard,
              f"cycle {lp.cycle}: request fell {guard} edges after the load")
            if state["granted"] is not None:
                state["windows"].append(lp.cycle - state["granted"])
        if state["req"] == 0 and req == 1:
            c(state["ack"] == 0, f"cycle {lp.cycle}: request raised with the grant low")
        state.update(scode=scode, code=code, ack=ack, req=req)

    # no grant from reset through lock
    await loop.reset(settle=1)
    mon(loop)
    took = None
    for k in range(LOCK_HORIZON):
        await loop.cycles(1)
        mon(loop)
        if loop.lock:
            took = k
            break
    c(took is not None, "lock from reset with no grant")
    c(state["moves"] == 0 and int(dut.scode.value) == 0x1E0, "scode at 368 while no grant")
    c(int(dut.upd_req.value) == 1, "request up once the code left 368")

    # grants on: the slave code follows within the dither
    grant["on"] = True
    gaps = []
    for _ in range(96):
        await loop.cycles(1)
        mon(loop)
        sc = int(dut.scode.value)
        gaps.append(abs(48 * (sc >> 6) + (sc & 63) - loop.n()))
    c(state["moves"] >= 1, f"scode moved on grants ({state['moves']} loads)")
    c(max(gaps[-64:]) <= 2, f"scode within two units of the code in lock (worst {max(gaps[-64:])})")

    # grants off again, in lock: a handshake under way ends, then the code dithers and the slave code holds
    grant["on"] = False
    for _ in range(8):
        await loop.cycles(1)
        mon(loop)
    held, moves, seen = int(dut.scode.value), state["moves"], set()
    for _ in range(120):
        await loop.cycles(1)
        mon(loop)
        seen.add(loop.n())
    c(int(dut.scode.value) == held and state["moves"] == moves, "scode held while no grant")
    c(len(seen) > 1, f"the code moved meanwhile ({sorted(seen)})")
    # grant seen at the edge after it rises, two synchroniser edges, the load, then the guard
    c(max(state["windows"]) <= guard + 3, f"window of {sorted(set(state['windows']))} ck4 cycles from the grant")
    c.note(f"{moves} loads, {state['falls']} request falls, guard {guard} edges, windows "
           f"{sorted(set(state['windows']))} ck4 cycles from the grant to the request falling")
    ctrl.cancel()
    loop.stop()
    c.done()


# ---- lane ready (R52)
READY_BIT = 0x40


class LaneWatch:
    """Checks every ck4 edge: a request rises only in tracking and is not held outside it but for a window
    under way; scode moves only on a synchronised grant, in tracking, to the code of the edge before; lane
    ready is high only in lock with scode within two units of the code."""

    def __init__(self, loop, c):
        self.loop, self.c = loop, c
        self.loads = 0
        self.dut = loop.dut
        self.prev = self.sample()
        self.task = cocotb.start_soon(self.run())

    def sample(self):
        u = self.dut.u_upd
        return {"trk": int(u.trk.value), "req": int(u.upd_req.value), "held": int(u.held.value),
                "ack_s": int(u.ack_s.value), "code": int(u.code.value), "scode": int(u.scode.value)}

    async def run(self):
        c, lp = self.c, self.loop
        while True:
            await lp.cycles(1)
            now, was = self.sample(), self.prev
            k = lp.cycle
            if now["req"] and not was["req"]:
                c(was["trk"] == 1, f"cycle {k}: request raised in tracking")
            if now["req"] and not was["trk"]:
                c(now["held"] == 1, f"cycle {k}: request outside tracking only in a window under way")
            if now["scode"] != was["scode"]:
                self.loads += 1
                c(was["ack_s"] == 1 and was["trk"] == 1, f"cycle {k}: scode moved on a grant, in tracking")
                c(now["scode"] == was["code"], f"cycle {k}: scode took the code of the edge before")
            if lp.lane_ready:
                c(lp.lock == 1 and abs(lp.slave_n() - lp.n()) <= 2,
                  f"cycle {k}: lane ready in lock with scode {lp.slave_n()} near the code {lp.n()}")
            self.prev = now

    def stop(self):
        self.task.cancel()


async def until_ready(loop, horizon):
    start = loop.cycle
    while loop.cycle - start < horizon:
        if loop.lane_ready:
            return loop.cycle - start
        await loop.cycles(1)
    return None


async def ready_held(loop, c, k, what):
    drops = 0
    for _ in range(k):
        await loop.cycles(1)
        drops += not loop.lane_ready
    c(drops == 0, f"{what}: lane ready held over {k} cycles ({drops} low)")


async def lane_switch(dut, mhz_from, mhz_to, grants_in_relock):
    """The clock switch of the datasheet, grants given at once or withheld until lock."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), mhz_from)
    grant = {"on": True}
    ctrl = cocotb.start_soon(controller(dut, grant, 3300))
    await locked_at_one_period(loop, c, mhz_from, "first lock")
    watch_lane = LaneWatch(loop, c)
    took = await until_ready(loop, 200)
    c(took is not None, "lane ready in the first lock, grants at once")
    await loop.cycles(8)
    old = loop.slave_n()
    c(loop.line.one_period(*loop.scode(), loop.period_ns), f"scode {old} at one period of {mhz_from:.0f} MHz")
    c(await loop.read(STATUS) & READY_BIT, "status bit 6 reads lane ready")

    grant["on"] = grants_in_relock
    before = watch_lane.loads
    await loop.write(STATUS, LOL_BIT)
    await loop.write(CONTROL, ENABLE | RESTART)
    c(loop.lane_ready == 0 and not await loop.read(STATUS) & READY_BIT, "restart: lane ready 0 when acknowledged")
    loop.set_mhz(mhz_to)
    await loop.write(CONTROL, ENABLE)
    await loop.write(STATUS, LOL_BIT)
    relock = await loop.until_lock()
    c(relock is not None and loop.at_one_period(), f"relock at one period of {mhz_to:.0f} MHz (N = {loop.n()})")
    new = loop.n()
    c(abs(new - old) > 2, f"the two modes' codes apart ({old}, {new})")
    moved = watch_lane.loads

    if not grants_in_relock:
        c(moved == before and loop.slave_n() == old, f"no load without a grant (scode {loop.slave_n()})")
        c(int(dut.upd_req.value) == 1, "request pending at lock")
        c(loop.lane_ready == 0, "lane ready 0 at lock while scode holds the old mode's code")
        await watch(loop, 32, lambda lp: c(lp.lane_ready == 0 and lp.slave_n() == old,
                                           f"cycle {lp.cycle}: not ready while no grant"))
        c(not await loop.read(STATUS) & READY_BIT, "status bit 6 reads 0 with the old code")
        grant["on"] = True
    took = await until_ready(loop, 64)
    c(took is not None, "lane ready once a window is granted")
    c(watch_lane.loads > moved, "a granted window loaded scode before lane ready")
    c(loop.line.one_period(*loop.scode(), loop.period_ns) and loop.slave_n() != old,
      f"scode {loop.slave_n()} at one period of {mhz_to:.0f} MHz when ready")
    c.note(f"{mhz_from:.0f} -> {mhz_to:.0f} MHz, grants {'at once' if grants_in_relock else 'after lock'}: "
           f"scode {old} -> {loop.slave_n()}, relock {relock} and lane ready {took} ck4 cycles after")
    c(await loop.read(STATUS) & READY_BIT, "status bit 6 reads lane ready after the switch")
    await ready_held(loop, c, 64, "grants at once")
    grant["on"] = False
    await ready_held(loop, c, 120, "no grant, code dithering")
    watch_lane.stop()
    ctrl.cancel()
    loop.stop()
    c.done()


@cocotb.test()
async def lane_switch_400_200_grants_after_lock(dut):
    """R52: 400 to 200 MHz, grants withheld until lock."""
    await lane_switch(dut, 400.0, 200.0, False)


@cocotb.test()
async def lane_switch_200_400_grants_after_lock(dut):
    """R52: 200 to 400 MHz, grants withheld until lock."""
    await lane_switch(dut, 200.0, 400.0, False)


@cocotb.test()
async def lane_switch_400_200_grants_at_once(dut):
    """R52: 400 to 200 MHz, every request granted at once."""
    await lane_switch(dut, 400.0, 200.0, True)


@cocotb.test()
async def lane_switch_200_400_grants_at_once(dut):
    """R52: 200 to 400 MHz, every request granted at once."""
    await lane_switch(dut, 200.0, 400.0, True)


@cocotb.test()
async def lane_reset_during_read(dut):
    """R52: a logic reset while strobes pass (no grant) and one inside a window leave scode where it is."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    grant = {"on": True}
    ctrl = cocotb.start_soon(controller(dut, grant, 3300))
    await locked_at_one_period(loop, c, 400.0, "first lock")
    watch_lane = LaneWatch(loop, c)
    c(await until_ready(loop, 200) is not None, "lane ready before the reads")
    quarter = round(1e3 * loop.period_ns)

    # reads: no grant, a request pending from the dither
    grant["on"] = False
    await loop.cycles(8)
    for _ in range(200):
        if int(dut.upd_req.value):
            break
        await loop.cycles(1)
    c(int(dut.upd_req.value) == 1, "a request pending when the reset comes")
    held, before = loop.scode(), watch_lane.loads
    await Timer(quarter, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    c(loop.lane_ready == 0 and loop.scode() == held, "reset asserted: lane ready 0 at once, scode kept")
    await loop.cycles(1)
    c(int(dut.upd_req.value) == 0, "request withdrawn on the first edge in reset")
    await loop.reset(power_on=False, settle=1)
    c(loop.scode() == held and loop.n() == 368, f"through the reset: scode {loop.slave_n()} kept, code parked")
    took = await loop.until_lock()
    c(took is not None and loop.at_one_period(), f"relock after the reset (N = {loop.n()})")
    c(loop.scode() == held and watch_lane.loads == before, "scode not moved without a grant")
    if int(dut.upd_req.value):
        c(loop.lane_ready == 0, "lane ready 0 at lock while a request is pending")
    grant["on"] = True
    c(await until_ready(loop, 64) is not None, "lane ready once a window is granted after the reset")
    c(loop.line.one_period(*loop.scode(), loop.period_ns), f"scode {loop.slave_n()} at one period")

    # a reset inside a window: the window ends GUARD edges after its load with the tracking code
    guard = guard_cycles()
    for _ in range(400):
        if int(dut.u_upd.held.value):
            break
        await loop.cycles(1)
    c(int(dut.u_upd.held.value) == 1, "a window under way")
    loaded = loop.scode()
    load_cycle = loop.cycle
    dut.rst_n.value = 0
    while int(dut.upd_req.value) and loop.cycle - load_cycle < 8:
        await loop.cycles(1)
    c(loop.cycle - load_cycle == guard, f"window ended {loop.cycle - load_cycle} edges after the load in reset")
    c(loop.scode() == loaded and loop.slave_n() != 368, f"scode {loop.slave_n()} kept, not the parked code")
    await loop.reset(power_on=False, settle=1)
    c(loop.scode() == loaded, "scode kept through the reset")
    c(await loop.until_lock() is not None, "relock")
    c(await until_ready(loop, 64) is not None and loop.at_one_period(), "lane ready again")

    # power-on reset: the one reset that moves scode
    watch_lane.stop()
    await loop.reset(settle=1)
    c(loop.slave_n() == 368 and loop.lane_ready == 0 and int(dut.upd_req.value) == 0,
      "power-on reset: scode 368, no request, lane ready 0")
    ctrl.cancel()
    loop.stop()
    c.done()


@cocotb.test()
async def lane_drift_without_grant(dut):
    """R52: the master tracks a slow drift with no grant; lane ready falls once the code is more than two
    units from scode, and a granted window brings it back."""
    c = Checks(dut)
    loop = Loop(dut, line("tt"), 400.0)
    grant = {"on": True}
    ctrl = cocotb.start_soon(controller(dut, grant, 3300))
    await locked_at_one_period(loop, c, 400.0, "first lock")
    watch_lane = LaneWatch(loop, c)
    c(await until_ready(loop, 200) is not None, "lane ready before the drift")
    grant["on"] = False
    await loop.cycles(8)
    held = loop.slave_n()
    await drift(loop, 1.06, 400)
    await loop.cycles(64)
    c(loop.lock == 1 and loop.at_one_period(), f"lock held through the drift (N {held} -> {loop.n()})")
    c(abs(loop.n() - held) > 2, f"the code moved more than two units from scode ({held} -> {loop.n()})")
    c(loop.lane_ready == 0 and loop.slave_n() == held, "lane ready 0, scode held with no grant")
    c.note(f"drift of 6 % in lock: N {held} -> {loop.n()}, lane ready {loop.lane_ready}")
    grant["on"] = True
    took = await until_ready(loop, 64)
    c(took is not None and loop.line.one_period(*loop.scode(), loop.period_ns),
      f"lane ready again after a window (scode {loop.slave_n()})")
    loop.line.scale = 1.0
    watch_lane.stop()
    ctrl.cancel()
    loop.stop()
    c.done()
