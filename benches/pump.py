"""Pump bench: static phase error of the detector and charge pump, with the bias cell and the loop filter.

    python3 benches/pump.py [--corner typical] [--temp T] [--seed N] [--rundir DIR] [--cells DIR]
                            [--icp CODE ...] [--vhold V ...] [--sweep DT_PS ...] [--transfer PIN_PS ...]
                            [--currents]

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_SEED; outside it the script writes its own header with tools/sim.prepare (and, with --seed, the
kit's mismatch model sections of the transistors, resistors, capacitors and bipolars, as a sign-off
sample draws them, and that seed) and takes the cells from build/xschem (or --cells DIR); --temp T runs
the corner at temperature T (C) instead of its own (a design run at the corner's other temperature end;
sign-off gives the temperature in its header, and the option is refused there).

Pump codes: the loop runs the code that the logic's band-to-icp reset table (rtl/regs.sv,
ICP_TABLE_RESET, read by model/logic_twin.py's reader) gives for the band the model's preset picks on
the corner's block measurements; that band is not known without those measurements, so the bench holds
every code that the table uses (3 and 4: 4 on bands 0..14, which the fast corner's loop runs, 3 on
15..31) at every sample, one after the other, and prints a figure for each (--icp CODE ... gives others).
Icp = (icp + 1) x the bias cell's unit current: 94.9 uA at icp 3, typical, 27 C, and 5/4 of that at
icp 4. Holding both codes doubles a sample's runs (14 or 15 offset runs instead of 7 or 8): 107 to 167 s
a sample in `signoff sim signoff/pll.toml pump --corner typical,slow,fast -j 2` at commit 95a4654, two
samples side by side on a machine loaded by other runs, where one code took 1.6 to 2.1 minutes a sample
in the CI run of commit 1f70095 (nine runs sharing eight cores).

Bench: each detector input is driven as in the loop. ref is the reference input as the datasheet
specifies it and as the loop bench drives it: a 150 MHz pulse with 40 ps edges through 50 ohm into a kit
inv_2 and an inv_4, whose output is ref_in, loaded by the detector and by the window monitor (vtmon,
clocked by ref_in; its hi and lo drive a kit inv_1 each). fb comes from the divider's own output stage
(div_fbdrv of spice/div.spice: three inverters with fb's 20 fF of wire in the divider), its input qn
driven by a kit inv_1 from a pulse with 40 ps edges through 50 ohm (the retiming flop drives qn in the
loop), and fb carries the loop's 20 fF of wire, the detector and the logic's clock buffer (a kit buf_1).
pfd drives cp at the code held, with the loop's wire loads on up, upb, dn, dnb and the pump output
(spice/pll.spice); cp's output goes through a 0 V ammeter into the lpf cell, whose nodes start at the
hold voltage, so the pump output sits there; the bias cell feeds vbn, vbp and vmid.
The loop runs its output anywhere in the drift window, so the bench holds it at three voltages read from
the bias cell at the corner: vtlo, vmid and vthi (--vhold gives others), from an operating point of the
bench's own circuit at the code, idle, its output held at mid-rail by a source (the bias decks list the
offset decks' elements in the same order, so that the kit's mismatch model, which draws each device's
sample in netlist order, gives them the same sample of every cell). At each hold (with --currents the
pump's up and down currents are printed first, each switch held on, from the pump DC bench's deck:
benches/pump_dc.py, the bias inputs made from a 25 uA reference as the bias cell makes them) the static
phase error is found. The offset is read at the detector's pins: ref rising minus fb rising, each at
vdd/2 (positive when fb comes first). The two drive
paths differ in delay: a short run of the first edges gives it, each offset run is aimed at a pin offset
by the delay seen in the run before it, and the pin offset that the run measures is what is used. After
SETTLE cycles the charge into the filter is integrated over MEASURE whole cycles (the charge is the same
in every cycle from the second on to 0.01 fC, run P4d_run of notes/pump-static-error-redesign.md; one cycle of
settling and two measured put the zero within 0.02 ps of two and three, slow, seed 8, vmid: `python3
benches/pump.py --corner slow --seed 8 --vhold V --rundir DIR` with the cycle counts edited, on the tree
of commit 5c0bcbb); two cycles of settling are used, so that the filter's input has relaxed from the
first pulse, which follows an idle start, when the window opens). The first code's first hold's first
two runs go 10 ps either side of +15 ps, each later hold's 6 ps either side of the zero before it less
5 ps, and each later code's runs at a hold 6 ps either side of the code before's zero at that hold;
without a sign change the search steps outward (20, 40, 80, 160, 320 ps) and fails if none comes; where
the two points that bracket the zero lie more than 13 ps apart, one more run goes to their interpolated
zero (or 3 ps beyond it towards the far point, where that estimate falls within 1 ps of a measured
point). The two points that give the zero must each have opened their window with the filter's input
within 8 mV of the hold (a point far from the zero moves the filter with its own charge before the
window); where one did not, up to HOLD_REFINES more runs go to the interpolated zero in the same way, so
that the pair becomes two points next to the zero (a pump without its charge-removal transistors, its
zero near +290 ps, is reached by the outward steps, and the step below the zero, at +164 ps, opened
13.8 mV off: notes/pump-pair-far-zero-hold.md), and the bench fails if the pair still does not start at
the hold. The static phase error is the pin offset at which the charge is zero, interpolated
linearly between the two nearest points on either side of it (never an extrapolation); the zero repeats
to about 0.3 ps between runs that fall differently on the time grid (slow, seed 8: +24.07 and +23.79 ps
at vtlo, two design runs of `python3 benches/pump.py --corner slow --seed 8 --rundir DIR` on the tree
of commit 5c0bcbb), and one point's charge by up to 0.35 fC a cycle (about 1.3 ps) where its hold moved by
a fraction of a mV or its source offset by 4 fs (slow, samples 9 and 6, decks of `signoff sim
signoff/pll.toml pump --corner slow -j 2` at commit 6759c28 run again by hand; a figure moved by up to
0.56 ps with this bench's start: notes/pump-bench-operating-points.md). Trap against gear, and the time
step: under trap the filter current rang at idle by 10 to 30 uA and the charge per cycle was not
monotonic in the offset (+3.12, -2.08, -1.61 fC at -20, +6.4, +20 ps; an earlier sizing, vtlo, typical,
on the tree of commit f2e5fbc),
where gear gives +2.85, -0.85, -2.76 fC, one slope, and the same charge in every cycle to 0.01 fC; at
most 10 ps a step (20 ps moved the zero by +0.45 ps, the same bench on the tree of commit 5c0bcbb).
Each offset run also prints the switches' turn-on skew (upb falling minus dn rising, the pin offset taken
out), the detector's reset pulse (rst at vdd/2, the first pulse in the window) and the 20-80% rise times
of ref and fb at the detector's pins; --sweep prints the reset's timing in full (tools/pump_measure.py,
reset_timing). Each run is one ngspice process (the same seed gives every offset, hold and code the same
mismatch sample), run one at a time.
Operating points: every one comes from Newton's iterations on the start given, without ngspice's
fallbacks. At each code a start run (the bias deck's circuit from every node at 0 V, the supplies and the
held output ramped up from 0 V, uic; the bias cell's own start-up starts it, and one pair of source edges
resets the detector to its idle state) settles over 3 us; its last point is the .nodeset of the bias
operating point, which must hold the bench's idle state (the detector armed with no request on, the
window monitor's latches low: else the bench fails), and that operating point's own solution, every
node, is the .nodeset of each offset deck and of the delay run (the detector's idle state and the hold
still set by .ic). A run whose log shows a singular matrix, gmin stepping, source stepping or ngspice's
transient ramp to an operating point fails the bench, naming the deck (tools/pump_measure.py, check_log), as does a missing or unfinished log; so
do the pump current decks of --currents. From every node at 0 V the bias deck and every offset deck
needed dynamic gmin stepping, and it left the window monitor's latches at their metastable point
(notes/pump-bench-operating-points.md). The start run and the bias operating point take 2.4 to 3.4 s and
0.6 s a code at fast (an offset deck 8.9 s), about 6 s more a sample than the former bias deck: the ten
samples took 688 s at slow and 655 s at fast in `signoff sim signoff/pll.toml pump --corner C -j 2` at
commit 6759c28 (595 and 624 s at commit 1f45a8a, the machine shared with other runs).
Prints the zero at each code and hold, then for each code the line "icp C: worst of the holds at HOLD"
and static_phase_error_ps = X, the one of largest magnitude of its three holds (sign kept), each figure
judged by the row; exits non-zero, with no figure, when a simulation fails, an operating point was not
reached directly, or no zero is bracketed at any code. --sweep DT_PS ... prints the charge per cycle at
those source offsets (with the pin offset each gives) at the first hold of each code instead (the
detector-and-pump transfer near zero: no dead zone, charge proportional to the offset). --transfer
PIN_PS ... (design runs; `make detector-transfer` runs it at every corner and temperature end) aims each
run at those pin offsets as the zero search aims its runs (the drive paths' delay from a short run first,
then each run's own), at vmid (or the first --vhold) at each code, prints each point and then a line a
code: the zero (interpolated between the two points that bracket it), the least-squares slopes of the
charge within +-TRANSFER_NEAR of zero and over TRANSFER_FAR on each side, near over far (1 for a
straight transfer), and how far the switches' gates came to their rails over every run (upb's highest
low level, dn's lowest high level).
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import pump_measure as pm  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import pump_dc  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
from logic_twin import read_icp_table  # noqa: E402

PERIOD = 1 / 150e6
T0 = 1.0e-9
# Two settling cycles: the run starts from an operating point with the pump idle for ever, where MON has
# filled the sink's cascode node xn above any level it has between pulses in the loop, so the first dn
# pulse takes less charge and the filter's input starts the window high (notes/pump-static-hold-start.md);
# the drawn pump's wiring on xn made that start 8.5 mV at fast, sample 10, past HOLD_TOL, with one
# settling cycle. A second cycle lets the filter's input relax towards the hold (R1 C1 about 14 ns)
# before the window; the charge per cycle is the same from the second cycle on (docstring above).
SETTLE, MEASURE = 2, 2
MAX_STEP = 10e-12
EDGE = 40e-12
RSRC = 50
CELLS = ("pfd", "cp", "lpf", "bias", "vtmon")
# Where each hold's first two runs go (pin offsets): about FIRST_CENTRE at the first hold (vtlo's zero
# lay at +6 to +25 ps at every corner and sample run, notes/pump-bench-loop-drive.md), then about the
# hold before's zero moved by NEXT_SHIFT (each higher hold's zero lay 4 to 7 ps lower); the search
# steps outward from there until the charge changes sign. These only aim the runs: the zero is always
# interpolated between two measured points on either side of it.
FIRST_CENTRE, FIRST_HALF = 15e-12, 10e-12
NEXT_SHIFT, NEXT_HALF = -5e-12, 6e-12
OUTWARD = (20e-12, 40e-12, 80e-12, 160e-12, 320e-12)
REFINE_SPAN = 13e-12   # a bracketing pair wider than this gets one more run at its interpolated zero
REFINE_NUDGE = 3e-12   # ... or this far beyond it, where the estimate falls next to a measured point
HOLD_TOL = 8e-3        # V: how far the filter's input may lie from the hold as a zero's points start
HOLD_REFINES = 2       # runs at most, nearer the zero, where a point of the pair opened its window off the hold
HOLDS = ("vtlo", "vmid", "vthi")
# --transfer's slopes: within +-TRANSFER_NEAR of zero against TRANSFER_FAR on each side (s)
TRANSFER_NEAR = 65e-12
TRANSFER_FAR = (140e-12, 310e-12)
GATE_TOL = 0.05       # of vdd: how far a switch's gate may stop short of its on rail in a run (a runt fails)

# The bench's circuit, shared by the offset decks and the bias decks, in one element order: the kit's
# mismatch model draws each device's sample as the netlist is expanded, in its order, so that every deck
# of one seed holds the same sample of every cell only if its elements come in the same order.
CIRCUIT = """* pump bench: {title}
.include "{header}"
.include "{netlist}"
.include "{divspice}"
vdd vdd 0 {supply}
vdrv vdrv 0 {supply}
* ref as the reference input is specified: a pulse with 40 ps edges through 50 ohm into a kit inv_2
* and an inv_4, whose output is ref_in, loaded by the detector and the window monitor's clock
vref refs 0 pulse(0 {{vdd}} {tref:.6e} {edge:.3e} {edge:.3e} {half:.6e} {period:.6e})
rref refs ref0 {rsrc}
xir1 ref1 ref0 vdrv 0 sg13g2_inv_2
xir2 ref ref1 vdrv 0 sg13g2_inv_4
* fb as in the loop: the divider's output stage (div_fbdrv of spice/div.spice, with its 20 fF of
* wire) driven on its input qn by a kit inv_1 from a pulse with 40 ps edges through 50 ohm (in the loop
* the retiming flop drives qn); fb carries the loop's 20 fF of wire, the detector and the logic's
* clock buffer
vfb fbs 0 pulse(0 {{vdd}} {tfb:.6e} {edge:.3e} {edge:.3e} {half:.6e} {period:.6e})
rfb fbs fb0 {rsrc}
xif1 qn fb0 vdrv 0 sg13g2_inv_1
xfbdrv qn fb vdd 0 div_fbdrv
cw_fb fb 0 {{20f*cap_cpara}}
xfbclk fbclk fb vdrv 0 sg13g2_buf_1
* the cells, with the loop's wire loads on the detector's lines, the pump output and vtune
xbias 0 vbn vbp vbtail vmid vthi vtlo vdd 0 bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb {icp3} {icp2} {icp1} {icp0} 0 vbn vbp vmid cpout vdd 0 cp
cw_up up 0 {{10f*cap_cpara}}
cw_upb upb 0 {{10f*cap_cpara}}
cw_dn dn 0 {{10f*cap_cpara}}
cw_dnb dnb 0 {{10f*cap_cpara}}
cw_cp cpout 0 {{15f*cap_cpara}}
vsense cpout lin 0
xlpf lin vtune 0 lpf
cw_vt vtune 0 {{15f*cap_cpara}}
* the window monitor, clocked by ref_in as in the loop; hi and lo each drive a kit inv_1 (the logic)
xvtmon vtune vthi vtlo ref hi lo vdd 0 vtmon
xhil hin hi vdrv 0 sg13g2_inv_1
xlol lon lo vdrv 0 sg13g2_inv_1
* the tail bias sees the VCO's tail mirror (m=8 copies of its diode)
xtail tailx vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8
rtail vdd tailx 1k
"""

DECK = """.ic v(cpout)={vhold} v(lin)={vhold} v(xlpf.z)={vhold} v(vtune)={vhold}
* the detector starts idle, as between two edges in the loop: each flop armed (au, ad high), its request
* node high (bu, bd: low while a request is on) and its buffered request low (su, sd). Its flops hold
* their state, so with both clocks low the operating point could also hold a request on, which would
* drive the filter for the whole time to the first edges (about 170 fC, the hold 40 mV off;
* notes/pump-bench-loop-drive.md). The whole idle state is given: with bu and bd alone the operating
* point's first matrix was singular at slow, samples 8 and 10 (notes/pfd-bench-initial-state.md)
.ic v(xpfd.bu)={vdd_ic} v(xpfd.bd)={vdd_ic} v(xpfd.su)=0 v(xpfd.sd)=0 v(xpfd.au)={vdd_ic} v(xpfd.ad)={vdd_ic}
* rshunt: 1 Tohm from every node to ground, so that no row of the operating point's first matrix is
* empty (an idle-state .ic still left one at fast, sample 6; notes/pfd-bench-initial-state.md): under
* 1 pA a node, it moved that run's charge per cycle by 0.005 fC
.options method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12
* the start of the operating point's Newton iterations: every node at this code's bias operating point
* (the same circuit and sample, idle, its output held at mid-rail: that deck's own solution, written by
* ngspice), the nodes set above by .ic left out
{start}.control
set wr_singlescale
tran 5p {tstop:.6e} 0 {max_step:.3e}
meas tran qnet integ i(vsense) from={t1:.6e} to={t2:.6e}
meas tran vhold_start find v(lin) at={t1:.6e}
meas tran vhold_end find v(lin) at={t2:.6e}
meas tran trefpin when v(ref)={vmid_level} rise=1 td={t1:.6e}
meas tran tfbpin when v(fb)={vmid_level} rise=1 td={t1:.6e}
meas tran trefrise trig v(ref) val={v20} rise=1 td={t1:.6e} targ v(ref) val={v80} rise=1 td={t1:.6e}
meas tran tfbrise trig v(fb) val={v20} rise=1 td={t1:.6e} targ v(fb) val={v80} rise=1 td={t1:.6e}
meas tran upw trig v(up) val={vmid_level} rise=1 td={t1:.6e} targ v(up) val={vmid_level} fall=1 td={t1:.6e}
meas tran dnw trig v(dn) val={vmid_level} rise=1 td={t1:.6e} targ v(dn) val={vmid_level} fall=1 td={t1:.6e}
meas tran idd avg i(vdd) from={t1:.6e} to={t2:.6e}
meas tran tupbon when v(upb)={vmid_level} fall=1 td={t1:.6e}
meas tran tdnon when v(dn)={vmid_level} rise=1 td={t1:.6e}
meas tran trstrise when v(xpfd.rst)={vmid_level} rise=1 td={t1:.6e}
meas tran trstfall when v(xpfd.rst)={vmid_level} fall=1 td={t1:.6e}
meas tran taufall when v(xpfd.au)={vmid_level} fall=1 td={t1:.6e}
meas tran tadfall when v(xpfd.ad)={vmid_level} fall=1 td={t1:.6e}
meas tran tburise when v(xpfd.bu)={vmid_level} rise=1 td={t1:.6e}
meas tran tbdrise when v(xpfd.bd)={vmid_level} rise=1 td={t1:.6e}
meas tran upbmin min v(upb) from={t1:.6e} to={t2:.6e}
meas tran dnmax max v(dn) from={t1:.6e} to={t2:.6e}
meas tran vsup find v(vdd) at={t1:.6e}
quit
.endc
.end
"""


# The delay between the two drive paths, from the first edges of the same circuit (a short run that
# aims the offset runs; each offset run measures its own pin offset, which is what is used).
DELAY_CONTROL = """.control
tran 5p {tstop:.6e} 0 5p
meas tran trefpin when v(ref)={vmid_level} rise=1
meas tran tfbpin when v(fb)={vmid_level} rise=1
quit
.endc
.end
"""


# The bias decks: the bench's circuit (CIRCUIT), idle, its output held at mid-rail by a source (after
# every other element, so that each cell keeps its sample). The start run: from every node at 0 V with
# the supplies and the held output at 0 V, its exact state there (uic), all ramped to their values over
# START_RAMP; the bias cell's own start-up starts it (it settles within 1 us of pd's fall, with the loop
# filter on vmid: xschem/bias.sch); at START_EDGE each source gives one pulse, so that the detector,
# whose flops may come up holding a request, takes one pair of edges and resets to its idle state, and
# the window monitor makes one decision (vtune inside the window: hi and lo low); by START_STOP every
# node has settled again. Its last point is the .nodeset of the bias operating point, whose own solution
# (written by ngspice) starts every offset deck of the code. From every node at 0 V, Newton's iterations
# did not converge on the pump and its bias (typical, icp 4, 27 C: 132 iterations against ngspice's
# limit of 100, then dynamic gmin stepping), and on the whole bench they found the window monitor's
# latches at their metastable point (hi 0.61 V, lo 0.59 V) through gmin stepping
# (notes/pump-bench-operating-points.md).
START_RAMP, START_EDGE, START_STOP, START_STEP = 10e-9, 2.5e-6, 3e-6, 20e-9
HOLD_SOURCE = "vout cpout 0 {level}\n"
BIAS_START_CONTROL = """.options method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12
.control
set filetype=ascii
tran 5p {tstop:.6e} {tsave:.6e} {step:.3e} uic
write {raw}
quit
.endc
.end
"""
BIAS_OP_CONTROL = """.options method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12
{start}.control
set filetype=ascii
op
print v(vtlo) v(vmid) v(vthi)
write {raw}
quit
.endc
.end
"""
# nodes that a source sets, and the nodes that the offset decks set by .ic (the held output, the
# filter, the detector's idle state): left out of the offset decks' .nodeset
SOURCE_NODES = ("vdd", "vdrv", "refs", "fbs")
# the idle state that the bias operating point must hold, as a fraction of vdd (within IDLE_TOL): the
# detector's flops armed with no request on, the window monitor's latches low (vtune, at mid-rail, inside
# the window); its solution starts every offset deck
IDLE_LEVELS = {"xpfd.au": 1, "xpfd.ad": 1, "xpfd.bu": 1, "xpfd.bd": 1, "xpfd.su": 0, "xpfd.sd": 0, "hi": 0, "lo": 0}
IDLE_TOL = 0.1
IC_NODES = ("cpout", "lin", "xlpf.z", "vtune", "xpfd.bu", "xpfd.bd", "xpfd.su", "xpfd.sd", "xpfd.au", "xpfd.ad")


def run_deck(rundir, name, deck, what):
    """Run one deck in ngspice and return its output; a failed run, an ngspice error word or an operating
    point that ngspice reached only by one of its fallbacks (gmin or source stepping, its transient ramp, a
    singular matrix: tools/pump_measure.check_log, on the run's log) raises, naming the deck."""
    (rundir / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=rundir, capture_output=True, text=True)
    out = done.stdout + done.stderr
    log = rundir / (name + ".log")
    log.write_text(out)
    if done.returncode != 0:
        raise pm.MeasureError(f"ngspice failed {what} (see {log})")
    pm.check_log(log, f"{name} ({what})")
    return out


def nodeset(values):
    """A .nodeset of VALUES ({node: V}), a few nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    if not items:
        raise pm.MeasureError("no node to start the operating point from")
    lines = [" ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
    return ".nodeset " + "\n+ ".join(lines) + "\n"


def circuit_nodes(values, leave=()):
    """The node voltages of an ngspice solution that a .nodeset can start: ngspice's device-internal nodes
    (named n.INSTANCE#NODE), the nodes that a source sets (SOURCE_NODES) and those in LEAVE left out."""
    drop = set(SOURCE_NODES) | set(leave)
    return {node: v for node, v in values.items() if not (node.startswith("n.") and "#" in node)
            and node not in drop}


def read_raw(path, index=-1):
    """{node: V} at one point of the ngspice ASCII raw file at PATH (tools/pump_measure.raw_point)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise pm.MeasureError(f"no raw file {path} ({err.__class__.__name__})") from None
    return pm.raw_point(text, index)


def code_bits(args):
    """The pump's code pins icp[3..0] at code args.icp, each on a rail."""
    return icp_bits(args.icp)


def icp_bits(icp):
    """The pump's code pins icp[3..0] at code ICP, each on a rail."""
    bits = [("vdd" if (icp >> k) & 1 else "0") for k in (3, 2, 1, 0)]
    return dict(icp3=bits[0], icp2=bits[1], icp1=bits[2], icp0=bits[3])


def _bias_common(header, netlist, icp):
    # one pulse a source at START_EDGE (fb's source and ref's at the same time), low again well before
    # START_STOP
    return dict(header=header, netlist=netlist, divspice=ROOT / "spice/div.spice", tref=START_EDGE,
                tfb=START_EDGE, edge=EDGE, half=PERIOD / 2 - EDGE, period=2 * START_STOP, rsrc=RSRC,
                **icp_bits(icp))


def bias_start_text(header, netlist, icp):
    """(deck, raw file) of the bias start run at code ICP (START_RAMP, START_EDGE, START_STOP)."""
    def ramp(level):
        return f"pwl(0 0 {START_RAMP:.3e} {{{level}}})"
    start = CIRCUIT.format(title=f"bias start run, icp {icp}", supply=ramp("vdd"), **_bias_common(header, netlist, icp))
    raw = f"pump_bias_start_icp{icp}.raw"
    return (start + HOLD_SOURCE.format(level=ramp("vdd/2")) +
            BIAS_START_CONTROL.format(tstop=START_STOP, tsave=START_STOP - 1e-9, step=START_STEP, raw=raw)), raw


def bias_op_text(header, netlist, icp, first):
    """(deck, raw file) of the bias operating point at code ICP, started from FIRST ({node: V}, the start
    run's last point, its circuit's nodes: circuit_nodes with cpout left out)."""
    deck = CIRCUIT.format(title=f"bias operating point, icp {icp} (window ends and mid-rail at this "
                                "corner)", supply="{vdd}", **_bias_common(header, netlist, icp))
    raw = f"pump_bias_icp{icp}.raw"
    return deck + HOLD_SOURCE.format(level="{vdd/2}") + BIAS_OP_CONTROL.format(start=nodeset(first), raw=raw), raw


def bias_result(out, solution, vdd, name):
    """(levels, start) from the bias operating point's printed output OUT and its solution ({node: V},
    its raw file): levels {"vtlo", "vmid", "vthi"} in order below VDD, and the offset decks' .nodeset
    (every node, IC_NODES left out); the solution must be the bench's idle state (IDLE_LEVELS), else
    MeasureError naming deck NAME."""
    levels = {name_: pm.meas_value(out, f"v({name_})") for name_ in HOLDS}
    if not 0 < levels["vtlo"] < levels["vmid"] < levels["vthi"] < vdd:
        raise pm.MeasureError(f"bias levels out of order: {levels}")
    for node, level in IDLE_LEVELS.items():
        if node not in solution or abs(solution[node] - level * vdd) > IDLE_TOL * vdd:
            raise pm.MeasureError(f"{name}: the bias operating point is not the bench's idle state "
                                  f"({node} at {solution.get(node, float('nan')):.3f} V, not {level * vdd:.3f} V)")
    return levels, nodeset(circuit_nodes(solution, leave=IC_NODES))


def bias_state(args, header, netlist, rundir):
    """(levels, start) at pump code args.icp: levels {"vtlo": V, "vmid": V, "vthi": V}, the window ends
    and mid-rail, from the operating point of the bench's circuit, idle, its output held at mid-rail
    (the bias cell loaded as in every offset deck, the same sample); start, the .nodeset of the offset
    decks: that operating point's every node, IC_NODES left out. The operating point starts from a start
    run's last point (START_RAMP, START_EDGE, START_STOP)."""
    tag = f"icp{args.icp}"
    vdd = supply(args)
    deck, raw = bias_start_text(header, netlist, args.icp)
    run_deck(rundir, f"pump_bias_start_{tag}.sp", deck, "on the bias start run")
    first = circuit_nodes(read_raw(rundir / raw), leave=("cpout",))
    deck, raw = bias_op_text(header, netlist, args.icp, first)
    out = run_deck(rundir, f"pump_bias_{tag}.sp", deck, "on the bias operating point")
    return bias_result(out, read_raw(rundir / raw), vdd, f"pump_bias_{tag}.sp")


def pump_current(args, header, netlist, rundir, vhold, tag):
    """(up, down) pump current magnitudes in A, the output held at VHOLD, each switch held on: the pump
    DC bench's deck (benches/pump_dc.py: the bias inputs made from a 25 uA reference as the bias cell
    makes them, every logic pin tied to a rail) at this bench's code and hold."""
    name = f"pump_current_{tag}.sp"
    currents = pump_dc.measure(header, netlist, rundir, [args.icp], [vhold], name=name)
    # the same failure on an operating point's fallback as this bench's own decks
    pm.check_log(rundir / (name + ".log"), f"{name} (the pump current deck)")
    return currents[(args.icp, round(vhold, 6))]


def header_files(args):
    """(header, netlist, rundir, use_own_spiceinit) from sign-off's environment or a local preparation."""
    if os.environ.get("SIGNOFF_HEADER"):
        if args.temp is not None:
            raise SystemExit("pump bench: --temp is for design runs; sign-off's header sets the temperature")
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), False)
    import sim
    # absolute: ngspice runs in the run folder, and the decks include the header and cells by path
    rundir = Path(args.rundir or ROOT / "build/sim" / f"pump.{args.corner}").resolve()
    sim.prepare(args.corner, rundir, temp=args.temp)
    header = rundir / "header.spice"
    # only the cells that this bench holds (the build folder may hold others, finished or not)
    folder = Path(args.cells).resolve() if args.cells else ROOT / "build/xschem"
    cells = [folder / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in cells if not path.exists()]
    if missing:
        raise SystemExit(f"pump bench: netlist missing: {', '.join(missing)} (run make netlist)")
    (rundir / "cells.spice").write_text("".join(path.read_text() for path in cells))
    if args.seed is not None:
        # the kit's mismatch sections of every device family, as a sign-off sample draws them
        text = header.read_text()
        lines = []
        for line in text.splitlines():
            words = line.split()
            if line.startswith(".lib ") and len(words) == 3 and not words[2].endswith("_mismatch") \
                    and Path(words[1]).name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib",
                                                "cornerCAP.lib", "cornerHBT.lib"):
                line = f"{line}_mismatch"
            lines.append(line)
        text = "\n".join(lines) + "\n" + f".option seed={args.seed}\n"
        header.write_text(text)
    return header, rundir / "cells.spice", rundir, True


