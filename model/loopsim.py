# ----------------------------------------------------------------------------------------------------
# loopsim.py  Model loop around the controller under cocotb
# ----------------------------------------------------------------------------------------------------
"""The line model closed around strobe_ctrl in Icarus.

    python3 -m model.loopsim --table T.json      prints the model figures, one "name = value" a line
"""

import argparse
import contextlib
import json
import os
import pathlib
import sys
import tempfile
import time

import cocotb
from cocotb.triggers import Event, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from model import codes
from model.line import Line, held_out, load_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{m}.sv" for m in
       ("reset_sync", "sync2", "code_step", "regs", "loop_fsm", "lock_det", "slave_update", "strobe_ctrl")]

SEARCH, SLEW, TRACK, IDLE, PARK, FAIL = range(6)
CONTROL, STATUS, CODE_FINE, CODE_COARSE, PRESET_FINE, PRESET_COARSE = range(6)
ENABLE, RESTART, PRESET_GO = 0x01, 0x02, 0x04
LOL_BIT = 0x02

LOCK_HORIZON = 2000  # ck4 cycles


def n_of(coarse, fine):
    return 48 * coarse + fine


# ---- loop around the DUT (runs inside cocotb)
class Loop:
    """ck4, the line's code register and the detector pipeline around strobe_ctrl.

    ck4 edge n follows input edge 4n by the divider's delay. An edge launched at input edge i
    runs under the line register's code after ck4 edge i // 4: the register and its drivers
    switch while the edge launched at 4n is still in C1, so three of its four cells have the new
    code. The decision at tap0 of input cycle j is on the edge launched at j - 1; the hold
    register loaded at ck4 edge n holds decisions j = 4n-5 .. 4n-2 (w0 oldest), and the logic
    acts on it at edge n + 1. `extra` adds input cycles to the detector's latency.
    """

    def __init__(self, dut, line, mhz, extra=0, window_ps=None):
        self.dut = dut
        self.line = line
        self.period_ns = 1e3 / mhz
        self.extra = extra
        self.window_ps = window_ps
        self.window_frac = None
        self.stuck = None
        self.cycle = 0
        self.line_code = (7, 32)
        self.decision = {}
        self.tick = Event()
        self.wclk_ns = 2.5
        self.released_ns = 0.0
        dut.ck4.value = 0
        dut.por_n.value = 0
        dut.rst_n.value = 0
        dut.pdw.value = 0
        dut.wreq.value = 0
        dut.waddr.value = 0
        dut.wdata.value = 0
        dut.raddr.value = STATUS
        dut.upd_ack.value = 0
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        self._task.cancel()

    def set_mhz(self, mhz):
        self.period_ns = 1e3 / mhz

    @property
    def mhz(self):
        return 1e3 / self.period_ns

    # ---- outputs
    def code(self):
        v = int(self.dut.code.value)
        return v >> 6, v & 63

    def n(self):
        return n_of(*self.code())

    @property
    def lock(self):
        return int(self.dut.lock.value)

    @property
    def lol(self):
        return int(self.dut.lol.value)

    @property
    def fail(self):
        return int(self.dut.fail.value)

    @property
    def state(self):
        return int(self.dut.state.value)

    @property
    def lane_ready(self):
        return int(self.dut.lane_ready.value)

    def scode(self):
        v = int(self.dut.scode.value)
        return v >> 6, v & 63

    def slave_n(self):
        return n_of(*self.scode())

    def at_one_period(self, units=3):
        return self.line.one_period(*self.code(), self.period_ns, units)

    # ---- detector
    def _late(self, code):
        d = self.line.delay_ns(*code)
        window = self.window_ps
        if self.window_frac is not None:
            window = self.window_frac * self.period_ns * 1e3
        return self.line.late(d, self.period_ns, window)

    def _word(self, n):
        if self.stuck is not None:
            return self.stuck
        w = 0
        for k in range(4):
            j = 4 * n - 5 - self.extra + k
            w |= int(self.decision.get(j, 0)) << k
        return w

    # ---- clock
    async def _run(self):
        await Timer(1, unit="ps")
        while True:
            v = self.dut.code.value
            before = (int(v) >> 6, int(v) & 63) if v.is_resolvable else self.line_code
            self.dut.ck4.value = 1
            await Timer(1, unit="ps")
            self.cycle += 1
            n = self.cycle
            self.line_code = before
            for i in range(4 * n, 4 * n + 4):
                self.decision[i + 1] = self._late(self.line_code)
            self.decision.pop(4 * n - 40, None)
            self.dut.pdw.value = self._word(n)
            tick, self.tick = self.tick, Event()
            tick.set()
            half = round(2e3 * self.period_ns)
            await Timer(half - 1, unit="ps")
            self.dut.ck4.value = 0
            await Timer(half, unit="ps")

    async def cycles(self, k):
        for _ in range(k):
            await self.tick.wait()

    # ---- reset, released `phase` ps after a ck4 rising edge; writes may start 4 cycles later
    async def reset(self, phase_ps=None, settle=6, power_on=True):
        """A power-on reset, or the logic reset alone (power_on False), which leaves scode where it is."""
        if power_on:
            self.dut.por_n.value = 0
        self.dut.rst_n.value = 0
        await self.cycles(4)
        if phase_ps is None:
            phase_ps = round(1e3 * self.period_ns)
        await Timer(phase_ps, unit="ps")
        self.dut.por_n.value = 1
        self.dut.rst_n.value = 1
        self.released_ns = _now_ns()
        await self.cycles(settle)

    # ---- two-phase write from the writer's clock, wack through two flops there
    async def write(self, addr, data):
        step = round(1e3 * self.wclk_ns)
        await Timer(step, unit="ps")
        self.dut.waddr.value = addr
        self.dut.wdata.value = data
        await Timer(step, unit="ps")
        req = 1 - int(self.dut.wreq.value)
        self.dut.wreq.value = req
        meta = sync = None
        for _ in range(10000):
            await Timer(step, unit="ps")
            meta, sync = int(self.dut.wack.value), meta
            if sync == req:
                return
        raise RuntimeError(f"write {addr}:{data:#x} not acknowledged")

    async def read(self, addr):
        self.dut.raddr.value = addr
        await Timer(1, unit="ps")
        v = int(self.dut.rdata.value)
        self.dut.raddr.value = STATUS
        return v

    async def preset(self, n, control=ENABLE | PRESET_GO):
        coarse, fine = codes.split(n)
        await self.write(PRESET_FINE, fine)
        await self.write(PRESET_COARSE, coarse)
        await self.write(CONTROL, control)

    async def until_lock(self, horizon=LOCK_HORIZON):
        """ck4 cycles to lock, or None."""
        start = self.cycle
        while self.cycle - start < horizon:
            if self.lock:
                return self.cycle - start
            await self.cycles(1)
        return None


