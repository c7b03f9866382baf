"""Benches `model` and `loop`: the edge-by-edge model fed by this corner's block simulations, and the
whole UVULA-TICK loop at transistor level locking in ngspice from the start that the model picks.

    python3 benches/loop.py model     (bench `model`, under signoff)
    python3 benches/loop.py loop      (bench `loop`, under signoff)
    python3 benches/loop.py loop --corner typical --dir RUNDIR [--cycles N] [--window S] [--no-klu]
                                      (design runs, make loop; the three options are ignored under signoff)

Both modes first measure the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner
(model/blocks.py, its runs side by side: VCO tuning curves against band and vtune, pump currents
against output voltage and code, the detector's overlap, the filter's values, the bias cell's
voltages; for the model also the VCO at -40 and 105 C, the pump, overlap, filter and bias cell at
the other temperature end(s), and the divider's speed); nothing is shared with another bench and
nothing is cached.

Mode `model` then runs the model's figures (model/bench.py: bw_mhz and pm_deg for each coarse band
that covers the output range at the corner's temperature and at each other end, div_headroom_pct,
cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc) and prints them; at the slow corner
alone it then makes the jitter estimate, a model estimate (from .noise and simulated sensitivities):
the noise measurements of tools/vco_noise.py and tools/loop_noise.py at the model's operating point
for N = 24.0 (started beside the block runs once the corner's own VCO curves, pump, filter and bias
cell are in), combined by model/noise.py with the loop's transfer functions, and the modulator's share
from the model's own run in lock on the measured charge table, and prints jitter_rms_ps and one
jitter_SOURCE_ps line a source (model/bench.py jitter_figures; the spectra in RUNDIR/model/noise.json,
the measurements in RUNDIR/model/noise_measured.json). A jitter estimate that can't be made ends the bench non-zero.

Mode `loop` goes on to the transistor deck:
  * Every analog block is its transistor schematic (spice/pll.spice over the twelve leaf cells); the
    MASH 1-1-1 (rtl/mash111.sv inside rtl/mash_ratio.sv) acts through ngspice's d_cosim running
    Icarus, clocked by the divider's own output fb through an adc_bridge, and its ratio bits reach the
    divider through kit standard-cell buffers (sg13g2_buf_1), as a synthesised block drives them.
  * N = 24 + 314573/2^20 = 24.2999992 (3.645 GHz from 150 MHz), a fraction that is not a multiple of 1/8.
  * The reference: a pulse source with 40 ps edges through 50 ohm into two kit inverters (a real
    source impedance and real edges), as an on-chip reference receiver would deliver it.
  * Preset codes and voltage as the logic leaves them (model/bench.py's search_preset, on this
    corner's measurements with the preset path's resistances): the logic's twin runs a cold start
    through its band search to its lock flag in the model, and the band, fine and pump codes that its
    registers then hold are the deck's, with the tuning voltage where that band at that fine code
    reaches N f_ref on every filter node; the codes come from kit tie cells, preset and pd low. The
    band nearest the drift window's middle (pll_model.pick_preset, the former rule) is printed beside it.
  * The operating point, with no node shunt (no rshunt): the deck gives the cells' dynamic nodes the
    states they hold at the start (the divider's tspc23 an and bn with every clock low, the last
    stage's an high so that no modulus output is high, the retimer's qn high so that fb starts low;
    both detector flops armed and idle; clk low, clkb high; the filter's nodes at the preset). A run of
    the operating point alone (ngspice may take its own gmin or source stepping there: printed) gives
    every node's voltage, and each later run of the deck takes them as .nodeset and must reach its
    operating point by Newton's method alone: any "singular matrix", gmin or source stepping or
    transient op in its log fails the bench (the receiver's run the same way; notes/loop-operating-point.md).
  * The start: a first run, with the reference held low, stops at the divider's first rising edge
    (ngspice breakpoints: fb low after 0.2 ns, then fb through vdd/2; START_MAX at the latest). The
    reference's first edge is then placed so that it reaches the detector STEP_TARGET (-600 ps) after
    that edge, i.e. 600 ps before it (the reference receiver's delay, measured at the corner by a short
    run of the receiver loaded as in the loop, taken off at the source: receiver_deck): fb lags the
    reference by 600 ps, the reference step. The modulator's own start adds the other way: out of the
    logic's reset state the MASH 1-1-1 gives ratio 24 for its first periods, and fb's open-loop phase
    settles 329 ps ahead of where it started (mash_lead, from model/mash.py, bit-exact with the logic).
    The net phase error, the step measured at the detector plus that lead (start_net_ps, about -271 ps:
    fb behind), and the reference step by itself must each be at least 250 ps in size (NET_MIN,
    STEP_MIN: large against the modulator's phase wander, 193 ps rms open loop, and outside the
    detector's steeper region within about 150 ps of zero), else the bench fails; the step was chosen
    with the model (notes/loop-start-step.md).
  * The detector at the start: the start run saves its outputs. Where the operating point leaves the
    DN flop set all the same, the pump would sink from t = 0 to the first reference edge; the start
    then runs again, and the main run too, with one reference pulse at 0.05 ns ahead of the train,
    which clears it. A UP flop left set fails the bench, and so does a detector that is not idle from
    2 ns after that pulse (from t = 0 without it) until 0.2 ns before fb's first edge
    (notes/loop-start-detector-state.md). The model starts from the filter's three node voltages at
    fb's first edge, read from the start run.
  * The model of the loop: the corner's block measurements (the fine bank at fine 17 and 15 alone,
    blocks.FINE_UNIT_CODES, its table the line through them: the loop runs at fine_mid, whose offset
    is zero; the model bench measures every code), with the preset band's own tuning curve
    measured again beside the start run (before it where $UVULA_BLOCK_JOBS allows one ngspice process
    alone) by blocks.measure_band: seven points over the span of vtune that the model's start runs
    through on the block table, 20 mV beyond each end, the band held from its operating point, buf
    driving the divider itself and the loop's pin and wire loads, its operating point reached by
    Newton's method alone from its own operating-point run (notes/model-vco-table-vs-loop.md); the
    bench fails if the model's prediction or its run takes vtune outside that span.
  * Length: the model's predicted lock for this start (pll_model.phase_step: the first reference edge
    after which the output's time interval error over the trailing 200 ns stays under 20 ps, counted
    from fb's first edge) plus LOCK_MARGIN (120 ns), in whole reference cycles from fb's first edge
    (run_cycles), computed at run time and printed.
  * Trap integration with at most 1/(50 f) a step, f = 3.7 GHz; `set xtrtol=7` keeps ngspice's default
    truncation tolerance, which the XSPICE elements would otherwise lower to 1 for the whole circuit
    (notes/loop-xtrtol.md); `.options klu` (the same figures at the bench's print precision as the
    default solver, notes/loop-klu.md); only the vectors that the bench reads are saved.
  * The same start through the model (pll_model.phase_step, with the step measured at the detector)
    gives the model's output phase response; step_error_pct is the largest difference between the
    two output time-error trajectories (each zero at the first feedback edge, sampled at the reference
    edges over the whole run), as a share of the reference step by itself (its size, the step measured
    at the detector); step_error_net_pct the same difference as a share of the net.
  * The loop's own offset: phase_offset_ps is the mean phase error at the detector (fb minus ref) over
    the rows' window less the modulator's share of it, the mean over the same reference edges of the
    model's phase errors from the same start with a matched pump (pll_model.matched_pump: up and down
    currents both their mean, so that its only error in lock is the modulator's), which is printed as
    modulator_share_ps (tools/loopmeas.py offset_without_modulator). The pump bench's
    static_phase_error_ps is ref minus fb: the other sign.
  * The oscillator against the model's curve: vco_offset_ppm, the clk cycles counted over the rows'
    window against those that the model's curve of the preset band gives along the run's own vtune
    (tools/loopmeas.py vco_offset_ppm; positive when the oscillator runs above the curve), at the lock
    voltage; vco_offset_run_ppm the same from OFFSET_FROM (20 ns, after the oscillator's start-up) to
    the end; a comment line gives the window's offset against the five-point block table's curve.
Printed: lock_tie_pp_ps (peak-to-peak time interval error of clk over the last 200 ns against an
ideal clock at N times the reference, aligned in phase alone), power_mw (mean supply power of vdda
and vddd over the same window), ref_spur_dbc only when the run ends in lock (lock_tie_pp_ps at most
LOCKED_TIE_PS: the row defines the spur in lock), step_error_pct, and the bench's own figures
step_error_net_pct, init_phase_error_ps (the first detector pair, fb minus reference), start_net_ps,
final_phase_error_ps (the mean over the window), phase_offset_ps, modulator_share_ps, vco_offset_ppm,
vco_offset_run_ppm, vtune_end_v (the time average over the window), model_lock_us. RUNDIR/model_params.json
holds the model's parameters.

Environment (signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD.
Outside signoff the bench makes its own header and cells with tools/sim.py in --dir.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import loopmeas  # noqa: E402
from blocks import nodeset_lines, op_control, op_nodes, op_problems  # noqa: E402,F401

FREF = 150e6
NINT, W, FRAC = 24, 20, 314573
N_RATIO = NINT + FRAC / 2 ** W
MAX_STEP = 1 / (50 * 3.7e9)          # 50 steps a cycle at the top of the output range
WINDOW = 200e-9
LOCKED_TIE_PS = 20.0                 # in lock: the lock rows' bar on the time interval error
XTRTOL = 7
START_MAX = 30e-9                    # the start run ends at fb's first edge, and at 30 ns at the latest
# The start: the reference's first edge reaches the detector STEP_TARGET after the divider's first
# (negative: before it), a reference step of 600 ps with fb behind. The modulator's own start adds the
# other way: out of reset the MASH 1-1-1 gives ratio 24 for its first periods, and fb's open-loop phase
# settles mash_lead() = 329 ps ahead of where it started, so the net phase error is 329 + STEP_TARGET =
# -271 ps (fb behind). Either sign of a step of at least 250 ps by itself would do; the model's lock for
# each corner and step (notes/loop-start-step.md) is shortest for a step opposite the lead whose net is
# still 250 ps or more. The source's edge goes the receiver's delay earlier (receiver_deck, measured at
# the corner); the step actually made is measured at the detector (init_phase_error_ps) and is what the
# model, the net and the comparison use.
STEP_TARGET = -600e-12
RX_EDGE = 1e-9                       # the receiver run's one edge
# The detector at the start: a DN flop left set by the operating point (fb high there) would sink the
# pump's current from t = 0 to the first reference edge; one reference pulse at CLEAR_AT clears it.
CLEAR_AT, CLEAR_HIGH = 0.05e-9, 1.0e-9
CLEAR_IDLE = 2.0e-9                  # the detector idle from this long after the pulse (slow: reset by 1.2 ns)
START_SAVES = ("v(xpll.up)", "v(xpll.dn)", "v(xpll.cpout)", "v(xpll.xlpf.z)")
# The reference step by itself is at least STEP_MIN, and the net phase error at least NET_MIN (either
# sign): large against the MASH's own phase wander at the detector (193 ps rms open loop) and outside the
# detector's steeper region within about 150 ps of zero; a start short of either fails the bench.
STEP_MIN = 250e-12
NET_MIN = 250e-12
# The oscillator's offset against the model's curve over the whole run is taken from OFFSET_FROM on
# (its start-up, from the kick at 0.1 ns, settles within 10 ppm by about 12 ns).
OFFSET_FROM = 20e-9
# Length: the model's predicted lock for this start (the first reference edge after which the
# output's TIE over the trailing 200 ns stays under 20 ps, counted from the first fb edge), plus
# LOCK_MARGIN, in whole reference cycles (notes/loop-start-step.md).
LOCK_MARGIN = 120e-9
PREDICT_SPAN = 2.0e-6                # the model's prediction runs this long after fb's first edge


def bits(value, width):
    """The WIDTH bits of VALUE, most significant first (ValueError for a value that does not fit)."""
    if not (isinstance(value, int) and 0 <= value < 1 << width):
        raise ValueError(f"code {value!r} does not fit {width} bits")
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(header, netlist, preset, ref_delay, t_stop, xtrtol=XTRTOL, vdd=1.2, stop_at_fb=False, klu=True,
         clear_at=None, extra_saves=(), nodesets=None, op_only=False):
    """The closed-loop deck. stop_at_fb: the transient stops at the divider's first rising edge (fb
    below 0.3 vdd after 0.2 ns, then above vdd/2), at t_stop at the latest. klu: `.options klu`.
    clear_at: one more reference pulse (CLEAR_HIGH long) from that time, ahead of the periodic train,
    whose edge clears a DN flop that the operating point left set. extra_saves: vectors saved besides
    the bench's own. nodesets: {node: volts}, the operating point's starting values (.nodeset).
    op_only: the operating point alone (a transient of one 0.1 ps step), every vector written to
    OP_DATA."""
    # Constant codes come from one kit tie-high and one tie-low cell, as synthesis maps constants.
    codes = ["xtiehi one vdrv 0 sg13g2_tiehi", "xtielo zero vdrv 0 sg13g2_tielo"]
    level = {1: "one", 0: "zero"}
    band = " ".join(level[b] for b in bits(preset["band"], 5))
    fine = " ".join(level[b] for b in bits(preset["fine"], blocks.FINE_BITS))
    icp = " ".join(level[b] for b in bits(preset["icp"], 4))
    # on a 1 uV grid: the model's value ends in bits of numpy's least squares, whose OpenBLAS kernel
    # follows the host's CPU, and a deck that differs in its 16th digit takes other time steps
    v0 = f"{preset['vtune']:.6f}"
    tper = 1 / FREF
    saves = " ".join(["v(clk) v(ref_in) v(fb) v(vtune) i(vdda) i(vddd)", *extra_saves])
    if clear_at is None:
        source = f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {tper / 2 - 40e-12:.6e} {tper:.6e})"
    else:
        source = (f"vref refsrc refclr pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {tper / 2 - 40e-12:.6e} {tper:.6e})\n"
                  f"* one pulse ahead of the train: its edge clears the detector's DN flop, left set by the operating point\n"
                  f"vclr refclr 0 pulse(0 {{vdd}} {clear_at:.6e} 40p 40p {CLEAR_HIGH:.6e} 1)")
    return f"""* UVULA-TICK closed loop at transistor level (written by benches/loop.py)
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/vco.spice"
.include "{ROOT}/spice/div.spice"
.include "{ROOT}/spice/pll.spice"
.option method=trap
{".options klu" if klu else "* (KLU off: the Sparse 1.3 solver)"}
* no node shunt (rshunt): the operating point is reached from the cells' own states below and, as
* .nodeset, the node voltages of the bench's own operating-point run (notes/loop-operating-point.md)
* the loop's two supplies (their power is power_mw), and the supply of the bench's drivers and the
* logic's output cells (reference inverters, tie cells, ratio buffers), which is not the loop's
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* reference: 40 ps edges through 50 ohm into two kit inverters
{source}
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
* the detector's UP flop starts armed and idle (au high, its request node bu high, su low), as between
* two edges: with ref held low its flop holds either state at DC, and a request left on could not be
* cleared before the first reference edge (a DN request left on by a high fb is cleared by a pulse)
.ic v(xpll.xpfd.au)={{vdd}} v(xpll.xpfd.bu)={{vdd}} v(xpll.xpfd.su)=0
* the divider's clock starts low (clkb high): buf holds both at its last stage's switching point at DC,
* where the divider's TSPC cells have no unique DC state (xschem/buf.sch)
.ic v(clk)=0 v(clkb)={{vdd}}
* the divider's dynamic nodes as its cells hold them with their clocks low: each tspc23's an and bn,
* which float once its clock has fallen, at 0 (its output, the next stage's clock, low too), but the
* last stage's an high, so that every stage's modulus output is low and the retimer, whose qn is held
* high (fb low), keeps fb low at the first rise of clk; and the detector's DN flop armed and idle like
* the UP flop (ad and bd high, sd low): with fb low it holds that state, and no DN request is left on
.ic {DIVIDER_IC}
.ic v(xpll.xpfd.ad)={{vdd}} v(xpll.xpfd.bd)={{vdd}} v(xpll.xpfd.sd)=0
{nodeset_lines(nodesets)}
* start-up kick: a noiseless simulator has no noise to start the oscillator from its symmetric
* operating point, so a 0.2 pC pulse (2 mA for 100 ps at 0.1 ns) across the tank stands in for it
* (a bench stimulus, gone before the first divider edge; the coil shorts any DC differential, so an
* initial condition on the tank can't serve)
ikick xpll.outn xpll.outp pulse(0 2m 0.1n 20p 20p 60p 1)
.control
set wr_singlescale
set wr_vecnames
set xtrtol={xtrtol}
{op_control(OP_DATA) if op_only else control_lines(saves, stop_lines(vdd) if stop_at_fb else tran_line(t_stop))}
.endc
.end
"""


def control_lines(saves, tran):
    return "\n".join([f"save {saves}", tran, "rusage all", f"wrdata loop.txt {saves}"])


# The operating point alone (blocks.op_control: one 0.1 ps step of the transient, every vector written):
# loop_op.txt from the loop deck, receiver_op.txt from the receiver's.
OP_DATA, RX_OP_DATA = "loop_op.txt", "receiver_op.txt"
# the divider's dynamic nodes given their held state at the operating point (blocks.DIVIDER_HELD)
DIVIDER_IC = blocks.divider_ic("xpll.xdiv")


def tran_line(t_stop):
    return f"tran {MAX_STEP:.4e} {t_stop:.6e} 0 {MAX_STEP:.4e}"


def stop_lines(vdd):
    """Control lines that end the transient at fb's first rising edge: a breakpoint when fb is low
    (after 0.2 ns), then one when it rises through vdd/2, and `resume` in between (ngspice's stop
    conditions are taken together, so a divider that starts high first has to fall)."""
    return "\n".join([f"stop when time > 0.2n when v(fb) < {0.3 * vdd:.4f}", tran_line(START_MAX),
                      "delete all", f"stop when v(fb) > {0.5 * vdd:.4f}", "resume"])


def receiver_deck(header, netlist, vdd, t_edge=RX_EDGE, nodesets=None, op_only=False):
    """The reference receiver of the loop deck (the same source, 50 ohm and two kit inverters) alone,
    loaded as ref_in is in spice/pll.spice: the detector's ref input and the window monitor's clock,
    those cells' other inputs as at the loop's start (fb low, the monitor's thresholds and input from a
    bias cell); one edge at t_edge. Its delay places the loop's first reference edge. nodesets and
    op_only as for deck() (its operating point to RX_OP_DATA)."""
    import blocks
    cells = blocks.read_text(netlist)
    pfd = blocks.instance("xpfd", "pfd", blocks.subckt_ports(cells, "pfd"),
                          {"ref": "ref_in", "fb": "zero", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                           "vdd": "vddd", "vss": "0"})
    vtmon = blocks.instance("xvtmon", "vtmon", blocks.subckt_ports(cells, "vtmon"),
                            {"vtune": "vmid", "vthi": "vthi", "vtlo": "vtlo", "clk": "ref_in", "hi": "hi", "lo": "lo",
                             "vdd": "vddd", "vss": "0"})
    bias = blocks.instance("xbias", "bias", blocks.subckt_ports(cells, "bias"),
                           {"pd": "zero", "vbn": "vbn", "vbp": "vbp", "vbtail": "vbtail", "vmid": "vmid",
                            "vthi": "vthi", "vtlo": "vtlo", "vdd": "vdda", "vss": "0"})
    tper = 1 / FREF
    return f"""* UVULA-TICK reference receiver and its load in the loop (written by benches/loop.py)
.include "{header}"
.include "{netlist}"
.option method=trap
* no node shunt: the detector's flops armed and idle as in the loop deck, and the node voltages of the
* bench's own operating-point run as .nodeset
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {t_edge:.6e} 40p 40p {tper / 2 - 40e-12:.6e} {tper:.6e})
rref refsrc refa 50
xrefi1 refb refa vdrv 0 sg13g2_inv_2
xrefi2 ref_in refb vdrv 0 sg13g2_inv_4
xtielo zero vddd 0 sg13g2_tielo
{pfd}
{vtmon}
{bias}
.ic v(xpfd.au)={{vdd}} v(xpfd.bu)={{vdd}} v(xpfd.su)=0 v(xpfd.ad)={{vdd}} v(xpfd.bd)={{vdd}} v(xpfd.sd)=0
{nodeset_lines(nodesets)}
.control
set wr_singlescale
set wr_vecnames
{op_control(RX_OP_DATA) if op_only else chr(10).join(["save v(ref_in)", f"tran 1p {t_edge + 1e-9:.6e} 0 1p", "wrdata receiver.txt v(ref_in)"])}
.endc
.end
"""


def receiver_delay(time, ref_in, vdd, t_edge=RX_EDGE):
    """The receiver's delay: ref_in's first rise through vdd/2 after the source's edge starts at
    t_edge. ValueError unless exactly one rise follows and the delay is 10 to 500 ps."""
    rises = loopmeas.rising_edges(time, ref_in, 0.5 * vdd)
    rises = rises[rises > t_edge]
    if rises.size != 1:
        raise ValueError(f"the reference receiver gave {rises.size} rising edges after its input's edge, not one")
    delay = float(rises[0] - t_edge)
    if not 10e-12 <= delay <= 500e-12:
        raise ValueError(f"the reference receiver's delay {delay * 1e12:.1f} ps is not a receiver's")
    return delay


DETECTOR_IC_NODES = ("au", "bu", "su", "ad", "bd", "sd")
DIVIDER_IC_NODES = {"tspc23": ("an", "bn"), "div": ("qn",)}


def check_detector_nodes(cells_text, nodes=DETECTOR_IC_NODES, cell="pfd"):
    """ValueError unless subcircuit CELL in CELLS_TEXT has every node that the deck's .ic names (an
    .ic on a node that is not there would be dropped without a word)."""
    joined = re.sub(r"\n\+", " ", cells_text)
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s(.*?)^\.ends", joined)
    if not found:
        raise ValueError(f"the netlist has no .subckt {cell}")
    names = set()
    for line in found.group(1).splitlines():
        names.update(tok for tok in line.split() if "=" not in tok)
    missing = [n for n in nodes if n not in names]
    if missing:
        raise ValueError(f"the {cell} cell has no node(s) {', '.join(missing)} for the deck's initial state")


def check_initial_state_nodes(cells_text, div_text):
    """check_detector_nodes for the detector's and the divider's nodes that the deck's .ic names."""
    check_detector_nodes(cells_text)
    check_detector_nodes(cells_text, DIVIDER_IC_NODES["tspc23"], "tspc23")
    check_detector_nodes(div_text, DIVIDER_IC_NODES["div"], "div")