def supply(args):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    import sim
    return float(sim.corner(args.corner)["vdd"])


def offset_deck(dt, args, header, netlist, vhold, tstop, t1, t2):
    """The bench deck with the ref source's edge DT (s) after the fb source's, output held at VHOLD."""
    return offset_text(dt, header, netlist, supply(args), args.icp, vhold, args.start, tstop, t1, t2)


def offset_text(dt, header, netlist, vdd, icp, vhold, start, tstop, t1, t2, t0=T0, title="static phase error"):
    """The offset deck at code ICP and supply VDD: the fb source's first edge at T0, the ref source's DT
    (s) after it, output held at VHOLD, the operating point started from START (bias_result's .nodeset);
    TITLE heads its title line, which ngspice prints."""
    circuit = CIRCUIT.format(title=f"{title}, source offset {dt * 1e12:.3f} ps", header=header,
                             netlist=netlist, divspice=ROOT / "spice/div.spice", supply="{vdd}", tref=t0 + dt,
                             tfb=t0, edge=EDGE, half=PERIOD / 2 - EDGE, period=PERIOD, rsrc=RSRC, **icp_bits(icp))
    return circuit + DECK.format(vmid_level=vdd / 2, vdd_ic=vdd, v20=0.2 * vdd, v80=0.8 * vdd,
                                 vhold=f"{vhold:.6f}", tstop=tstop, t1=t1, t2=t2, max_step=MAX_STEP,
                                 start=start)


