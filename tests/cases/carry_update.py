# ----------------------------------------------------------------------------------------------------
# carry_update.py  Writes the code update case for the carry figure
# ----------------------------------------------------------------------------------------------------
"""Writes carry_update.json beside this file: strobe edges through a slave whose code steps 207 <-> 208
every four ck4 cycles at 400 MHz, steady delays 620 and 608 ps, with three edges set off by hand. The
first edge launched after the guard of the third take is 22 ps late, one in flight at the fifth take is
40 ps past the slower code, and one in the settling cycle of the sixth take is 30 ps early."""

import json
import pathlib

T = 2.5e-9
CK4 = 4 * T
DELAY = {207: 620e-12, 208: 608e-12}
GUARD = 2
HOLD = 4


def main():
    takes = [8e-9 + 2 * T / 3 + k * HOLD * CK4 for k in range(1, 9)]
    codes = [208 if k % 2 else 207 for k in range(1, 9)]
    free = [t + (GUARD - 1) * CK4 for t in takes]
    steady = [t + (HOLD - 2) * CK4 for t in takes]
    period = T * (1 + 1 / 128)
    t_in = [1e-9 + 0.3e-9 + k * period for k in range(140)]
    t_in = [t for t in t_in if t < takes[-1] + HOLD * CK4 - T]

    def code_at(t):
        before = [c for tk, c in zip(takes, codes) if tk <= t]
        return before[-1] if before else 207

    t_out = [t + DELAY[code_at(t)] for t in t_in]
    first_free = next(k for k, t in enumerate(t_in) if t >= free[2])
    t_out[first_free] += 22e-12
    flight = next(k for k, t in enumerate(t_in) if takes[4] - DELAY[207] / 2 <= t < takes[4] + T / 2)
    t_out[flight] = t_in[flight] + DELAY[207] + 40e-12
    settling = next(k for k, t in enumerate(t_in) if takes[5] + 0.5 * CK4 <= t < free[5])
    t_out[settling] -= 30e-12
    case = {"t_in": t_in, "t_out": t_out, "takes": takes, "codes": codes, "free": free, "steady": steady,
            "max_delay": T / 2, "cycle": CK4,
            "expect": {"after_guard": 22e-12, "in_flight": 40e-12,
                       "by_cycle": {"0": 40e-12, "1": 22e-12}}}
    (pathlib.Path(__file__).resolve().parent / "carry_update.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
