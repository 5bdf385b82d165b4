#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# slots.py  One ngspice run a core across the machine
# ----------------------------------------------------------------------------------------------------
import argparse
import fcntl
import os
import subprocess
import sys
import tempfile
import threading
import time

# priorities: a lower number goes first
LOOP, MODEL, LINE, STROBE, BLOCK = 0, 1, 2, 3, 4
# A run waits as if it had arrived two minutes later for each priority step, so a low priority run that
# has waited long enough goes ahead of a new high priority one and no bench starves into its time-out.
AGE_NS = 120 * 10**9
POLL = 0.2


def count():
    """Slots on this machine: NGSPICE_SLOTS, else the cores this process may use."""
    text = os.environ.get("NGSPICE_SLOTS", "")
    if text:
        n = int(text)
        if n < 1:
            raise ValueError(f"NGSPICE_SLOTS must be at least 1, not {n}")
        return n
    return len(os.sched_getaffinity(0))


def folder():
    """Slot and queue files, shared by every bench on the machine whatever its working copy. They lie in
    the temporary folder, which make and CI set to /tmp for every run."""
    return os.environ.get("NGSPICE_SLOT_DIR") or os.path.join(tempfile.gettempdir(),
                                                              f"ennea-strobe-slots-{os.getuid()}")


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _queue(qdir):
    """Tickets in order, those of ended processes removed."""
    out = []
    for name in os.listdir(qdir):
        parts = name.split("-")
        try:
            prio, stamp, pid = int(parts[0]), int(parts[1]), int(parts[2])
        except (IndexError, ValueError):
            continue
        if not _alive(pid):
            try:
                os.unlink(os.path.join(qdir, name))
            except FileNotFoundError:
                pass
            continue
        out.append((stamp + prio * AGE_NS, name))
    return [name for _, name in sorted(out)]


class Slot:
    """A held slot: a file locked with flock, released on close or when the process ends."""

    def __init__(self, priority=BLOCK, slots=None, where=None):
        self.priority = priority
        self.slots = slots or count()
        self.where = where or folder()
        self.fd = None
        self.waited = 0.0

    def acquire(self):
        qdir = os.path.join(self.where, "queue")
        os.makedirs(qdir, exist_ok=True)
        ticket = f"{self.priority}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        open(os.path.join(qdir, ticket), "w").close()
        t0 = time.time()
        try:
            while True:
                order = _queue(qdir)
                rank = order.index(ticket) if ticket in order else 0
                got = []
                for k in range(self.slots):
                    fd = os.open(os.path.join(self.where, f"slot{k}"), os.O_RDWR | os.O_CREAT, 0o666)
                    try:
                        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        got.append(fd)
                    except BlockingIOError:
                        os.close(fd)
                # a waiter takes a slot only when every waiter ahead of it can take one too
                if rank < len(got):
                    self.fd = got.pop(0)
                for fd in got:
                    fcntl.flock(fd, fcntl.LOCK_UN)
                    os.close(fd)
                if self.fd is not None:
                    self.waited = time.time() - t0
                    return self
                time.sleep(POLL)
        finally:
            try:
                os.unlink(os.path.join(qdir, ticket))
            except FileNotFoundError:
                pass

    def release(self):
        if self.fd is not None:
            fcntl.flock(self.fd, fcntl.LOCK_UN)
            os.close(self.fd)
            self.fd = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
        return False


def run(cmd, priority=BLOCK, **kw):
    """subprocess.run(cmd, **kw) inside a slot."""
    with Slot(priority):
        return subprocess.run(cmd, **kw)


def main(argv=None):
    p = argparse.ArgumentParser(description="Run one command in a machine-wide ngspice slot.")
    p.add_argument("-p", "--priority", type=int, default=BLOCK)
    p.add_argument("cmd", nargs=argparse.REMAINDER)
    a = p.parse_args(argv)
    cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
    if not cmd:
        p.error("no command given")
    return run(cmd, a.priority).returncode


if __name__ == "__main__":
    sys.exit(main())