def offset_window(t0=T0):
    """(t1, t2, tstop) of an offset deck whose fb source's first edge is at T0: SETTLE cycles, then
    MEASURE whole cycles from half a period before an fb edge, the run 0.2 ns beyond."""
    t1 = t0 + (SETTLE - 0.5) * PERIOD
    t2 = t1 + MEASURE * PERIOD
    return t1, t2, t2 + 0.2e-9


def delay_text(header, netlist, vdd, icp, vhold, start, title="static phase error"):
    """The drive paths' delay deck: the offset deck at source offset 0, its first edges alone."""
    text = offset_text(0.0, header, netlist, vdd, icp, vhold, start, T0 + 1e-9, T0, T0 + 1e-9, title=title)
    return text[:text.index(".control")] + DELAY_CONTROL.format(tstop=T0 + 0.6e-9, vmid_level=vdd / 2)


def read_delay(out):
    """The pin offset less the source offset (s) from the delay deck's printed output (source offset 0)."""
    return pm.pin_offset(pm.meas_value(out, "trefpin"), pm.meas_value(out, "tfbpin"), PERIOD)


def path_delay(args, header, netlist, rundir, vhold):
    """The pin offset less the source offset (s), from the first edges of a short run."""
    text = delay_text(header, netlist, supply(args), args.icp, vhold, args.start)
    return read_delay(run_deck(rundir, "pump_delay.sp", text, "on the drive paths' delay"))


