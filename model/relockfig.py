#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# relockfig.py  Lock transient plot: reset, 400 to 200 MHz and back
# ----------------------------------------------------------------------------------------------------
"""python3 -m model.relockfig OUT.png [--tables model/tables]

The model loop (line tables closed around the logic in Icarus) at tt and slow: lock from reset at
400 MHz, the datasheet's clock switch to 200 MHz, then back. Needs matplotlib."""

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import loopsim  # noqa: E402

CORNERS = ("tt", "slow")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.relockfig")
    ap.add_argument("out")
    ap.add_argument("--tables", default=str(loopsim.ROOT / "model" / "tables"))
    args = ap.parse_args(argv)

    fig, axes = plt.subplots(3, 1, figsize=(7.0, 5.2), sharex=True,
                             gridspec_kw={"height_ratios": [3, 2, 1]})
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
        rows, switches = loopsim.relock_rows(str(pathlib.Path(args.tables) / f"{corner}.json"))
        t = [r[0] * 1e-3 for r in rows]
        axes[0].plot(t, [r[1] for r in rows], color=colour, lw=1, label=corner)
        axes[1].plot(t, [r[2] for r in rows], color=colour, lw=1)
        axes[2].step(t, [r[3] + (0.05 if corner == "slow" else 0) for r in rows], color=colour, lw=1,
                     where="post")
        axes[2].step(t, [1.5 + r[4] + (0.05 if corner == "slow" else 0) for r in rows], color=colour,
                     lw=1, ls="--", where="post")
        for ts in switches:
            for ax in axes:
                ax.axvline(ts * 1e-3, color=colour, lw=0.5, ls=":")

    axes[0].set_ylabel("code N (units)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title("Lock from reset at 400 MHz, switch to 200 MHz and back (model)", fontsize=9)
    axes[1].set_ylabel("line delay / T")
    axes[1].axhline(1.0, color="grey", lw=0.5)
    axes[2].set_yticks([0.5, 2.0])
    axes[2].set_yticklabels(["lock", "lol"])
    axes[2].set_xlabel("time (µs)")
    fig.tight_layout()
    fig.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
