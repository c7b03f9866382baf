"""Bench `loop`: the whole UVULA-TICK loop at transistor level, locking in ngspice at one corner.

Every analog block is its transistor schematic (spice/pll.spice over the twelve leaf cells); the
MASH 1-1-1 (rtl/mash111.sv inside rtl/mash_ratio.sv) acts through ngspice's d_cosim running Icarus,
clocked by the divider's own output fb through an adc_bridge, and its ratio bits reach the divider
through kit standard-cell buffers (sg13g2_buf_1), as a synthesised block would drive them.

The run:
  * N = 24 + 314573/2^20 = 24.2999992 (3.645 GHz from 150 MHz), a fraction that is not a multiple of 1/8.
  * The reference: a pulse source with 40 ps edges through 50 ohm into two kit inverters (a real
    source impedance and real edges), as an on-chip reference receiver would deliver it.
  * Preset codes: band, fine and icp from kit tie cells (what a register holds after the band search),
    preset and pd low (tie-low); the tuning voltage and the filter's nodes start at a preset voltage.
  * Phase error at the start: a short first run, with the reference held low, finds the divider's
    first rising edge; the reference's first edge is then placed PHASE_LAG after it, so the loop starts
    with the feedback leading by more than 1 ns. The bench measures that first error and fails if it
    is under 1 ns.
  * Trap integration with at most 1/(50 f_out) a step; the figures come from the last 200 ns.
  * Length: the loop (1.5 MHz bandwidth) needs about a microsecond to settle from a 1 ns phase error
    to a time interval error under 20 ps (the full 1.3 us run at typical is under 20 ps from 0.8 us
    on, 10.3 ps at its end), and ngspice takes 6 to 9.5 s a simulated ns on this deck (about 620 PSP
    transistors, one thread). A full lock run, T_LOCK, is `make loop` (2 to 3.5 hours); under
    signoff, which CI runs within its time limit, the run lasts T_SIGNOFF, long enough for the 200 ns
    window and the first part of the acquisition, too short to lock: its lock figure is printed and
    stays unmet.
Printed: lock_tie_pp_ps (peak-to-peak time interval error of clk over the last 200 ns against an
ideal clock at N times the reference, aligned in phase alone), power_mw (mean supply power of vdda
and vddd over the same window; while the loop still acquires, the pump's longer on-time changes it
by under 0.02 mW), ref_spur_dbc only when the run ends in lock (lock_tie_pp_ps at most LOCKED_TIE_PS:
the row defines the spur in lock, and a fit to an acquiring loop's time error is no such figure),
and the bench's own figures init_phase_error_ps, final_phase_error_ps, vtune_end_v.

Environment (signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD.
Outside signoff: `python3 benches/loop.py CORNER [RUNDIR [T_STOP]]` makes its own header with tools/sim.py
and runs T_STOP (default T_LOCK); signoff always runs T_SIGNOFF.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loopmeas  # noqa: E402

FREF = 150e6
NINT, W, FRAC = 24, 20, 314573
N_RATIO = NINT + FRAC / 2 ** W
F_OUT = N_RATIO * FREF
MAX_STEP = 1 / (50 * 3.7e9)          # 50 steps a cycle at the top of the output range
T_LOCK = 1.3e-6                      # the full lock run (make loop)
T_SIGNOFF = 250e-9                   # the run under signoff, within CI's time
WINDOW = 200e-9
LOCKED_TIE_PS = 20.0                 # in lock: the lock rows' bar on the time interval error
PHASE_LAG = 1.0e-9                   # the reference's first edge after the divider's first edge

# Preset codes at each corner (what the band search leaves): the band whose tuning curve in the vco
# bench's table (fine 8; vtune 0.3, 0.6, 0.9 V) reaches 3.645 GHz nearest mid-rail, and the vtune that
# the curve gives there (typical: 27 C; slow: 105 C; fast: -40 C).
PRESETS = {
    "typical": {"band": 21, "fine": 8, "icp": 3, "vtune": 0.565},
    "slow": {"band": 29, "fine": 8, "icp": 3, "vtune": 0.667},
    "fast": {"band": 11, "fine": 8, "icp": 3, "vtune": 0.600},
}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(header, netlist, preset, ref_delay, t_stop, save_all):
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
* start-up kick: a noiseless simulator has no noise to start the oscillator from its symmetric
* operating point, so a 0.2 pC pulse (2 mA for 100 ps at 0.1 ns) across the tank stands in for it
* (a bench stimulus, gone before the first divider edge; the coil shorts any DC differential, so an
* initial condition on the tank can't serve)
ikick xpll.outn xpll.outp pulse(0 2m 0.1n 20p 20p 60p 1)
.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.4e} {t_stop:.6e} 0 {MAX_STEP:.4e}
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


def main(argv):
    corner = os.environ.get("SIGNOFF_CORNER") or (argv[1] if len(argv) > 1 else None)
    if not corner:
        raise SystemExit("loop bench: no corner (SIGNOFF_CORNER, or the first argument)")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        import sim
        folder = sim.prepare(corner, argv[2] if len(argv) > 2 else ROOT / "build/sim" / f"loop.{corner}")
        header, netlist = folder / "header.spice", folder / "cells.spice"
    folder = Path(folder)
    if "SIGNOFF_DIR" in os.environ:
        t_stop = T_SIGNOFF
    else:
        t_stop = float(argv[3]) if len(argv) > 3 else T_LOCK
    preset = PRESETS[corner]
    compile_mash(folder)

    # First run: reference held low, to find the divider's first rising edge.
    time, vectors = run_ngspice(folder, "loop_start.spice", deck(header, netlist, preset, 1.0, 15e-9, False))
    fb_edges = loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.2")))
    if len(fb_edges) == 0:
        raise SystemExit("loop bench: the divider gave no edge in the first 15 ns")
    # The reference chain (two inverters) delays the edge by about 40 ps; the measured error is printed.
    ref_delay = fb_edges[0] + PHASE_LAG

    time, vectors = run_ngspice(folder, "loop.spice", deck(header, netlist, preset, ref_delay, t_stop, True))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    figures = loopmeas.measure(time, vectors, FREF, N_RATIO, WINDOW, clock="clk", threshold=vdd / 2,
                               supplies=[("i(vdda)", vdd), ("i(vddd)", vdd)])
    t_ref, err = loopmeas.phase_error(loopmeas.rising_edges(time, loopmeas.pick(vectors, "ref_in"), vdd / 2),
                                      loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), vdd / 2), FREF)
    np.savetxt(folder / "phase_error.txt", np.column_stack([t_ref, err]), header="t_s phase_error_ps")
    vtune = loopmeas.pick(vectors, "vtune")
    np.savetxt(folder / "vtune.txt", np.column_stack([time[::50], vtune[::50]]), header="t_s vtune_v")
    figures["init_phase_error_ps"] = float(err[0])
    figures["final_phase_error_ps"] = float(np.mean(err[t_ref > time[-1] - WINDOW]))
    figures["vtune_end_v"] = float(np.mean(vtune[time > time[-1] - WINDOW]))
    names = ["lock_tie_pp_ps", "power_mw", "init_phase_error_ps", "final_phase_error_ps", "vtune_end_v"]
    if figures["lock_tie_pp_ps"] <= LOCKED_TIE_PS:
        names.insert(1, "ref_spur_dbc")
    else:
        print(f"# ref_spur_dbc is not printed: the run does not end in lock (time interval error "
              f"{figures['lock_tie_pp_ps']:.1f} ps peak to peak over the last {WINDOW * 1e9:.0f} ns)")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    if abs(figures["init_phase_error_ps"]) < 1000:
        raise SystemExit("loop bench: the start has a phase error under 1 ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