SIDE_KEYS = ("vhold_start", "vhold_end", "trefpin", "tfbpin", "trefrise", "tfbrise", "upw", "dnw", "idd", "tupbon",
             "tdnon", "trstrise", "trstfall", "taufall", "tadfall", "tburise", "tbdrise", "upbmin", "dnmax", "vsup")


def read_offset(out, what=""):
    """(net charge per cycle (C), side figures) from an offset deck's printed output OUT. side["pin"] is
    the offset at the detector's pins (ref rising minus fb rising, each at vdd/2); WHAT ends the
    message of a failure."""
    q = pm.charge_per_cycle(pm.meas_value(out, "qnet"), MEASURE)
    side = {key: pm.meas_value(out, key) for key in SIDE_KEYS}
    side["pin"] = pm.pin_offset(side["trefpin"], side["tfbpin"], PERIOD)
    # the switches' turn-on skew with the pin offset taken out: upb falling (up switch on) minus dn rising
    side["skew"] = side["tupbon"] - side["tdnon"] - side["pin"]
    if side["upw"] <= 0 or side["dnw"] <= 0:
        raise pm.MeasureError(f"detector pulse widths not positive{what}")
    side.update(pm.reset_timing(side["trstrise"], side["trstfall"], side["taufall"], side["tadfall"],
                                side["tburise"], side["tbdrise"]))
    # every pulse, the later one too, must turn its switch fully on: a runt fails the run
    try:
        side["up_short"], side["dn_short"] = pm.gate_drive(side["upbmin"], side["dnmax"], side["vsup"], GATE_TOL)
    except pm.MeasureError as err:
        raise pm.MeasureError(f"{err}{what}") from None
    return q, side


