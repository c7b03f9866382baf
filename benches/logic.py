"""The logic bench: uvula_ctrl in Icarus, its loops closed around the loop model, and its reset test.

    python3 benches/logic.py [--build DIR] [--cases a,b] [--params FILE] [--fast-params FILE]

1. Reset test (tests/rtl/tb_uvula_reset.sv): every output known while rst_n is low and after it
   rises, with clk_fb stopped and running; reset_unknowns is the number of unknown samples.
2. cocotb cases (tests/logic/cocotb_ctrl.py) on uvula_ctrl, each closing the logic's loops around
   model/pll_model.py's LoopModel with the block parameters of tests/cases/model_typical.json (--params;
   one case those of the fast corner, tests/cases/model_fast.json, --fast-params), and running
   model/logic_twin.py's twin beside the RTL on the same inputs (every cycle whose outputs differ is a
   failure): cold start at N = 23.4 and 24.6 (each checking that the band found is the one nearest the
   target at vmid and the lock within 40 us of reset), cold start at N = 23.4 with the fast corner's
   parameters at its -40 C (every trial fast, band 0 verified in a sixth window), a temperature ramp
   (compressed in time), loss of lock and relock, register access with refused writes, three
   calibrations that cannot succeed (oscillator 10% slow, 10% fast, no clk_fb), a single cycle slip in
   lock (one clk_fb edge withheld from the logic: lol must rise) and fine-bank steps in lock with the
   MASH running (lol must not rise).

Prints `failures = N`, `cases = N`, `reset_unknowns = N` and each case's notes. Exits non-zero if
the bench could not run: a missing tool or input file, a build error, a case that did not report.
Builds in $SIGNOFF_DIR under signoff, else under build/logic (or --build), never in the source tree.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rst_sync.sv", "fb_count.sv", "mash111.sv", "ratio_fb.sv", "regs.sv", "seq.sv", "band_search.sv",
       "lock_det.sv", "drift.sv", "uvula_ctrl.sv"]
CASES = ["cold_start_n23p4", "cold_start_n24p6", "cold_start_fast_n23p4", "drift_ramp", "relock", "registers",
         "cal_fail_slow", "cal_fail_fast", "cal_fail_no_clock", "slip_one_cycle", "fine_step_no_lol"]


def die(msg):
    print(f"logic bench could not run: {msg}")
    sys.exit(2)


def reset_test(build, sources):
    vvp = build / "tb_uvula_reset.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_uvula_reset", "-o", str(vvp), *sources,
                           str(ROOT / "tests/rtl/tb_uvula_reset.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        die("reset test does not compile:\n" + done.stdout + done.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=build)
    m = re.search(r"^reset_unknowns (\d+)$", run.stdout, re.M)
    s = re.search(r"^samples (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not m or not s or int(s.group(1)) == 0:
        die("reset test gave no result:\n" + run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("unknown"):
            print("reset test:", line)
    return int(m.group(1))


def main():
    ap = argparse.ArgumentParser()
    # under signoff, the run's own folder; else build/logic
    ap.add_argument("--build", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/logic"))
    ap.add_argument("--cases", default="", help="comma-separated subset of the cases (all by default)")
    ap.add_argument("--params", default=str(ROOT / "tests/cases/model_typical.json"))
    ap.add_argument("--fast-params", default=str(ROOT / "tests/cases/model_fast.json"))
    args = ap.parse_args()
    t_start = time.time()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            die(f"{tool} is not installed")
    for f in [ROOT / "rtl" / r for r in RTL] + [Path(args.params), Path(args.fast_params), ROOT / "model/pll_model.py",
                                                ROOT / "model/logic_twin.py", ROOT / "tests/logic/cocotb_ctrl.py"]:
        if not f.exists():
            die(f"missing {f}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        die(f"cocotb is not importable ({e})")
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "rtl" / r) for r in RTL]

    unknowns = reset_test(build, sources)

    cases = [c for c in args.cases.split(",") if c] or CASES
    results = build / "results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="uvula_ctrl", build_dir=build / "sim", always=True,
                     timescale=("1ps", "1ps"), log_file=build / "build.log")
    except Exception as e:       # a build error is a bench that could not run
        die(f"the RTL did not build in Icarus ({e}); see {build / 'build.log'}")
    env = {"LOGIC_ROOT": str(ROOT), "LOGIC_RESULTS": str(results), "LOGIC_PARAMS": str(Path(args.params).resolve()),
           "LOGIC_FAST_PARAMS": str(Path(args.fast_params).resolve()), "LOGIC_CASES": ",".join(cases)}
    # the runner hands this process's sys.path to the simulator's Python as PYTHONPATH
    sys.path[:0] = [str(ROOT / "tests/logic"), str(ROOT)]
    if os.environ.get("LOGIC_RAMP"):
        env["LOGIC_RAMP"] = os.environ["LOGIC_RAMP"]
    try:
        runner.test(test_module="cocotb_ctrl", hdl_toplevel="uvula_ctrl", build_dir=build / "sim",
                    test_dir=build, extra_env=env, results_xml=str(build / "results.xml"),
                    log_file=build / "sim.log")
    except Exception as e:
        print(f"cocotb run ended with {e!r}; see {build / 'sim.log'}")
    if not results.exists():
        die(f"no case reported (see {build / 'sim.log'})")
    res = json.loads(results.read_text())
    failures = 0
    for c in cases:
        if c not in res:
            die(f"case {c} did not report (crashed or was not run; see {build / 'sim.log'})")
        r = res[c]
        failures += r["failures"]
        print(f"case {c}: {r['failures']} failures, {r['cycles']} cycles")
        for n in r["notes"]:
            print(f"  {n}")
    print(f"run time {time.time() - t_start:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