# ---- model figures (inside cocotb)
async def lock_from_reset(loop, mhz):
    """(us from reset release to lock, lock at one period)"""
    loop.set_mhz(mhz)
    await loop.reset(settle=1)
    took = await loop.until_lock()
    if took is None:
        return None, False
    return (_now_ns() - loop.released_ns) * 1e-3, loop.at_one_period() and not loop.fail


async def relock(loop, mhz_from, mhz_to):
    """The datasheet's clock switch, with lol cleared and read 0 before it: (us from the switch
    to lock at one period, lol flagged by the request)."""
    us, _ = await lock_from_reset(loop, mhz_from)
    if us is None:
        return None, 0
    await loop.cycles(20)
    await loop.write(STATUS, LOL_BIT)
    clear = not (await loop.read(STATUS)) & LOL_BIT

    # restart, switch, restart cleared, lol cleared and read 0, lock
    await loop.write(CONTROL, ENABLE | RESTART)
    status = await loop.read(STATUS)
    flagged = clear and bool(status & LOL_BIT) and not status & 0x01
    t_switch = _now_ns()
    loop.set_mhz(mhz_to)
    await loop.write(CONTROL, ENABLE)
    await loop.write(STATUS, LOL_BIT)
    flagged = flagged and not await loop.read(STATUS) & LOL_BIT
    took = await loop.until_lock()
    if took is None or not loop.at_one_period():
        return None, int(flagged)
    return (_now_ns() - t_switch) * 1e-3, int(flagged)