def detector_at_start(time, up, dn, vdd):
    """(up, dn) at the operating point (t = 0), each True when above vdd/2."""
    if len(time) < 2 or time[0] != 0.0:
        raise ValueError("the start run has no point at t = 0")
    return bool(up[0] > 0.5 * vdd), bool(dn[0] > 0.5 * vdd)


def detector_idle(time, up, dn, vdd, t_from, t_to):
    """ValueError unless UP and DN both stay under vdd/2 over [t_from, t_to] (the detector idle before
    the start), and that span holds samples."""
    sel = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(sel) < 2:
        raise ValueError(f"no samples of the detector from {t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns")
    if np.any(up[sel] > 0.5 * vdd) or np.any(dn[sel] > 0.5 * vdd):
        raise ValueError(f"the detector is not idle from {t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns before the start "
                         f"(UP up to {up[sel].max():.3f} V, DN up to {dn[sel].max():.3f} V)")


def run_ngspice(folder, name, text, data="loop.txt", op_check=True):
    """Run deck NAME in FOLDER; (time, vectors) of its DATA file. SystemExit on an ngspice error word, a
    missing waveform, or (op_check) an operating point that needed more than Newton's method."""
    (folder / name).write_text(text)
    (folder / data).unlink(missing_ok=True)           # a waveform from an earlier run is never read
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
    problems = op_problems(body)
    if op_check and problems:
        raise SystemExit(f"loop bench: the operating point of {folder / name} was not reached by Newton's method "
                         f"from its .nodeset: {problems[0]}")
    data = folder / data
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