def run_offset(dt, args, header, netlist, rundir, vhold, tag):
    """Net charge per cycle (C) and the run's side figures with the ref source's edge DT (s) after the
    fb source's, output held at VHOLD. side["pin"] is the offset at the detector's pins (ref rising
    minus fb rising, each at vdd/2), which is what the zero is read in."""
    t1, t2, tstop = offset_window()
    deck = offset_deck(dt, args, header, netlist, vhold, tstop, t1, t2)
    name = f"pump_{tag}_dt{round(dt * 1e15):+d}fs.sp"
    out = run_deck(rundir, name, deck, f"at source offset {dt * 1e12:.1f} ps")
    return read_offset(out, f" at source offset {dt * 1e12:.1f} ps")


def zero_at_hold(args, header, netlist, rundir, vhold, tag, state):
    """The offset at the detector's pins (s) at which the detector and pump give no net charge, output
    held at VHOLD. STATE holds "delay" (the pin offset less the source offset, from the last run: the
    two drive paths differ in delay), used to aim each run at a pin offset, and "zero" (the last hold's
    zero), about which the first two runs go."""
    points = []
    starts = {}

    def run(target):
        src = target - state["delay"]
        q, side = run_offset(src, args, header, netlist, rundir, vhold, tag)
        state["delay"] = side["pin"] - src
        points.append((side["pin"], q))
        starts[side["pin"]] = side["vhold_start"]
        print(f"  {tag}: pin offset {side['pin'] * 1e12:+.2f} ps (source {src * 1e12:+.2f} ps): charge per cycle "
              f"{q * 1e15:+.4f} fC, up width {side['upw'] * 1e12:.1f} ps, dn width {side['dnw'] * 1e12:.1f} ps, "
              f"switch skew {side['skew'] * 1e12:+.1f} ps, reset {side['rst_width'] * 1e12:.1f} ps, "
              f"ref rise {side['trefrise'] * 1e12:.1f} ps, "
              f"fb rise {side['tfbrise'] * 1e12:.1f} ps (20-80%), hold {side['vhold_start']:.4f} to "
              f"{side['vhold_end']:.4f} V, switch gates upb to {side['upbmin']:.3f} V, dn to {side['dnmax']:.3f} V")

    def near(target):
        return any(abs(target - x) < 1e-12 for x, _ in points)

    if "aim" in state:
        centre, half = state.pop("aim")
    elif "zero" in state:
        centre, half = state["zero"] + NEXT_SHIFT, NEXT_HALF
    else:
        centre, half = FIRST_CENTRE, FIRST_HALF
    for target in (centre - half, centre + half):
        run(target)
    # No sign change yet: the charge falls as the pin offset grows (ref later, so dn longer), so the zero
    # lies above the points if their charge is positive, below if negative; step outward, further each
    # time. A detector of the wrong sense walks away and fails here.
    for step in OUTWARD:
        if pm.bracket(points):
            break
        xs = [x for x, _ in points]
        run(max(xs) + step if points[0][1] > 0 else min(xs) - step)

    def refine():
        """One run at the nearest pair's interpolated zero; False where there is nothing new to run."""
        pair = pm.nearest_bracket(points)
        guess = pm.zero_crossing(pair)
        # where the estimate falls next to the pair's near point (that point's charge almost zero), run
        # REFINE_NUDGE beyond it towards the far point instead, so that the far point, whose large
        # charge moves the filter's input off the hold before the window, drops out of the pair
        if near(guess):
            far = max(pair, key=lambda p: abs(p[0] - guess))[0]
            guess += REFINE_NUDGE if far > guess else -REFINE_NUDGE
        if near(guess):
            return False
        run(guess)
        return True

    def at_hold(pair):
        try:
            pm.check_hold([starts[x] for x, _ in pair], vhold, HOLD_TOL)
        except pm.MeasureError:
            return False
        return True

    # one refinement where the pair is wide: the detector's widths are not quite linear in the offset, so
    # run at the estimate and interpolate again between the nearest offsets on either side of the zero
    pair = pm.nearest_bracket(points)
    if pair[1][0] - pair[0][0] > REFINE_SPAN:
        refine()
    # where a point of the pair still opened its window off the hold (its own charge, far from the zero,
    # moved the filter's input there), up to HOLD_REFINES more runs at the pair's interpolated zero, so
    # that the pair becomes two points next to the zero, each at the hold
    for _ in range(HOLD_REFINES):
        if at_hold(pm.nearest_bracket(points)) or not refine():
            break
    pair = pm.nearest_bracket(points)
    # the two points that give the zero must have measured at the hold: the filter's input within
    # HOLD_TOL of it when their window opens
    pm.check_hold([starts[x] for x, _ in pair], vhold, HOLD_TOL)
    zero = pm.zero_crossing(pair)
    state["zero"] = zero
    return zero