async def relock_trace(loop, mhz_first, mhz_then, hold=60):
    """Lock from reset at mhz_first, the datasheet's switch to mhz_then and back, each held hold ck4
    cycles past its lock: one row a ck4 cycle (ns, N, delay over the period, lock, lol) and the
    switch times in ns."""
    rows, switches = [], []

    async def record():
        while True:
            await loop.tick.wait()
            n = loop.n()
            rows.append([_now_ns(), n, loop.line.delay_of_n(n) * loop.mhz * 1e-3, loop.lock, loop.lol])

    task = cocotb.start_soon(record())
    loop.set_mhz(mhz_first)
    await loop.reset(settle=1)
    if await loop.until_lock() is None:
        raise RuntimeError(f"no lock at {mhz_first} MHz from reset")
    await loop.cycles(hold)
    for mhz in (mhz_then, mhz_first):
        await loop.write(STATUS, LOL_BIT)
        await loop.write(CONTROL, ENABLE | RESTART)
        switches.append(_now_ns())
        loop.set_mhz(mhz)
        await loop.write(CONTROL, ENABLE)
        await loop.write(STATUS, LOL_BIT)
        if await loop.until_lock() is None:
            raise RuntimeError(f"no lock at {mhz} MHz after the switch")
        await loop.cycles(hold)
    task.cancel()
    return rows, switches


def _now_ns():
    return get_sim_time(unit="ns")


async def settle(loop, mhz, preset_n, cycles):
    """N per ck4 cycle from the cycle the preset takes."""
    loop.set_mhz(mhz)
    await loop.reset()
    await loop.write(CONTROL, 0)
    coarse, fine = codes.split(preset_n)
    await loop.write(PRESET_FINE, fine)
    await loop.write(PRESET_COARSE, coarse)
    await loop.write(CONTROL, ENABLE | PRESET_GO)
    for _ in range(LOCK_HORIZON):
        if loop.n() == preset_n and loop.state == SLEW:
            break
        await loop.cycles(1)
    else:
        raise RuntimeError(f"preset {preset_n} not taken")
    out = []
    for _ in range(cycles):
        out.append(loop.n())
        await loop.cycles(1)
    return out


async def figures(dut, line):
    loop = Loop(dut, line, 200.0)
    fig = {}
    horizon_us = LOCK_HORIZON * 4 * 5.0e-3

    us, one = await lock_from_reset(loop, 200.0)
    fig["lock_time_200_us"] = us if (us is not None and one) else horizon_us
    fig["lock_code_200"] = loop.n()

    us, one = await lock_from_reset(loop, 400.0)
    fig["lock_code_400"] = loop.n()
    fig["table_lock_code_400"] = line.lock_code(2.5)

    us, flag = await relock(loop, 400.0, 200.0)
    fig["relock_400_200_us"] = us if us is not None else horizon_us
    fig["lol_flag_400_200"] = flag
    us, flag = await relock(loop, 200.0, 400.0)
    fig["relock_200_400_us"] = us if us is not None else horizon_us
    fig["lol_flag_200_400"] = flag

    misses = []
    for k in range(21):
        mhz = 200.0 + 10.0 * k
        us, one = await lock_from_reset(loop, mhz)
        if us is None or not one:
            misses.append(f"{mhz:.0f} MHz: N = {loop.n()}, lock {loop.lock}, fail {loop.fail}")
    fig["one_period_misses"] = len(misses)
    loop.stop()
    return fig, misses


