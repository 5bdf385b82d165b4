#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# run.py  Logic bench: cocotb cases and the Icarus reset test
# ----------------------------------------------------------------------------------------------------
import argparse
import contextlib
import json
import os
import pathlib
import sys
import time
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import loopsim  # noqa: E402
from model.line import Line, load_table  # noqa: E402

# Cases that fail and stay in: name -> reason. Each is printed and counted in failures.
LISTED_MISSES = {
    "fail_100MHz_fast": "the fast table's line at N = 48 is over one 100 MHz period (the case notes its delay), so the "
                        "loop locks at 100 MHz instead of failing",
    "switch_during_search_400_200": "with the late window near half the 200 MHz period, an early word read at 400 MHz "
                                    "before the switch and a late one under half a 200 MHz period after it make a "
                                    "turn at N = 224 (tt), and the code slews to the 399 clamp and fails",
    "lane_switch_400_200_grants_at_once": "with every request granted at once the lane takes the new clock's code in "
                                          "tracking before lock, and the windows after lock load the code scode "
                                          "already holds, so the case's count of scode changes after lock stays at "
                                          "zero; lane ready rises on that code with no request pending",
    "lane_switch_200_400_grants_at_once": "as lane_switch_400_200_grants_at_once",
}


def tables():
    fitted = {c: ROOT / "model" / "tables" / f"{c}.json" for c in ("tt", "slow", "fast")}
    if all(p.exists() for p in fitted.values()):
        return fitted, "fitted"
    return {c: ROOT / "tests" / "cases" / f"standin_{c}.json" for c in fitted}, "stand-in"


def case_names():
    import ast
    tree = ast.parse((ROOT / "benches" / "logic" / "cases.py").read_text())
    return [f.name for f in tree.body if isinstance(f, ast.AsyncFunctionDef)
            and any(isinstance(d, ast.Call) and getattr(d.func, "attr", "") == "test"
                    for d in f.decorator_list)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", action="append", default=[],
                    help="run this case alone (repeatable); exits 1 when one fails")
    only = ap.parse_args().case
    start = time.time()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("results.xml", "x_after_reset.json"):
        (work / stale).unlink(missing_ok=True)

    paths, kind = tables()
    for corner, p in paths.items():
        Line(load_table(p))
        print(f"# {corner} table: {p.relative_to(ROOT)} ({kind})", file=sys.stderr)

    expected = case_names()
    unknown = [n for n in only if n not in expected]
    if unknown:
        raise SystemExit(f"logic: no case {unknown}")
    if only:
        expected = only
    env = {"LOGIC_OUT": str(work), "LOGIC_TABLES": json.dumps({c: str(p) for c, p in paths.items()})}
    with contextlib.redirect_stdout(sys.stderr):
        runner = loopsim.build(work)
        runner.test(test_module="benches.logic.cases", hdl_toplevel="strobe_ctrl", build_dir=work,
                    test_dir=work, extra_env=env, seed=1, results_xml=str(work / "results.xml"),
                    testcase=only or None,
                    log_file=work / "cases.log")

    xml = work / "results.xml"
    if not xml.exists():
        raise SystemExit(f"logic: the simulation wrote no results (see {work / 'cases.log'})")
    results = {}
    for tc in ET.parse(xml).iter("testcase"):
        failed = tc.find("failure") is not None or tc.find("error") is not None
        results[tc.get("name")] = failed
    missing = [n for n in expected if n not in results]
    if missing:
        raise SystemExit(f"logic: cases not run: {missing} (see {work / 'cases.log'})")
    if only:
        for name in only:
            print(f"case {name}: {'FAIL' if results[name] else 'pass'}")
        raise SystemExit(1 if any(results[n] for n in only) else 0)

    xfile = work / "x_after_reset.json"
    if not xfile.exists():
        raise SystemExit("logic: the reset test wrote no count")
    x_after_reset = int(json.loads(xfile.read_text())["x_after_reset"])

    for name in expected:
        if results[name]:
            tag = f"listed miss: {LISTED_MISSES[name]}" if name in LISTED_MISSES else "FAIL"
        else:
            tag = "pass"
        print(f"# {name}: {tag}", file=sys.stderr)
    failures = sum(results[n] for n in expected)
    print(f"cases = {len(expected)}")
    print(f"failures = {failures}")
    print(f"x_after_reset = {x_after_reset}")
    print(f"# logic bench wall time {time.time() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
