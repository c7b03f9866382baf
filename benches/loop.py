"""Benches `model` and `loop`: the edge-by-edge model fed by this corner's block simulations, and the
whole UVULA-TICK loop at transistor level locking in ngspice from the start that the model picks.

    python3 benches/loop.py model     (bench `model`, under signoff)
    python3 benches/loop.py loop      (bench `loop`, under signoff)
    python3 benches/loop.py loop --corner typical --dir RUNDIR [--cycles N]     (design runs, make loop)

Both modes first measure the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner
(model/blocks.py: VCO tuning curves against band and vtune, pump currents against output voltage
and code, the detector's overlap, the filter's values, the bias cell's voltages; for the model also
the VCO at -40 and 105 C and the divider's speed); nothing is shared with another bench and nothing
is cached.

Mode `model` then runs the model's figures (model/bench.py: bw_mhz and pm_deg for each coarse band
that covers the output range, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps).

Mode `loop` goes on to the transistor deck:
  * Every analog block is its transistor schematic (spice/pll.spice over the twelve leaf cells); the
    MASH 1-1-1 (rtl/mash111.sv inside rtl/mash_ratio.sv) acts through ngspice's d_cosim running
    Icarus, clocked by the divider's own output fb through an adc_bridge, and its ratio bits reach the
    divider through kit standard-cell buffers (sg13g2_buf_1), as a synthesised block drives them.
  * N = 24 + 314573/2^20 = 24.2999992 (3.645 GHz from 150 MHz), a fraction that is not a multiple of 1/8.
  * The reference: a pulse source with 40 ps edges through 50 ohm into two kit inverters (a real
    source impedance and real edges), as an on-chip reference receiver would deliver it.
  * Preset codes and voltage from the model on this corner's measurements (pll_model.pick_preset):
    the band whose measured tuning curve reaches N f_ref nearest the middle of the drift window
    (vtlo..vthi), fine at its middle code, the tuning voltage where that curve reaches N f_ref on every
    filter node, and that band's pump code from the logic's band-to-icp reset table; the codes come
    from kit tie cells (what the registers hold after the band search), preset and pd low.
  * Phase step: a first short run, with the reference held low, finds the divider's first rising
    edge; the reference's first edge is placed PHASE_LAG after it, so the loop starts with the
    feedback leading by more than 1 ns and little frequency error. The bench measures that first error
    at the detector and fails if it is under 1 ns.
  * Length: a fixed count of reference cycles at each corner, CYCLES, from the model's predicted lock
    at that corner (the first time after which the output's time interval error over the trailing
    200 ns stays under 20 ps) plus a margin; the model's prediction for the run is printed beside it.
  * Trap integration with at most 1/(50 f) a step, f = 3.7 GHz; `set xtrtol=7` keeps ngspice's default
    truncation tolerance, which the XSPICE elements would otherwise lower to 1 for the whole circuit
    (notes/loop-xtrtol.md); only the vectors that the bench reads are saved.
  * The same start through the model (pll_model.phase_step, with the step measured at the detector)
    gives the model's output phase response; step_error_pct is the largest difference between the
    two output time-error trajectories (each zero at the first feedback edge, sampled at the reference
    edges over the whole run), as a share of the step.
Printed: lock_tie_pp_ps (peak-to-peak time interval error of clk over the last 200 ns against an
ideal clock at N times the reference, aligned in phase alone), power_mw (mean supply power of vdda
and vddd over the same window), ref_spur_dbc only when the run ends in lock (lock_tie_pp_ps at most
LOCKED_TIE_PS: the row defines the spur in lock), step_error_pct, and the bench's own figures
init_phase_error_ps, final_phase_error_ps, vtune_end_v, model_lock_us.

Environment (signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD.
Outside signoff the bench makes its own header and cells with tools/sim.py in --dir.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import loopmeas  # noqa: E402

FREF = 150e6
NINT, W, FRAC = 24, 20, 314573
N_RATIO = NINT + FRAC / 2 ** W
MAX_STEP = 1 / (50 * 3.7e9)          # 50 steps a cycle at the top of the output range
WINDOW = 200e-9
LOCKED_TIE_PS = 20.0                 # in lock: the lock rows' bar on the time interval error
PHASE_LAG = 1.0e-9                   # the reference's first edge after the divider's first edge
XTRTOL = 7
# Reference cycles of the transistor run at each corner: the model's predicted lock for this start
# (the model on the corner's block measurements, pump code from the band-to-icp table: 801 ns at
# typical, 728 ns at slow, 748 ns at fast after the first feedback edge, on the present cells) plus
# a margin set by the transistor runs. The sign-off run of commit 75f5ad3 (120, 124 and 120 cycles)
# ended at 10.2, 18.4 and 5.7 ps; at slow (preset band 30 at 0.50 V) the trailing 200 ns still held
# the phase's settling tail, its mean time error per reference period falling from +16 to -20 ps over
# the last 400 ns and flat only over the last 50 ns, so the slow run is longer (README, "The closed
# loop at transistor level").
CYCLES = {"typical": 120, "slow": 140, "fast": 120}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(header, netlist, preset, ref_delay, t_stop, xtrtol=XTRTOL):
    # Constant codes come from one kit tie-high and one tie-low cell, as synthesis maps constants.
    codes = ["xtiehi one vdrv 0 sg13g2_tiehi", "xtielo zero vdrv 0 sg13g2_tielo"]
    level = {1: "one", 0: "zero"}
    band = " ".join(level[b] for b in bits(preset["band"], 5))
    fine = " ".join(level[b] for b in bits(preset["fine"], 4))
    icp = " ".join(level[b] for b in bits(preset["icp"], 4))
    v0 = preset["vtune"]
    tper = 1 / FREF
    saves = "v(clk) v(ref_in) v(fb) v(vtune) i(vdda) i(vddd)"
    return f"""* UVULA-TICK closed loop at transistor level (written by benches/loop.py)
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/vco.spice"
.include "{ROOT}/spice/div.spice"
.include "{ROOT}/spice/pll.spice"
.option method=trap rshunt=1e8
* rshunt: 100 Mohm from every node to ground, without which the operating point does not converge
* (the divider's TSPC nodes float at DC); its leak is 6 nA at mid-rail, 0.4 ps of static phase error
* against the pump's 100 uA, and a 0.5 us time constant on a 5 fF dynamic node that holds for 2 ns.
* the loop's two supplies (their power is power_mw), and the supply of the bench's drivers and the
* logic's output cells (reference inverters, tie cells, ratio buffers), which is not the loop's
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* reference: 40 ps edges through 50 ohm into two kit inverters
vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {tper / 2 - 40e-12:.6e} {tper:.6e})
rref refsrc refa 50
xrefi1 refb refa vdrv 0 sg13g2_inv_2
xrefi2 ref_in refb vdrv 0 sg13g2_inv_4
* codes from kit tie cells
{chr(10).join(codes)}
* the loop
xpll ref_in clk clkb {band} {fine} {icp} r3 r2 r1 r0 zero zero hi lo fb vtune vdda vddd 0 pll
* its output loads: the ADC's clock pin on clk and clkb, and the logic's inputs on hi and lo
cclk clk 0 {{50f*cap_cpara}}
cclkb clkb 0 {{50f*cap_cpara}}
xhil hin hi vdrv 0 sg13g2_inv_1
xlol lon lo vdrv 0 sg13g2_inv_1
* the MASH 1-1-1 in Icarus, clocked by fb; its ratio through kit buffers, as synthesised logic drives it
vrst rst_n 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.25n 0 2n 0 2.05n {{vdd}})
afbin [fb rst_n] [fb_d rst_n_d] mash_adc
.model mash_adc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p)
amash [fb_d rst_n_d] [r3_d r2_d r1_d r0_d] mash_vlog
.model mash_vlog d_cosim(simulation="ivlng" sim_args=["mash_ratio.vvp"] delay=10p)
aout [r3_d r2_d r1_d r0_d] [r3_a r2_a r1_a r0_a] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=40p t_fall=40p)
xb3 r3 r3_a vdrv 0 sg13g2_buf_1
xb2 r2 r2_a vdrv 0 sg13g2_buf_1
xb1 r1 r1_a vdrv 0 sg13g2_buf_1
xb0 r0 r0_a vdrv 0 sg13g2_buf_1
cw3 r3 0 {{5f*cap_cpara}}
cw2 r2 0 {{5f*cap_cpara}}
cw1 r1 0 {{5f*cap_cpara}}
cw0 r0 0 {{5f*cap_cpara}}
* preset tuning voltage on the filter's nodes
.ic v(vtune)={v0} v(xpll.cpout)={v0} v(xpll.xlpf.z)={v0}
* the divider's clock starts low (clkb high): buf holds both at its last stage's switching point at DC,
* where the divider's TSPC cells have no unique DC state (xschem/buf.sch)
.ic v(clk)=0 v(clkb)={{vdd}}
* start-up kick: a noiseless simulator has no noise to start the oscillator from its symmetric
* operating point, so a 0.2 pC pulse (2 mA for 100 ps at 0.1 ns) across the tank stands in for it
* (a bench stimulus, gone before the first divider edge; the coil shorts any DC differential, so an
* initial condition on the tank can't serve)
ikick xpll.outn xpll.outp pulse(0 2m 0.1n 20p 20p 60p 1)
.control
set wr_singlescale
set wr_vecnames
set xtrtol={xtrtol}
save {saves}
tran {MAX_STEP:.4e} {t_stop:.6e} 0 {MAX_STEP:.4e}
rusage all
wrdata loop.txt {saves}
.endc
.end
"""


def run_ngspice(folder, name, text):
    (folder / name).write_text(text)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such command|"
                        r"Unable to open|is not a valid|Undefined parameter", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"loop bench: ngspice failed in {folder / name} (exit {done.returncode}): "
                         f"{bad[0] if bad else 'see ' + str(log)}")
    data = folder / "loop.txt"
    if not data.exists():
        raise SystemExit(f"loop bench: ngspice wrote no waveform in {folder}")
    try:
        return loopmeas.read_wrdata(data)
    except loopmeas.MeasureError as error:
        raise SystemExit(f"loop bench: {data}: {error}")


def compile_mash(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    target = folder / "mash_ratio.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash_ratio", f"-Pmash_ratio.NINT={NINT}", f"-Pmash_ratio.FRAC={FRAC}",
                    "-o", str(target), *sources], check=True)


def setup(args):
    """(header, netlist, folder, corner, vdd): signoff's, or made here with tools/sim.py."""
    if "SIGNOFF_DIR" in os.environ:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if key not in os.environ:
                raise SystemExit(f"loop bench: {key} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder,
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
    import sim
    if not args.dir:
        raise SystemExit("loop bench: outside signoff give --dir RUNDIR")
    folder = sim.prepare(args.corner, args.dir)
    return (folder / "header.spice", folder / "cells.spice", Path(folder), args.corner,
            float(sim.corner(args.corner)["vdd"]))


def output_te(clk, t_zero, at):
    """Output time error at the times `at`: TIE of clk's rising edges against an ideal clock at
    N f_ref whose phase is that of the last clk edge at or before t_zero (so it is zero there)."""
    if clk.size < 3 or clk[0] > t_zero:
        raise SystemExit("loop bench: no clk edge before the first feedback edge")
    # from that edge on (the oscillator's start-up before it is not judged)
    clk = clk[clk >= clk[clk <= t_zero][-1]]
    a = clk[0]
    f_ideal = N_RATIO * FREF
    # edge k of the output against edge k of the ideal clock: the error grows to the step (several
    # periods), so edges are counted, not rounded to the ideal grid; each interval must be a period
    ratio = np.diff(clk) * f_ideal
    if np.any((ratio < 0.5) | (ratio > 1.5)):
        raise SystemExit("loop bench: a missing or extra clk edge in the run")
    k = np.arange(clk.size)
    tie = (clk - a) - k / f_ideal
    return np.interp(at, clk, tie)


def step_error_pct(t_rel, te_tr, t_model, te_model, step_s):
    """Largest |te_tr - te_model| over the reference edges t_rel (s after the first feedback edge),
    the model's trajectory interpolated there, as a share (%) of the step."""
    if step_s <= 0 or len(t_rel) == 0:
        raise ValueError("step_error_pct: no step or no edges")
    if t_rel[-1] > t_model[-1] + 1e-12:
        raise ValueError("step_error_pct: the model's run is shorter than the transistor run")
    diff = te_tr - np.interp(t_rel, t_model, te_model)
    return 100.0 * float(np.max(np.abs(diff))) / step_s, diff


def main(argv):
    parser = argparse.ArgumentParser(description="benches model and loop")
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir")
    parser.add_argument("--cycles", type=int, default=None, help="design runs only: reference cycles")
    args = parser.parse_args(argv[1:])
    header, netlist, folder, corner, vdd = setup(args)
    import blocks
    import pll_model as pm
    started = clock.time()

    if args.mode == "model":
        import bench
        try:
            params, figures = bench.run_model_bench(header, netlist, folder / "model", corner, vdd)
        except (blocks.BlockError, ValueError, RuntimeError) as error:
            raise SystemExit(f"model bench: {error}")
        for name, value in figures.items():
            for v in (value if isinstance(value, (list, tuple)) else [value]):
                print(f"{name} = {float(v):.6g}")
        print(f"# model bench: {clock.time() - started:.0f} s at {corner}")
        return 0

    # Block measurements and the model's start.
    try:
        # the start and the comparison need the VCO at the corner's own temperature, the pump, the
        # filter and the bias cell; the other temperatures and the divider are the model bench's
        params = blocks.measure(header, netlist, folder / "blocks", corner, vdd, other_temps=False, div=False)
        import logic_twin
        preset = pm.pick_preset(params, N_RATIO)
        preset["icp"] = int(logic_twin.ICP_TABLE[preset["band"]])
    except (blocks.BlockError, ValueError, RuntimeError) as error:
        raise SystemExit(f"loop bench: {error}")
    cycles = args.cycles if args.cycles is not None and "SIGNOFF_DIR" not in os.environ else CYCLES[corner]
    t_measured = clock.time()
    compile_mash(folder)

    # First run: reference held low, to find the divider's first rising edge.
    time, vectors = run_ngspice(folder, "loop_start.spice", deck(header, netlist, preset, 1.0, 15e-9))
    fb_edges = loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), 0.5 * vdd)
    if len(fb_edges) == 0:
        raise SystemExit("loop bench: the divider gave no edge in the first 15 ns")
    ref_delay = fb_edges[0] + PHASE_LAG
    t_stop = ref_delay + cycles / FREF
    # The model's prediction of this start, before the transistor run.
    predicted = pm.phase_step(params, preset["band"], preset["fine"], preset["icp"], preset["vtune"],
                              step_s=PHASE_LAG, t_stop=t_stop - fb_edges[0] + 20e-9)
    print(f"# preset band {preset['band']} fine {preset['fine']} icp {preset['icp']} vtune {preset['vtune']:.4f} V; "
          f"{cycles} reference cycles ({t_stop * 1e9:.0f} ns); the model predicts lock at "
          f"{predicted['lock_time_s'] * 1e9:.0f} ns after the first feedback edge")

    t_run = clock.time()
    time, vectors = run_ngspice(folder, "loop.spice", deck(header, netlist, preset, ref_delay, t_stop))
    t_done = clock.time()
    figures = loopmeas.measure(time, vectors, FREF, N_RATIO, WINDOW, clock="clk", threshold=vdd / 2,
                               supplies=[("i(vdda)", vdd), ("i(vddd)", vdd)])
    ref = loopmeas.rising_edges(time, loopmeas.pick(vectors, "ref_in"), vdd / 2)
    fb = loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), vdd / 2)
    clk = loopmeas.rising_edges(time, loopmeas.pick(vectors, "clk"), vdd / 2)
    t_ref, err = loopmeas.phase_error(ref, fb, FREF)
    np.savetxt(folder / "phase_error.txt", np.column_stack([t_ref, err]), header="t_s phase_error_ps")
    vtune = loopmeas.pick(vectors, "vtune")
    np.savetxt(folder / "vtune.txt", np.column_stack([time[::50], vtune[::50]]), header="t_s vtune_v")
    figures["init_phase_error_ps"] = float(err[0])
    figures["final_phase_error_ps"] = float(np.mean(err[t_ref > time[-1] - WINDOW]))
    figures["vtune_end_v"] = float(np.mean(vtune[time > time[-1] - WINDOW]))
    if abs(figures["init_phase_error_ps"]) < 1000:
        raise SystemExit("loop bench: the start has a phase error under 1 ns")

    # The step response against the model's, from the step measured at the detector.
    step_s = -figures["init_phase_error_ps"] * 1e-12
    t0 = fb[0]
    model = pm.phase_step(params, preset["band"], preset["fine"], preset["icp"], preset["vtune"],
                          step_s=step_s, t_stop=time[-1] - t0 + 20e-9)
    at = t_ref[t_ref >= t0]
    te_tr = output_te(clk, t0, at)
    try:
        figures["step_error_pct"], diff = step_error_pct(at - t0, te_tr, model["ref_time_s"], model["te_s"], step_s)
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    te_model = np.interp(at - t0, model["ref_time_s"], model["te_s"])
    np.savetxt(folder / "step.txt", np.column_stack([at - t0, te_tr, te_model]),
               header=f"t_after_first_fb_s te_transistors_s te_model_s (step {step_s:.6e} s, corner {corner})")
    figures["model_lock_us"] = float(model["lock_time_s"]) * 1e6

    names = ["lock_tie_pp_ps", "power_mw", "step_error_pct", "init_phase_error_ps", "final_phase_error_ps",
             "vtune_end_v", "model_lock_us"]
    if figures["lock_tie_pp_ps"] <= LOCKED_TIE_PS:
        names.insert(1, "ref_spur_dbc")
    else:
        print(f"# ref_spur_dbc is not printed: the run does not end in lock (time interval error "
              f"{figures['lock_tie_pp_ps']:.1f} ps peak to peak over the last {WINDOW * 1e9:.0f} ns)")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    sim_ns = (time[-1]) * 1e9
    print(f"# loop bench at {corner}: blocks {t_measured - started:.0f} s, transistor run {t_done - t_run:.0f} s "
          f"for {sim_ns:.0f} ns ({(t_done - t_run) / sim_ns:.2f} s a simulated ns), {clock.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