def mash_lead(f_vco, n=5000, settle=50):
    """How far (s) the modulator's own start puts fb ahead of where it started, open loop: out of the
    logic's reset state the MASH 1-1-1's fb periods (model/mash.py, bit-exact with rtl/mash111.sv)
    last NINT + dn against N_RATIO, so fb's phase against an ideal divider of N_RATIO at F_VCO ramps by
    -(N_RATIO - NINT)/F_VCO a period until the carries come, then wanders about a settled mean; the
    lead is minus that mean over fb edges SETTLE..N (329.2 ps at N = 24.3, f_vco = N 150 MHz)."""
    import mash
    ratios = mash.divide_ratios(NINT, FRAC, W, n)
    phase = np.concatenate([[0.0], np.cumsum(ratios - N_RATIO)]) / f_vco
    return -float(np.mean(phase[settle:]))


def start_net(step_s, lead_s, step_min=STEP_MIN, net_min=NET_MIN):
    """The net phase error of the start (s, positive with fb ahead of the reference): the reference step
    made at the detector (fb ahead by step_s) plus the modulator's lead. ValueError unless the step by
    itself is at least STEP_MIN in size and the net at least NET_MIN in size (either sign), both finite."""
    step_s, lead_s = float(step_s), float(lead_s)
    net = step_s + lead_s
    if not (math.isfinite(net) and abs(step_s) >= step_min and abs(net) >= net_min):
        raise ValueError(f"the start is a reference step of {step_s * 1e12:.1f} ps at the detector and a net phase error "
                         f"of {net * 1e12:.1f} ps (with {lead_s * 1e12:.1f} ps of the modulator's start): it needs a step "
                         f"of at least {step_min * 1e12:.0f} ps and a net of at least {net_min * 1e12:.0f} ps, either sign")
    return net