def table_codes(path=None):
    """The pump codes that the logic's band-to-icp reset table uses (rtl/regs.sv, ICP_TABLE_RESET, read
    by model/logic_twin.py's reader), each once, ascending: the codes that the loop can run on."""
    codes = read_icp_table(path) if path else read_icp_table()
    return sorted(set(codes))


def measure_code(args, header, netlist, rundir, holds, state, zeros_before):
    """The zero-charge offset (s) at each hold at pump code args.icp: [(hold, zero), ...]. HOLDS is
    [(hold, V)]; STATE carries the drive paths' delay from run to run. ZEROS_BEFORE maps each hold to
    the zero of the code run before at that hold (the same sample), about which this code's first two
    runs go; empty for the first code."""
    zeros = []
    for hold, vhold in holds:
        tag = f"icp{args.icp}_{hold}"
        if args.currents:
            i_up, i_dn = pump_current(args, header, netlist, rundir, vhold, tag)
            print(f"{tag} {vhold:.4f} V: pump current up {i_up * 1e6:.3f} uA, down {i_dn * 1e6:.3f} uA "
                  f"({pm.mismatch_pct(i_up, i_dn):+.2f} %)")
        if hold in zeros_before:
            state["aim"] = (zeros_before[hold], NEXT_HALF)
        zero = zero_at_hold(args, header, netlist, rundir, vhold, tag, state)
        print(f"icp {args.icp}, {hold} {vhold:.4f} V: zero-charge offset {zero * 1e12:+.3f} ps")
        zeros.append((hold, zero))
    return zeros


