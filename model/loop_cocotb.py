# ----------------------------------------------------------------------------------------------------
# loop_cocotb.py  cocotb entry of the model loop's jobs
# ----------------------------------------------------------------------------------------------------
import json
import os

import cocotb

from model.line import Line, load_table
from model import loopsim


@cocotb.test()
async def job(dut):
    args = json.loads(os.environ["LOOPSIM_ARGS"])
    out = os.environ["LOOPSIM_OUT"]
    name = os.environ["LOOPSIM_JOB"]
    try:
        line = Line(load_table(args["table"]))
        if name == "figures":
            fig, misses = await loopsim.figures(dut, line)
            result = {"figures": fig, "misses": misses}
        elif name == "settle":
            loop = loopsim.Loop(dut, line, args["mhz"])
            result = {"codes": await loopsim.settle(loop, args["mhz"], args["preset"], args["cycles"])}
            loop.stop()
        elif name == "relock":
            loop = loopsim.Loop(dut, line, args["first"])
            rows, switches = await loopsim.relock_trace(loop, args["first"], args["then"])
            result = {"rows": rows, "switches": switches}
            loop.stop()
        else:
            raise ValueError(f"unknown job {name}")
    except Exception as e:
        with open(out, "w") as f:
            json.dump({"error": f"{type(e).__name__}: {e}"}, f)
        raise
    with open(out, "w") as f:
        json.dump(result, f)