def run_cycles(lock_s, margin_s=LOCK_MARGIN):
    """Reference cycles of the transistor run from fb's first edge: the model's predicted lock plus the
    margin, rounded up; ValueError unless the lock time is a finite positive time."""
    if not (math.isfinite(lock_s) and lock_s > 0):
        raise ValueError(f"no predicted lock time ({lock_s})")
    return int(math.ceil((lock_s + margin_s) * FREF - 1e-9))


def step_error_pct(t_rel, te_tr, t_model, te_model, step_s):
    """Largest |te_tr - te_model| over the reference edges t_rel (s after the first feedback edge),
    the model's trajectory interpolated there, as a share (%) of the size of the step step_s (either
    sign: the reference step, or for comparison the net)."""
    if not (math.isfinite(step_s) and step_s != 0) or len(t_rel) == 0:
        raise ValueError("step_error_pct: no step or no edges")
    if t_rel[-1] > t_model[-1] + 1e-12:
        raise ValueError("step_error_pct: the model's run is shorter than the transistor run")
    diff = te_tr - np.interp(t_rel, t_model, te_model)
    return 100.0 * float(np.max(np.abs(diff))) / abs(step_s), diff


def within_grid(vtune, grid, what):
    """ValueError unless every vtune lies within the measured grid's span."""
    vtune = np.asarray(vtune, float)
    if vtune.size == 0 or not np.all(np.isfinite(vtune)):
        raise ValueError(f"{what}: no tuning voltages")
    if vtune.min() < grid[0] or vtune.max() > grid[-1]:
        raise ValueError(f"{what} runs vtune over {vtune.min():.4f}..{vtune.max():.4f} V, outside the preset band's "
                         f"measured {grid[0]:.4f}..{grid[-1]:.4f} V")