# ---- runner (outside cocotb)
def build(build_dir):
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="strobe_ctrl", build_dir=build_dir, always=True,
                 timescale=("1ns", "1ps"), log_file=pathlib.Path(build_dir) / "build.log")
    return runner


def run_job(job, args, build_dir=None):
    """Runs one job of model/loop_cocotb.py in Icarus and returns its JSON result."""
    own = build_dir is None
    tmp = tempfile.TemporaryDirectory(prefix="loopsim") if own else None
    build_dir = pathlib.Path(tmp.name if own else build_dir)
    try:
        with contextlib.redirect_stdout(sys.stderr):
            return _run_job(job, args, build_dir)
    finally:
        if tmp is not None:
            tmp.cleanup()


def _run_job(job, args, build_dir):
    # The runner hands its own sys.path to the simulator's Python. The project root goes first, because a
    # benches/ folder ahead of it (a bench's own path) would give benches/model.py for the model package.
    if str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    runner = build(build_dir)
    out = build_dir / f"{job}.json"
    if out.exists():
        out.unlink()
    env = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
           "LOOPSIM_JOB": job, "LOOPSIM_ARGS": json.dumps(args), "LOOPSIM_OUT": str(out)}
    runner.test(test_module="model.loop_cocotb", hdl_toplevel="strobe_ctrl", build_dir=build_dir,
                test_dir=build_dir, extra_env=env, seed=1,
                results_xml=str(build_dir / f"{job}.xml"), log_file=build_dir / f"{job}.log")
    if not out.exists():
        raise RuntimeError(f"loopsim: job {job} wrote no result (see {build_dir / (job + '.log')})")
    result = json.loads(out.read_text())
    if "error" in result:
        raise RuntimeError(f"loopsim: job {job}: {result['error']}")
    return result


def model_figures(table_path, build_dir=None):
    """The model figures of one corner table: (dict of figures, list of misses)."""
    load_table(table_path)
    r = run_job("figures", {"table": str(pathlib.Path(table_path).resolve())}, build_dir)
    return r["figures"], r["misses"]


def settle_codes(table_path, preset_n, cycles=64, mhz=400.0, build_dir=None):
    """N per ck4 cycle from preset_n, taken by one write of enable and preset-go."""
    load_table(table_path)
    r = run_job("settle", {"table": str(pathlib.Path(table_path).resolve()), "preset": int(preset_n),
                           "cycles": int(cycles), "mhz": float(mhz)}, build_dir)
    return r["codes"]


def relock_rows(table_path, mhz_first=400.0, mhz_then=200.0, build_dir=None):
    """Rows and switch times of relock_trace on one corner table."""
    load_table(table_path)
    r = run_job("relock", {"table": str(pathlib.Path(table_path).resolve()), "first": float(mhz_first),
                           "then": float(mhz_then)}, build_dir)
    return r["rows"], r["switches"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.loopsim")
    ap.add_argument("--table", required=True)
    ap.add_argument("--build", default=None, help="build folder (default: a temporary one)")
    a = ap.parse_args(argv)
    start = time.time()
    line = Line(load_table(a.table))
    for c, (n, d) in sorted(line.measured.items()):
        misses = held_out(n, d) if len(n) > 2 else []
        worst = max(misses, key=lambda m: m[2], default=None)
        print(f"# band {c}: {len(n)} codes, fit a = {line.bands[c][0]:.4f} ns, b = {line.bands[c][1]:.3f} ns"
              + (f", worst held-out miss {worst[1]:.2f} ps ({worst[2]:.2f} steps) at N = {worst[0]}"
                 if worst else ""), file=sys.stderr)
    fig, misses = model_figures(a.table, a.build)
    for m in misses:
        print(f"# one-period miss: {m}", file=sys.stderr)
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"# loopsim wall time {time.time() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