def transfer(args, header, netlist, rundir, hold, vhold, pins_ps, state):
    """--transfer: the charge a cycle at the pin offsets PINS_PS (each run aimed as the zero search aims
    its runs), at pump code args.icp with the output held at VHOLD; prints each point and the summary
    line (transfer_summary). STATE carries the drive paths' delay."""
    if "delay" not in state:
        state["delay"] = path_delay(args, header, netlist, rundir, vhold)
    points, gates = [], []
    for pin_ps in pins_ps:
        src = pin_ps * 1e-12 - state["delay"]
        q, side = run_offset(src, args, header, netlist, rundir, vhold, f"icp{args.icp}_{hold}")
        state["delay"] = side["pin"] - src
        points.append((side["pin"], q))
        gates.append((side["upbmin"], side["dnmax"]))
        print(f"transfer icp {args.icp} {hold} {vhold:.4f} V: pin offset {side['pin'] * 1e12:+.2f} ps: charge per cycle "
              f"{q * 1e15:+.4f} fC, up width {side['upw'] * 1e12:.1f} ps, dn width {side['dnw'] * 1e12:.1f} ps, reset "
              f"{side['rst_width'] * 1e12:.1f} ps, switch gates upb to {side['upbmin']:.3f} V, dn to {side['dnmax']:.3f} V")
    s = transfer_summary(points)
    print(f"transfer icp {args.icp} {hold} {vhold:.4f} V: zero {s['zero'] * 1e12:+.2f} ps; slope within "
          f"+-{TRANSFER_NEAR * 1e12:.0f} ps {s['near'] * 1e6:.1f} uA, from {TRANSFER_FAR[0] * 1e12:.0f} to "
          f"{TRANSFER_FAR[1] * 1e12:.0f} ps {s['far_neg'] * 1e6:.1f} uA below zero and {s['far_pos'] * 1e6:.1f} uA above "
          f"(near over far {s['ratio']:.3f}); switch gates over every run: upb down to {max(g[0] for g in gates):.3f} V "
          f"or lower, dn up to {min(g[1] for g in gates):.3f} V or higher")


