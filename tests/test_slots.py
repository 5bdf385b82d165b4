# ----------------------------------------------------------------------------------------------------
# test_slots.py  Machine-wide ngspice slots
# ----------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import threading
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import slots  # noqa: E402


class SlotTest(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_never_more_holders_than_slots(self):
        held, most, lock = [0], [0], threading.Lock()

        def work():
            with slots.Slot(slots.BLOCK, slots=2, where=self.dir):
                with lock:
                    held[0] += 1
                    most[0] = max(most[0], held[0])
                time.sleep(0.3)
                with lock:
                    held[0] -= 1

        threads = [threading.Thread(target=work) for _ in range(5)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        self.assertEqual(most[0], 2)

    def test_lower_priority_number_goes_first(self):
        order = []
        first = slots.Slot(slots.BLOCK, slots=1, where=self.dir).acquire()

        def wait(prio, name):
            with slots.Slot(prio, slots=1, where=self.dir):
                order.append(name)

        late = threading.Thread(target=wait, args=(slots.BLOCK, "block"))
        late.start()
        time.sleep(0.5)
        early = threading.Thread(target=wait, args=(slots.LOOP, "loop"))
        early.start()
        time.sleep(0.5)
        first.release()
        late.join()
        early.join()
        self.assertEqual(order, ["loop", "block"])

    def test_long_wait_ages_past_a_new_high_priority_run(self):
        qdir = os.path.join(self.dir, "queue")
        os.makedirs(qdir)
        now = time.time_ns()
        old = f"{slots.BLOCK}-{now - 9 * 60 * 10**9:020d}-{os.getpid()}-1"
        new = f"{slots.LOOP}-{now:020d}-{os.getpid()}-2"
        for name in (new, old):
            open(os.path.join(qdir, name), "w").close()
        self.assertEqual(slots._queue(qdir), [old, new])
        fresh = f"{slots.BLOCK}-{now - 7 * 60 * 10**9:020d}-{os.getpid()}-3"
        open(os.path.join(qdir, fresh), "w").close()
        self.assertEqual(slots._queue(qdir), [old, new, fresh])

    def test_ticket_of_an_ended_process_is_dropped(self):
        qdir = os.path.join(self.dir, "queue")
        os.makedirs(qdir)
        gone = subprocess.Popen([sys.executable, "-c", "pass"])
        gone.wait()
        name = f"{slots.LOOP}-{time.time_ns():020d}-{gone.pid}-1"
        open(os.path.join(qdir, name), "w").close()
        self.assertEqual(slots._queue(qdir), [])
        self.assertFalse(os.path.exists(os.path.join(qdir, name)))

    def test_slot_of_an_ended_process_is_free(self):
        holder = subprocess.Popen([sys.executable, "-c",
                                   "import sys, time; sys.path.insert(0, sys.argv[1]); import slots; "
                                   "s = slots.Slot(4, slots=1, where=sys.argv[2]).acquire(); "
                                   "print('held', flush=True); time.sleep(60)",
                                   os.path.dirname(slots.__file__), self.dir], stdout=subprocess.PIPE, text=True)
        self.assertEqual(holder.stdout.readline().strip(), "held")
        holder.kill()
        holder.wait()
        holder.stdout.close()
        t0 = time.time()
        with slots.Slot(slots.BLOCK, slots=1, where=self.dir):
            pass
        self.assertLess(time.time() - t0, 5)

    def test_command_line_passes_the_exit_code(self):
        env = dict(os.environ, NGSPICE_SLOT_DIR=self.dir, NGSPICE_SLOTS="1")
        r = subprocess.run([sys.executable, slots.__file__, "--", sys.executable, "-c", "raise SystemExit(3)"],
                           env=env)
        self.assertEqual(r.returncode, 3)

    def test_bad_slot_count_fails(self):
        os.environ["NGSPICE_SLOTS"] = "0"
        try:
            with self.assertRaises(ValueError):
                slots.count()
        finally:
            del os.environ["NGSPICE_SLOTS"]


if __name__ == "__main__":
    unittest.main()
