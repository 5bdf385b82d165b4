# ----------------------------------------------------------------------------------------------------
# standin_tables.py  Writes hand-set stand-in corner tables for the model
# ----------------------------------------------------------------------------------------------------
"""Writes standin_{tt,slow,fast}.json beside this file: D_line = 4 (a + b/N) per corner, each band
0.4 % apart, with the detector figures of the first transistor detector (tt 0.8 ps, 1150 ps at 400 MHz)
and a late window of 0.46 of the period at 200 MHz as well.
Chosen so that 400 MHz locks near N = 200 (tt), 335 (slow) and 130 (fast). Stand-ins only, until
the model bench's tables exist."""

import json
import pathlib

CORNERS = {
    "tt":   (0.070, 111.0, 0.8),
    "slow": (0.100, 175.9, -0.4),
    "fast": (0.050, 74.75, 1.0),
}


def band_codes(c):
    lo, hi = (48, 111) if c == 1 else (48 * c + 16, min(48 * c + 63, 399))
    return sorted({lo + round(k * (hi - lo) / 8) for k in range(9)})


def main():
    here = pathlib.Path(__file__).resolve().parent
    for corner, (a, b, offset) in CORNERS.items():
        points = [{"n": n, "delay_ns": round(4 * (a + b / n) * (1 + 0.004 * (c - 4)), 5)}
                  for c in range(1, 8) for n in band_codes(c)]
        table = {"corner": corner, "netlist": "stand-in",
                 "freq_note": "hand-set stand-in, 4 (a + b/N) per band",
                 "points": points, "pd": {"offset_ps": offset,
                                             "windows": [{"period_ps": 2500.0, "late_window_ps": 1150.0},
                                                         {"period_ps": 5000.0, "late_window_ps": 2300.0}]}}
        (here / f"standin_{corner}.json").write_text(json.dumps(table, indent=1) + "\n")


if __name__ == "__main__":
    main()