def transfer_summary(points):
    """The transfer's figures from POINTS [(pin offset (s), charge a cycle (C))]: zero (s, interpolated
    between the two points that bracket it), near (A: minus the least-squares slope within
    +-TRANSFER_NEAR), far_neg and far_pos (the same over TRANSFER_FAR below and above zero) and ratio
    (near over the mean of the two far slopes). Raises MeasureError where no zero is bracketed or a range
    holds fewer than two points."""
    dt, q = [x for x, _ in points], [y for _, y in points]
    near = -pm.transfer_slope(dt, q, 0.0, TRANSFER_NEAR)
    neg = -pm.transfer_slope(dt, q, TRANSFER_FAR[0], TRANSFER_FAR[1], -1)
    pos = -pm.transfer_slope(dt, q, TRANSFER_FAR[0], TRANSFER_FAR[1], +1)
    if neg <= 0 or pos <= 0:
        raise pm.MeasureError(f"transfer: a far slope is not of a detector's sense ({neg!r}, {pos!r} A)")
    return {"zero": pm.zero_crossing(pm.nearest_bracket(points)), "near": near, "far_neg": neg, "far_pos": pos,
            "ratio": near / (0.5 * (neg + pos))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--temp", type=float, default=None,
                        help="design runs: the corner at this temperature (C) instead of its own")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--cells", default=None, help="folder of the cells' netlists (default build/xschem)")
    # Icp = (icp + 1) x the bias cell's unit current (94.9 uA at icp 3, 118.6 uA at icp 4, typical)
    parser.add_argument("--icp", dest="codes", type=int, nargs="+", default=None, metavar="CODE",
                        help="pump codes (default: every code of the logic's band-to-icp table)")
    parser.add_argument("--vhold", type=float, nargs="+", default=None,
                        help="hold voltages (default: vtlo, vmid and vthi of the bias cell at the corner)")
    parser.add_argument("--sweep", type=float, nargs="+", default=None, metavar="DT_PS")
    parser.add_argument("--transfer", type=float, nargs="+", default=None, metavar="PIN_PS",
                        help="design runs: the charge a cycle at these pin offsets (ps) and the transfer's slopes")
    parser.add_argument("--currents", action="store_true",
                        help="design runs: print the pump's up and down currents at each hold too")
    args = parser.parse_args(argv)
    codes = args.codes or table_codes()
    if not all(0 <= code <= 15 for code in codes) or len(set(codes)) != len(codes):
        raise SystemExit(f"icp codes must be distinct, each 0..15, got {codes}")
    header, netlist, rundir, _ = header_files(args)
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"pump codes: {', '.join(str(code) for code in codes)}")
    figures = []
    try:
        state, zeros_before = {}, {}
        for code in codes:
            cargs = argparse.Namespace(**{**vars(args), "icp": code})
            levels, cargs.start = bias_state(cargs, header, netlist, rundir)
            if args.vhold:
                holds = [(f"v{k}", v) for k, v in enumerate(args.vhold)]
            else:
                print(f"icp {code} bias: " + ", ".join(f"{name} {levels[name]:.4f} V" for name in HOLDS))
                holds = [(name, levels[name]) for name in HOLDS]
            if args.transfer:
                hold, vhold = holds[0] if args.vhold else ("vmid", levels["vmid"])
                transfer(cargs, header, netlist, rundir, hold, vhold, args.transfer, state)
                continue
            if args.sweep:
                hold, vhold = holds[0]
                for dt_ps in args.sweep:
                    q, side = run_offset(dt_ps * 1e-12, cargs, header, netlist, rundir, vhold, f"icp{code}_{hold}")
                    print(f"sweep icp {code} {hold} {vhold:.4f} V: source offset {dt_ps:+.2f} ps, pin offset "
                          f"{side['pin'] * 1e12:+.2f} ps: charge per cycle {q * 1e15:+.4f} fC, "
                          f"up width {side['upw'] * 1e12:.1f} ps, dn width {side['dnw'] * 1e12:.1f} ps, "
                          f"switch skew {side['skew'] * 1e12:+.1f} ps, reset pulse {side['rst_width'] * 1e12:.1f} ps "
                          f"(its fall {side['rst_after_first'] * 1e12:.1f} ps after the first request cleared; the "
                          f"later flop's node fell {side['rst_margin'] * 1e12:.1f} ps before it, its request "
                          f"cleared {side['late_clear'] * 1e12:+.1f} ps after it), switch gates upb to "
                          f"{side['upbmin']:.3f} V, dn to {side['dnmax']:.3f} V")
                continue
            if "delay" not in state:
                state["delay"] = path_delay(cargs, header, netlist, rundir, holds[0][1])
                print(f"drive paths: pin offset = source offset {state['delay'] * 1e12:+.2f} ps (first edges)")
            state.pop("zero", None)
            zeros = measure_code(cargs, header, netlist, rundir, holds, state, zeros_before)
            zeros_before = dict(zeros)
            figures.append((code, pm.worst_magnitude(zeros)))
    except pm.MeasureError as err:
        print(f"pump bench: {err}", file=sys.stderr)
        return 1
    # every code's figure, each judged by the row (printed only once every code has one)
    for code, (hold, worst) in figures:
        print(f"icp {code}: worst of the holds at {hold}")
        print(f"static_phase_error_ps = {worst * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