def curve_of(params, band, fine):
    """The model's tuning curve of BAND at FINE and the corner's temperature, as a function of vtune."""
    import pll_model as pm
    p = pm.as_params(params)
    return lambda v: np.asarray(p.vco.freq(band, fine, np.asarray(v, float), p.temp_c), float)


def main(argv):
    parser = argparse.ArgumentParser(description="benches model and loop")
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir")
    parser.add_argument("--cycles", type=int, default=None, help="design runs only: reference cycles")
    parser.add_argument("--window", type=float, default=None,
                        help="design runs only: the window of the lock figures (s), for short comparison runs")
    parser.add_argument("--no-klu", action="store_true", help="design runs only: the deck without .options klu")
    args = parser.parse_args(argv[1:])
    header, netlist, folder, corner, vdd = setup(args)
    import blocks
    import pll_model as pm
    started = clock.time()

    if args.mode == "model":
        import bench
        try:
            noise_early = corner == bench.NOISE_CORNER
            out = bench.run_model_bench(header, netlist, folder / "model", corner, vdd, noise_early=noise_early)
            params, figures = out[:2]
        except (blocks.BlockError, ValueError, RuntimeError) as error:
            raise SystemExit(f"model bench: {error}")
        for name, value in figures.items():
            for v in (value if isinstance(value, (list, tuple)) else [value]):
                print(f"{name} = {float(v):.6g}")
        sys.stdout.flush()
        block_s = json.loads((folder / "model" / "blocks_log.json").read_text())["seconds"]
        if corner == bench.NOISE_CORNER:
            # the jitter estimate: its measurements started beside the block runs once the corner's
            # own were in; combined after the other figures (printed above, so a failure here leaves
            # them in the log); a missing noise module, a failed run or a garbled input ends the bench
            # non-zero
            noise_started = clock.time()
            try:
                # the loop's detector-and-pump gain as the model's figures took it (model_figures' log)
                log = json.loads((folder / "model" / "model_log.json").read_text())
                if "gain_ratio" not in log:
                    raise ValueError("model_log.json holds no gain_ratio (the in-lock slope ratio)")
                jitter, result = bench.jitter_figures(params, header, netlist, folder / "model", vdd,
                                                      gain_ratio=log["gain_ratio"], measured=out[2]())
            except (blocks.BlockError, ValueError, RuntimeError) as error:
                raise SystemExit(f"model bench: no jitter figure: {error}")
            op = result["op"]
            print(f"# jitter: {result['estimate']}, 10 kHz to 75 MHz, at N = {op['n']:g} (band {op['band']}, "
                  f"fine {op['fine']}, vtune {op['vtune_v']:.3f} V, icp {op['icp']}, detector-and-pump gain "
                  f"{op['gain_ratio']:.3f} times the DC currents), pump duty {result['duty']['duty']:.4f}; "
                  f"measurements {result['seconds']['measurements']:.0f} s, of which {clock.time() - noise_started:.0f} s "
                  f"after the other figures")
            print(bench.jitter_lines(result)[1])        # the modulator's run in lock on the charge table
            for name, value in jitter.items():
                print(f"{name} = {float(value):.6g}")
        print(f"# model bench: {clock.time() - started:.0f} s at {corner} (block measurements {block_s:.0f} s)")
        return 0

    # Block measurements and the model's start.
    try:
        # the start and the comparison need the VCO at the corner's own temperature, the pump, the
        # filter and the bias cell; the other temperatures and the divider are the model bench's
        params = blocks.measure(header, netlist, folder / "blocks", corner, vdd, other_temps=False, div=False,
                                fine_codes=blocks.FINE_UNIT_CODES, preset=True)
        import bench
        # the registers as the logic leaves them after its band search (the twin's cold start on these
        # measurements), and beside it the model's own pick (the band nearest the window's middle)
        preset = bench.search_preset(params)
        nearest_mid = pm.pick_preset(params, N_RATIO)
    except (blocks.BlockError, ValueError, RuntimeError) as error:
        raise SystemExit(f"loop bench: {error}")
    design = "SIGNOFF_DIR" not in os.environ
    window = args.window if args.window is not None and design else WINDOW
    t_measured = clock.time()
    compile_mash(folder)
    # The preset band's own tuning curve on a fine vtune grid (blocks.measure_band), over the span that the
    # model, on the table, runs vtune through from this start (with BAND_MARGIN beyond each end): the
    # model that sizes the run and is compared with the transistors takes this curve (the table's five
    # points 0.15 V apart leave any curve through them 20 to 100 ppm off the settled curve between them,
    # notes/model-vco-table-vs-loop.md). It runs beside the
    # start run and the receiver's run.
    band_runner = blocks.Runner(folder / "band", 1)
    band_pool = ThreadPoolExecutor(max_workers=1)
    try:
        span = pm.phase_step(params, preset["band"], preset["fine"], preset["icp"], preset["vtune"],
                             step_s=STEP_TARGET, t_stop=PREDICT_SPAN)["vtune_v"]
        grid = blocks.band_grid(min(float(np.min(span)), preset["vtune"]), max(float(np.max(span)), preset["vtune"]))
        band_run = band_pool.submit(blocks.measure_band, band_runner, "vco_band", header, netlist, vdd, params["temp_c"],
                                    preset["band"], grid, params["vco"], preset["fine"])
        if blocks.block_jobs() < 2:
            band_run.result()            # one ngspice process at a time: it runs before the start run
    except (blocks.BlockError, ValueError) as error:
        band_runner.close()
        band_pool.shutdown(cancel_futures=True)
        raise SystemExit(f"loop bench: {error}")

    # First run: the reference held low, ended at the divider's first rising edge. Where the operating
    # point leaves the detector's DN flop set (fb high there), it runs again with one reference pulse
    # at CLEAR_AT that clears it; the detector must then be idle until the start.
    t_start = clock.time()
    try:
        check_initial_state_nodes(Path(netlist).read_text(), (ROOT / "spice/div.spice").read_text())
    except (ValueError, OSError) as error:
        raise SystemExit(f"loop bench: {error}")
    # The operating point: a run of the operating point alone (ngspice may take its own gmin or source
    # stepping there), whose node voltages every later run of the deck takes as .nodeset; each of those
    # must then reach its operating point by Newton's method alone, or the bench fails (run_ngspice).
    op_text = deck(header, netlist, preset, 1.0, START_MAX, vdd=vdd, klu=not args.no_klu, op_only=True)
    _, op_vectors = run_ngspice(folder, "loop_op.spice", op_text, data=OP_DATA, op_check=False)
    op_notes = op_problems((folder / "loop_op.spice.log").read_text(errors="replace"))
    try:
        nodesets = op_nodes(op_vectors, op_text)
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    clear_at = None
    for attempt in range(2):
        time, vectors = run_ngspice(folder, "loop_start.spice",
                                    deck(header, netlist, preset, 1.0, START_MAX, vdd=vdd, stop_at_fb=True,
                                         klu=not args.no_klu, clear_at=clear_at, extra_saves=START_SAVES,
                                         nodesets=nodesets))
        up, dn = loopmeas.pick(vectors, "v(xpll.up)"), loopmeas.pick(vectors, "v(xpll.dn)")
        try:
            up0, dn0 = detector_at_start(time, up, dn, vdd)
        except ValueError as error:
            raise SystemExit(f"loop bench: {error}")
        if clear_at is None and up0 and not dn0:
            raise SystemExit("loop bench: the operating point leaves the detector's UP flop set; no reference edge clears it")
        if clear_at is None and dn0 and not up0:
            clear_at = CLEAR_AT
            continue
        break
    fb_edges = loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), 0.5 * vdd)
    if len(fb_edges) == 0:
        raise SystemExit(f"loop bench: the divider gave no rising edge in the first {START_MAX * 1e9:.0f} ns")
    idle_from = 0.0 if clear_at is None else clear_at + CLEAR_IDLE
    try:
        detector_idle(time, up, dn, vdd, idle_from, fb_edges[0] - 0.2e-9)
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    # the filter's three nodes at fb's first edge, where the model starts
    x0 = tuple(float(np.interp(fb_edges[0], time, loopmeas.pick(vectors, name)))
               for name in ("v(xpll.cpout)", "v(xpll.xlpf.z)", "v(vtune)"))
    t_start_run = clock.time() - t_start
    start_ns = time[-1] * 1e9
    # the receiver's delay at this corner, its load as in the loop: the source's edge goes that much earlier
    rx_op_text = receiver_deck(header, netlist, vdd, op_only=True)
    _, rx_op = run_ngspice(folder, "receiver_op.spice", rx_op_text, data=RX_OP_DATA, op_check=False)
    try:
        rx_nodesets = op_nodes(rx_op, rx_op_text)
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    rx_time, rx_vectors = run_ngspice(folder, "receiver.spice", receiver_deck(header, netlist, vdd, nodesets=rx_nodesets),
                                      data="receiver.txt")
    try:
        rx_delay = receiver_delay(rx_time, loopmeas.pick(rx_vectors, "ref_in"), vdd)
    except (ValueError, loopmeas.MeasureError) as error:
        raise SystemExit(f"loop bench: {error}")
    ref_delay = fb_edges[0] + STEP_TARGET - rx_delay
    try:
        start_net(STEP_TARGET, mash_lead(N_RATIO * FREF))     # the start planned (the one made is checked after)
        vco_band = band_run.result()
    except (ValueError, blocks.BlockError) as error:
        raise SystemExit(f"loop bench: {error}")
    finally:
        band_runner.close()
        band_pool.shutdown(cancel_futures=True)
    t_band = sum(band_runner.seconds.values())
    # the model of the loop: the corner's block measurements with the preset band's fine curve
    model_params = {**params, "vco": vco_band}
    (folder / "model_params.json").write_text(json.dumps(model_params, indent=1) + "\n")
    # The model's prediction of this start, before the transistor run; the run's length from it.
    predicted = pm.phase_step(model_params, preset["band"], preset["fine"], preset["icp"], x0,
                              step_s=STEP_TARGET, t_stop=PREDICT_SPAN)
    if not math.isfinite(predicted["lock_time_s"]):
        raise SystemExit(f"loop bench: the model predicts no lock within {PREDICT_SPAN * 1e6:.1f} us of this start")
    try:
        within_grid(predicted["vtune_v"], grid, "the model's prediction")
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    cycles = run_cycles(predicted["lock_time_s"])
    if args.cycles is not None and design:
        cycles = args.cycles
    t_stop = fb_edges[0] + cycles / FREF
    print(f"# preset band {preset['band']} fine {preset['fine']} icp {preset['icp']} vtune {preset['vtune']:.4f} V, the "
          f"registers after the logic's band search (its twin's cold start, lock at {preset['lock_us']:.2f} us; the band "
          f"nearest the drift window's middle is {nearest_mid['band']}, at {nearest_mid['vtune']:.4f} V); "
          f"the start run ended at {start_ns:.2f} ns (fb's first edge at {fb_edges[0] * 1e9:.3f} ns); the model predicts "
          f"lock at {predicted['lock_time_s'] * 1e9:.0f} ns after it for a step of {STEP_TARGET * 1e12:.0f} ps; "
          f"the reference receiver's delay {rx_delay * 1e12:.1f} ps; "
          f"{'a reference pulse at %.2f ns clears the DN flop that the operating point left set; ' % (clear_at * 1e9) if clear_at else ''}"
          f"the filter's nodes at that edge {x0[0]:.4f}, {x0[1]:.4f}, {x0[2]:.4f} V; the preset band's curve measured at "
          f"{len(grid)} points {grid[0]:.4f}..{grid[-1]:.4f} V ({t_band:.0f} s); "
          f"{cycles} reference cycles ({t_stop * 1e9:.0f} ns: the model's lock and {LOCK_MARGIN * 1e9:.0f} ns); the operating "
          f"point from {len(nodesets)} node voltages of its own run"
          f"{' (which took: ' + '; '.join(sorted(set(op_notes))) + ')' if op_notes else ''}")

    t_run = clock.time()
    time, vectors = run_ngspice(folder, "loop.spice", deck(header, netlist, preset, ref_delay, t_stop, vdd=vdd,
                                                           klu=not args.no_klu, clear_at=clear_at, nodesets=nodesets))
    t_done = clock.time()
    try:
        figures = loopmeas.measure(time, vectors, FREF, N_RATIO, window, clock="clk", threshold=vdd / 2,
                                   supplies=[("i(vdda)", vdd), ("i(vddd)", vdd)])
    except loopmeas.MeasureError as error:
        raise SystemExit(f"loop bench: {error}")
    ref = loopmeas.rising_edges(time, loopmeas.pick(vectors, "ref_in"), vdd / 2)
    fb = loopmeas.rising_edges(time, loopmeas.pick(vectors, "fb"), vdd / 2)
    clk = loopmeas.rising_edges(time, loopmeas.pick(vectors, "clk"), vdd / 2)
    t_ref, err = loopmeas.phase_error(ref, fb, FREF)
    np.savetxt(folder / "phase_error.txt", np.column_stack([t_ref, err]), header="t_s phase_error_ps")
    vtune = loopmeas.pick(vectors, "vtune")
    np.savetxt(folder / "vtune.txt", np.column_stack([time[::50], vtune[::50]]), header="t_s vtune_v")
    figures["init_phase_error_ps"] = float(err[0])
    figures["final_phase_error_ps"] = float(np.mean(err[t_ref > time[-1] - window]))
    in_window = time >= time[-1] - window
    figures["vtune_end_v"] = float(np.trapezoid(vtune[in_window], time[in_window]) / (time[-1] - time[in_window][0]))

    # The step the loop sees: the one made at the detector (the first pair's error, fb ahead of the
    # reference by step_s) and the modulator's own start (mash_lead).
    step_s = -figures["init_phase_error_ps"] * 1e-12
    t0 = fb[0]
    first_ref = ref[ref > (0.0 if clear_at is None else clear_at + CLEAR_HIGH)][0]
    if t_ref[0] != first_ref or abs(first_ref - t0) > 0.5 / FREF or abs(fb_edges[0] - t0) > 50e-12:
        raise SystemExit("loop bench: the first detector pair is not the reference's first edge and fb's first edge")
    try:
        net_s = start_net(step_s, mash_lead(N_RATIO * FREF))
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    figures["start_net_ps"] = net_s * 1e12
    model = pm.phase_step(model_params, preset["band"], preset["fine"], preset["icp"], x0,
                          step_s=step_s, t_stop=time[-1] - t0 + 20e-9)
    # the same loop with a matched pump: its only phase error in lock is the modulator's
    matched = pm.phase_step(pm.matched_pump(model_params), preset["band"], preset["fine"], preset["icp"], x0,
                            step_s=step_s, t_stop=time[-1] - t0 + 20e-9)
    at = t_ref[t_ref >= t0]
    te_tr = output_te(clk, t0, at)
    curve = curve_of(model_params, preset["band"], preset["fine"])
    try:
        within_grid(model["vtune_v"], grid, "the model's run")
        figures["step_error_pct"], diff = step_error_pct(at - t0, te_tr, model["ref_time_s"], model["te_s"], step_s)
        figures["step_error_net_pct"], _ = step_error_pct(at - t0, te_tr, model["ref_time_s"], model["te_s"], net_s)
        figures["vco_offset_ppm"] = loopmeas.vco_offset_ppm(time, vtune, clk, curve, time[-1] - window, time[-1])
        figures["vco_offset_run_ppm"] = loopmeas.vco_offset_ppm(time, vtune, clk, curve, OFFSET_FROM, time[-1])
        table_offset = loopmeas.vco_offset_ppm(time, vtune, clk, curve_of(params, preset["band"], preset["fine"]),
                                               time[-1] - window, time[-1])
        figures["phase_offset_ps"], figures["modulator_share_ps"] = loopmeas.offset_without_modulator(
            t_ref, err, matched["ref_time_s"] + t0, matched["phase_error_s"] * 1e12, time[-1] - window, time[-1], 1 / FREF)
    except (ValueError, loopmeas.MeasureError) as error:
        raise SystemExit(f"loop bench: {error}")
    te_model = np.interp(at - t0, model["ref_time_s"], model["te_s"])
    np.savetxt(folder / "step.txt", np.column_stack([at - t0, te_tr, te_model]),
               header=f"t_after_first_fb_s te_transistors_s te_model_s (reference step {step_s:.6e} s at the detector, "
                      f"fb ahead; net with the modulator's start {net_s:.6e} s; corner {corner})")
    figures["model_lock_us"] = float(model["lock_time_s"]) * 1e6

    names = ["lock_tie_pp_ps", "power_mw", "step_error_pct", "step_error_net_pct", "init_phase_error_ps",
             "start_net_ps", "final_phase_error_ps", "phase_offset_ps", "modulator_share_ps", "vco_offset_ppm",
             "vco_offset_run_ppm", "vtune_end_v", "model_lock_us"]
    if figures["lock_tie_pp_ps"] <= LOCKED_TIE_PS:
        names.insert(1, "ref_spur_dbc")
    else:
        print(f"# ref_spur_dbc is not printed: the run does not end in lock (time interval error "
              f"{figures['lock_tie_pp_ps']:.1f} ps peak to peak over the last {window * 1e9:.0f} ns)")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    print(f"# the preset {preset['vtune']:.4f} V (the table's curve); the lock voltage {figures['vtune_end_v']:.4f} V; "
          f"the oscillator against the five-point table's curve over the same window: {table_offset:+.0f} ppm")
    sim_ns = (time[-1]) * 1e9
    print(f"# loop bench at {corner}: blocks {t_measured - started:.0f} s, start run {t_start_run:.0f} s for "
          f"{start_ns:.2f} ns, transistor run {t_done - t_run:.0f} s "
          f"for {sim_ns:.0f} ns ({(t_done - t_run) / sim_ns:.2f} s a simulated ns), {clock.time() - started:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
