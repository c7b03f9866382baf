"""Block simulations at one corner for the edge-by-edge loop model: the "params" dict.

    params = measure(header, netlist, rundir, corner, vdd, jobs=None)
    python3 model/blocks.py CORNER RUNDIR [OUT.json]

HEADER and NETLIST are the sign-off header and leaf-cell netlist of the corner ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST, or the header.spice and cells.spice that tools/sim.py's prepare() writes); the levels
above the leaf cells come from spice/*.spice of this tree, included by path. Every figure is read from
an ngspice run of that netlist, the runs side by side: at most JOBS ngspice processes at once (default
$UVULA_BLOCK_JOBS, else BLOCK_JOBS = 4), one thread each, each run in its own folder RUNDIR/NAME. A
failed run, an ngspice error word, a missing or garbled output or a measurement that can't be made
raises BlockError (and ends the runs still going); nothing is defaulted. So does an operating point that
reports a singular matrix or falls back to gmin or source stepping (OP_WORDS): every deck reaches its
operating point either by Newton from the state of its own start run (run_started: the circuit
switched on from 0 V and run for 300 ns, its node voltages the iteration's start), or, for the pump and
bias cell decks, where no Newton iteration converged even from there, as the end of its own power-up
(power_up), its figures read after OP_SETTLE. No deck sets a shunt from its nodes to ground. (These are
the rules of measure()'s Runner, a strict one, and of the noise estimate's, model/noise.py's; a Runner
made without strict runs its decks as they are, a fallback kept as a note.)

Runs are queued in this order and each starts when a process is free: the VCO's coarse pass (the bands
and the divider's frequency wait for it), the bias cell (and, the model bench's, the preset path),
filter and pump at the corner's temperature, then the divider, the node loads at the corner's
temperature, the VCO's runs at every temperature, and the bias cell, filter, pump and node loads (and
the preset path) at the other temperature ends, then (the model bench's) the charge table's offset
decks. RUNDIR/blocks_log.json holds each run's time and its start and end (s from the
start), their sum, the wall time, and what each figure was read from.

1. VCO: spice/vco.spice with its leaf cells, its tail biased by the bias cell's vbtail (pd low) as in
   the loop, vtune as in the loop (the loop's filter cell and spice/pll.spice's wire load on the
   varactors' node, whose capacitance holds the tank's ripple at twice the output frequency; the
   source on the filter's input and through VTUNE_RS = 200 ohm on vtune itself), loaded by buf (clk
   and clkb with the loop's clock-pin loads, clk with its wire of spice/pll.spice), a start-up kick into the tank, trap with at most the loop
   deck's own step, 1/(50 x 3.7 GHz) (notes/model-vco-table-vs-loop.md: an ideal source on vtune and a
   5 ps step put the curve 285 and -110 ppm off the loop's oscillator at fast). Band, fine and vtune
   codes change inside one transient from 8 ns on, each setting holding for a window whose first part
   settles and whose rest is measured from the rising zero crossings of v(outp)-v(outn)
   (tools/vco_measure.py): after a band change 2.7 ns (the coarse bank's plates rise through their
   pull-ups) and 0.9 ns measured; after a vtune step 1.1 ns and 0.9 ns measured (at least three rising
   crossings at 3.4 GHz); after a fine change 3 ns and 2 ns measured (notes/model-block-time.md: the
   settling read off the former 3 ns windows).
   a. Coarse pass at the corner temperature: bands 0, 8, 16, 24 and 31 at 0.6 V. 1/f^2 is close to
      linear in the code (a binary capacitor bank), so interpolating 1/f^2 predicts every band.
   b. Every temperature (the corner's, and -40 C and 105 C where those are not the corner's own) at
      once: the predicted bands whose frequency lies within the output range 3.51..3.69 GHz, plus one
      beyond each end, at vtune 0.3, 0.45, 0.6, 0.75, 0.9 V (fine at FINE_MID, 16), in VCO_PARTS = 2
      transients a temperature (the bands split in two); at the corner temperature also every fine code,
      0 to 31 in turn (FINE_CODES; the loop bench: fine 17 then 15, FINE_UNIT_CODES), at 0.6 V on the band nearest
      3.60 GHz, right after that band's own windows (its coarse plates settled, so their slow rise does
      not bias the table), FINE_WINDOW each (FINE_CARRY_WINDOW after a change of four units or more: fine_settled). The bands kept ("vco.bands") are those whose measured
      frequency at vmid, at the corner temperature, lies in the range plus one beyond each end; where
      the bands run do not reach one beyond an end, two more on that side run at every temperature.
      The temperature is set by `option temp=T` in the deck's control block, after the header's .temp
      (a `.options temp=` card does not override the header's .temp in ngspice 45, the frequency stays
      that of the header's temperature; the control-block option gives the frequency of a header
      written at T to the last digit).
   The fine table (fine_offsets): fine_hz[k] = f(fine k) - f(fine 16), every code's offset at the corner
   temperature, and fine_codes the codes measured (with fine 17 and 15 alone, the codes between and
   beyond them on the line through the two: fine_hz[k] = (k - 16) (f(17) - f(15)) / 2). It must be
   strictly monotonic in the code. The 32 codes take 200 ns of the one transient that holds the middle
   band (24 FINE_WINDOWs and 8 FINE_CARRY_WINDOWs), 185 ns more than the two codes of the loop bench
   (fine 17 after the middle code, then 15 after a carry: 15 ns) (with the former 16 codes, 80 ns, that
   transient ran 169.2 ns and 92 s of one core at typical, against 99.2 ns and 49 s with two codes:
   notes/model-vco-monotone-curves.md).
   c. One band on a fine vtune grid (measure_band, for the loop bench's model of its preset band):
      BAND_POINTS = 7 points evenly over a span asked for plus 20 mV beyond each end, the band held
      from the operating point, 8 ns of settling for the first point (the start-up) and 2 ns after
      each later step, 3 ns measured each; buf drives the divider itself as well as the loop's pin and
      wire loads (its dynamic nodes held at the operating point as in the loop deck); a run of the
      operating point alone first, whose node voltages the transient takes as .nodeset and from
      which it must reach its operating point by Newton's method alone; a section of that band alone
      in the layout of "vco", its fine table that of the corner's measurement (the loop bench's, from
      fine 17 and 15).
2. Pump: every code of icp_codes (1..7) up and down, each switch held on by a static level (a source),
   the output held by a source stepped from 0.3 to 0.9 V (copies of bias + cp, each copy with its own
   bias cell, as the pump bench's current deck has it): the circuit powered up and settled for OP_SETTLE,
   then each level held PUMP_WINDOW and read at its end (within 4e-6 of the currents that a DC sweep
   reached by gmin stepping gave, but 49e-6 at 0.4 V on the down side at the low codes, where the sink's
   cascode leaves saturation; slow, -40 C); both currents positive. The overlap: pfd,
   cp and bias as in the pump bench (150 MHz ref and fb from pulse sources with 40 ps edges
   through 50 ohm into kit inverters), the pump output held at vdd/2 by a source, the deck powered
   up (power_up), zero offset; the time both up and dn are above vdd/2 in each
   reference cycle, averaged over the measured cycles.
2b. Charge table (measure(charge_table=True), the model bench's; ChargeTablePlan): the detector-and-pump
   transfer as the loop has it, net charge per reference cycle into the filter against the offset at
   the detector's pins (ref rising minus fb rising, each at vdd/2), at each code of the logic's
   band-to-icp table (3 and 4), at the pin offsets CHARGE_OFFSETS_PS (0, +-10, +-20, +-30, +-50, +-100,
   +-150, +-250, +-400, +-700, +-1200 ps): the pump bench's own decks (benches/pump.py: ref and fb through its
   kit paths, the pump's output into the lpf cell started at the bias cell's vmid, the bias cell, the
   window monitor; two cycles of settling, two measured; gear, 10 ps steps), its operating points as
   that bench's (a start run, the bias operating point by Newton from its last point, each offset deck
   by Newton from that solution; a fallback in any log fails it). The drive paths' delay, from one
   short run, aims each deck at its pin offset; the pin offset that each deck measures is the table's,
   and with each point the pump output's level over its measured cycles (the mean of the filter's
   input at the window's ends: started at vmid, it moves with the point's own charge, by up to 0.15 V
   at +-1.2 ns), at which the model takes the pump's DC currents for that point. The charge is the
   ammeter's (the pump's output into the filter) plus what the moving level puts on the pump's own
   output node, item 6's c_in_f at that level times the level's change over a cycle.
   Its start runs and operating points run beside the pump's; its 43 other decks after every other run.
3. Filter: an .ac run of the lpf cell alone, driven by an AC current into `in` (its DC level set by a
   1 Tohm resistor from vdd/2, included in the fit), 1 kHz to 300 MHz; a least-squares fit of R1, C1,
   C2, R3, C3 of the cell's topology (model/loop_design.py) to vtune/in and the input impedance; the
   fit's residual must stay under FIT_RMS_MAX (log-magnitude and phase, both responses). C3 is the
   cell's own (its capacitors and wire load), without the varactor and monitor input on vtune (item 6).
4. Bias: the bias cell loaded as in the loop (spice/pll.spice): the pump on vbn, vbp and vmid (icp 3,
   switches off, output held at vdd/2), the coil and vco_core on vbtail, the window monitor on vthi and
   vtlo (its vtune at vdd/2, its clock low), pd low; powered up and read after OP_SETTLE (vmid at half
   of it must agree within BIAS_SETTLED).
   Items 2 to 4 run at the corner's temperature and, with `option temp=T` as for the VCO, at each other
   temperature end (end_temps: typical -40 and 105 C, slow -40 C, fast 105 C): params["temp_ends"]
   {"T": {"pump", "filter", "bias", "loads"}} (item 6 adds the loads), for the model bench's bandwidth
   and phase margin there.
4b. Preset path (measure(preset=True), the model bench's): the deck of item 4 with the pump's preset
   high (its transmission gate MTN/MTP ties out to vmid, its currents off), out held by a source at
   vdd/2 - 50 mV from power-up to OP_SETTLE, then at vdd/2 + 50 mV for 1 us; from the source's current
   and vmid at the two levels, vmid's source resistance (r_vmid_ohm: vmid's change over the current's)
   and the switch's on-resistance (r_switch_ohm: the rest of the level's change over the current's):
   params["preset"], and in each temp_ends entry, for the model's preset through its source.
5. Divider: spice/div.spice with its tspc23 cells, driven by buf from a differential sine through
   75 ohm a side (buf's and the divider's pd low; the divider's nodes start from its power-down state,
   its start run's, held through the operating point), fb loaded by two kit flops and a kit buffer, the ratio stepping once per fb period
   from a counter so that every ratio 20..29 is judged (as the div bench does), trap with at most 1/50
   of an input period a step. One run of 4 to 5 minutes of one core at most (a bisection would take
   several), at a frequency chosen before the VCO's curves are in, so that it runs beside them:
   DIV_FACTOR (1.08) times the coarse pass's highest predicted band at 0.6 V. fmax_hz is that
   frequency when the divider divides right there and it lies at or above the VCO's highest frequency
   f_top (every band, temperature and vtune measured, plus the fine bank's top); otherwise one more
   run at DIV_ABOVE (1.02) times f_top decides (div_result). fmax_hz is a frequency at which the
   divider divides right at every ratio, a lower bound of its limit, never more; where no run passes
   at or above f_top, no figure is made (BlockError) unless the first passed below it.
6. Node loads (params["loads"], and in each temp_ends entry): what the loop puts on the filter's two
   nodes besides the lpf cell, at each point of LOAD_VTUNES (0.3 to 0.9 V), at the corner's
   temperature and at each other temperature end (where the filter is measured):
   c_vco_f, the oscillating VCO's mean capacitance on vtune, on one band ("band": the coarse pass's
   band nearest 3.60 GHz at 0.6 V; fine at mid): tools/vco_noise.py's VCO deck (Plan.tran_deck, the
   VCO as the loop holds it, its tail on the bias cell's vbtail, buf loaded), its one vtune source
   replaced by that tool's vtune sine (10 mV at 500 MHz) in series with a PWL stepping through the
   points; each point's window settles (LOAD_START after the start, LOAD_SETTLE after a step), then
   LOAD_PERIODS whole periods of the sine are locked in with a Hann weight (windowed_load) against
   the same transient without the sine, trap with at most LOAD_STEP a step; every window must
   oscillate.
   c_vtune_f and c_in_f, the window monitor's input with vtune's wire, and the idle pump's output
   (code LOAD_ICP) with its wire: tools/loop_noise.py's load deck (an .ac at 1 MHz of each node held
   by a source at the point's voltage) at each point. The model adds c_vco_f + c_vtune_f to C3 and
   c_in_f to C1 (model/loop_design.py's with_loads).

The VCO's tail is biased by the bias cell's own vbtail at every temperature, as in the loop, so its
temperature coefficient holds the bias cell's drift as well as the tank's and the core's.
"""
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import edges  # noqa: E402
import loopmeas  # noqa: E402
import vco_measure as vm  # noqa: E402

FREF = 150e6
F_LOW, F_HIGH, F_CENTRE = 3.51e9, 3.69e9, 3.60e9
TEMPS_EXTRA = (-40.0, 105.0)
VTUNES = (0.3, 0.45, 0.6, 0.75, 0.9)
VT_COARSE = 0.6
COARSE_BANDS = (0, 8, 16, 24, 31)
# The fine bank (xschem/cbank_fine.sch): FINE_BITS binary bits fine[4:0], N_FINE codes, its middle code
# FINE_MID (bit 4 alone: 16 units off, 15 on), the code the loop presets and the drift tracker starts from
FINE_BITS = 5
N_FINE = 1 << FINE_BITS
FINE_MID = N_FINE // 2
ICP_CODES = (1, 2, 3, 4, 5, 6, 7)
VOUT_START, VOUT_STOP, VOUT_STEP = 0.3, 0.9, 0.05
ERROR_WORDS = ("error", "timestep too small", "no such command", "fatal")
# An operating point must be ngspice's own Newton solution: "singular matrix" on the way, or a fallback
# to gmin stepping, source stepping or a transient operating point, fails the run (a fallback can end
# in a state that no circuit reaches: the window monitor's latches at their metastable point, seen at
# typical). A deck reaches its operating point in one of two ways instead: after a start run, by Newton
# from the start run's state (run_started), or, where no Newton iteration converges even from there
# (the pump's current sources into its mirror diodes: the kit's PSP models have no limiting of their
# own), as the end of its own power-up (power_up: the pump and bias cell decks). ngspice falls back to
# a transient operating point only after gmin and source stepping, which fail the run already.
OP_WORDS = ("singular matrix", "gmin stepping", "source stepping")
# The start run: the deck's circuit switched on (its sources at their values at time 0, every node from
# 0 V) and run in steps of STEP to STOP with Gear integration (ngspice's optran with no direct
# iteration, no gmin and no source stepping), then every node's voltage. Its state is a start only:
# the deck's own operating point is then the Newton solution from it, which must converge without a
# fallback. The switch-on transient itself stopped on "timestep too small" in some decks at some steps
# (trapezoidal integration at slow, -40 C; the buf bench's band 31 deck at slow, -40 C at a 1 ns step,
# which ran at 2 ns), so START_RUNS are tried in this order and the first that finishes is the start.
START_RUNS = ((1e-9, 300e-9), (2e-9, 300e-9), (0.5e-9, 300e-9), (5e-9, 500e-9))
# Decks that power up (power_up): switched on as a start run is (its first step and stop), then held
# for OP_SETTLE before anything is read: the bias cell starts in 0.2 to 0.6 us; its outputs and the
# pump's currents then agree with their operating point (where gmin stepping reaches one) within 2 nV
# and 4e-6 of the current (slow, -40 C).
OP_SETTLE = 20e-6
# Decks with the pump and its bias cell whose figures are read at once after their switch-on (the
# detector's overlap, the node loads; tools/loop_noise.py's decks): power_up run to SWITCH_ON_STOP in
# steps of SWITCH_ON_STEPS[j], the next steps tried where one stops on "timestep too small"
# (switched_on). The bias cell starts in 0.7 to 1.0 us with the filter on vmid (the note "Bias cell:
# vmid settled too slowly into the loop filter"), so START_RUNS' 300 ns can leave it unstarted: the
# pump's net current at slow, 105 C was -2.42 uA there against +0.360 uA at its operating point; at 3 us,
# 10 ns steps, +0.35998021 uA, within 3e-7 of the operating point that gmin stepping gave (and 10 us
# agreed within 4e-8 of that), 1.7 s an operating point. (In the overlap deck at slow, 105 C, vbn was
# 0.387 V at 300 ns and 0.432 V at 3 us; the overlap agreed within 0.05%.)
SWITCH_ON_STOP = 3e-6
SWITCH_ON_STEPS = (1e-8, 5e-9, 2e-8, 2e-9)
FIT_RMS_MAX = 0.01        # rms of the fit's log-magnitude and phase (rad) residuals

# VCO windows (length, settle), s; a setting is (band, fine, vtune, length, settle)
VCO_START = 8e-9                     # the first window starts here: the oscillator's start-up takes about 12 ns
# The loop deck's own largest step (benches/loop.py MAX_STEP, 50 a cycle at 3.7 GHz): under trap an LC
# oscillator runs slow by about (2 pi f h)^2 / 12 (0.09% at 5.4 ps), so the block runs take the loop's
# step, or their curve would lie above or below the loop's own oscillator (5 ps: +110 ppm at fast)
VCO_STEP = 1 / (50 * 3.7e9)
VCO_EDGE = 30e-12
# vtune: the bench's source sets it through the loop's own filter cell and also through VTUNE_RS straight
# to the varactors' node (200 ohm: vtune settles within 1 ns of a step; against the 25 ohm of the
# filter's C3 at twice the output frequency it changes that node's impedance by 0.8%)
VTUNE_RS = 200.0
COARSE_WINDOW = (3.5e-9, 2.5e-9)     # coarse pass: a band change, 1 ns measured (for choosing bands)
BAND_WINDOW = (3.6e-9, 2.7e-9)       # first window after a band change (0.9 ns measured: 3 crossings at 3.4 GHz)
TUNE_WINDOW = (2.0e-9, 1.1e-9)       # a vtune change on the same band (vtune through VTUNE_RS; 0.9 ns measured)
FINE_WINDOW = (5.0e-9, 3.0e-9)       # a fine change (fine unit: 3 ns settling, about 7 cycles measured)
# A fine change that switches FINE_CARRY_UNITS units or more (prev ^ code >= 4: a carry into bit 2 or
# above, or a jump such as 31 -> 16) settles longer: after 15 -> 16 at slow, 105 C the frequency stood
# 0.1% above its settled value 2 to 4 ns after the change, 0.017% at 4 to 6 ns and within 0.0004% from
# 8 ns on (after 16 -> 15 likewise; notes/vco-fine-carry-settling.md), so such a window gets at least
# FINE_CARRY_WINDOW (fine_settled)
FINE_CARRY_UNITS = 4
FINE_CARRY_WINDOW = (10.0e-9, 8.0e-9)
# The fine codes measured on the middle band (VcoPlan), in this order: every code for the model bench's
# table (N_FINE windows, 200 ns with the carries'); the codes either side of FINE_MID (17 then 15) for the loop bench, whose
# model runs at fine_mid alone (two windows, as before the table: its block runs keep their length)
FINE_CODES = tuple(range(N_FINE))
FINE_UNIT_CODES = (FINE_MID + 1, FINE_MID - 1)
VCO_PARTS = 2                        # transients a temperature: its bands split in two, run side by side
VCO_MIN_CYCLES = 2
# One band on a fine vtune grid (measure_band, for the closed loop's model): the band held from the
# operating point (no band change in the run), the first point after the start-up, each later one after
# a small vtune step; 3 ns measured a point (about 4 ppm of run-to-run scatter in the frequency)
BAND_POINTS = 7
BAND_FIRST = (11e-9, 8e-9)           # from VCO_START: the start-up settles within 10 ppm by about 12 ns
BAND_STEP_WINDOW = (5e-9, 2e-9)      # a step of about 20 mV settles within 4 ppm in 2 ns
BAND_MARGIN = 0.02                   # V beyond each end of the span asked for

# pump detector drive (as benches/pump.py)
PERIOD = 1 / FREF
PFD_EDGE, PFD_RSRC, PFD_T0 = 40e-12, 50, 1.0e-9
OVERLAP_SETTLE, OVERLAP_CYCLES = 1, 2

# divider drive (as benches/div.py)
DIV_AMP, DIV_RSRC, DIV_PERIODS = 0.5, 75, 12
DIV_SLACK = 28           # input periods of start-up and margin (at 4.1 GHz, typical, the last judged edge is 5 ns from the end)
# The first divide cycle runs at the ratio register's power-up state, up to N = 31: the divider's
# C2MOS latches come out of the operating point at code 15 at typical, so fb's first edge came at
# 9.76 ns at 3.99 GHz (the divider run of `python3 model/blocks.py typical DIR` on the tree before
# commit bee09f8) where the former kit latches gave it near 3 ns; without this allowance the run held
# 11 fb edges, one short of DIV_PERIODS.
DIV_FIRST_MAX = 31
BLOCK_JOBS = 4           # ngspice processes side by side in one measurement (block_jobs)
DIV_FACTOR = 1.08        # the first divider run: this times the coarse pass's highest predicted band at 0.6 V
DIV_ABOVE = 1.02         # a second run, only where needed: this times the VCO's highest measured frequency


class BlockError(RuntimeError):
    """A block figure could not be measured: a failed run, an error word, a missing or garbled output."""


# ------------------------------------------------------------------------------------------ running

def subckt_ports(text, name):
    """Port names of `.subckt NAME ...` in a SPICE text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if len(found) != 1:
        raise BlockError(f"{len(found)} definitions of .subckt {name}, need exactly one")
    return [p for p in found[0].split() if "=" not in p]


def instance(line_name, cell, ports, nets):
    """An X line connecting each port of CELL to nets[port]; a port without a net raises."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BlockError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"{line_name} {' '.join(nets[p] for p in ports)} {cell}"


def bus_width(ports, bus):
    """Width of bus BUS[k] among PORTS; the bits must run k = width-1 .. 0."""
    bits = [int(m.group(1)) for p in ports if (m := re.fullmatch(rf"{re.escape(bus)}\[(\d+)\]", p))]
    if not bits or sorted(bits) != list(range(len(bits))):
        raise BlockError(f"bus {bus} of ports {ports} is not a whole bus")
    return len(bits)


def header_temp(header_text):
    """The temperature of a header (its .temp card)."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text)
    if len(found) != 1:
        raise BlockError(f"the header has {len(found)} .temp cards, need exactly one")
    return float(found[0])


def check_output(text, what, op=True):
    """Raise on an ngspice error word in its printed output, and (OP) on a singular matrix or an
    operating point reached by a fallback (OP_WORDS)."""
    words = ERROR_WORDS + (OP_WORDS if op else ())
    for line in text.splitlines():
        low = line.lower()
        if any(word in low for word in words):
            raise BlockError(f"ngspice reported '{line.strip()}' {what}")


def _control_block(text):
    """(start, end) line indices of the deck's .control ... .endc block; (None, None) if it has none."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not starts and not ends:
        return None, None
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BlockError("a deck needs one .control ... .endc block (or none) for its start run")
    return starts[0], ends[0]


def start_deck(text, step, stop):
    """The start run of a deck: its circuit, the `set` and `option` lines of its control block (the
    temperature, the solver's options), then a switch-on transient as the operating point (optran with
    no direct iteration, no gmin and no source stepping, Gear integration) and a print of every node."""
    lines = text.splitlines()
    a, b = _control_block(text)
    if a is None:
        body, keep = [l for l in lines if l.strip().lower() != ".end"], []
    else:
        body = lines[:a] + [l for l in lines[b + 1:] if l.strip().lower() != ".end"]
        keep = [l for l in lines[a + 1:b] if l.split() and l.split()[0].lower() in ("set", "option", "options")
                and not l.split()[1].lower().startswith("wr_")]
    control = [".control", *keep, *power_up(step, stop), "op", "print all", "quit", ".endc", ".end"]
    return "\n".join(body + control) + "\n"


def _fixed_nodes(text):
    """Nodes that the deck sets itself: both nodes of every voltage source and every .ic node, and ground."""
    fixed = {"0", "gnd"}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0][0] in "vV":
            fixed.update(n.lower() for n in tok[1:3])
        elif tok and tok[0].lower() == ".ic":
            fixed.update(m.lower() for m in re.findall(r"v\(([^)]+)\)", line, re.I))
    return fixed


def start_state(output, text):
    """The node voltages of a start run's printed output (`print all`), as {name: volts}: every node
    it printed, less the nodes that DECK TEXT sets itself (voltage sources, its own .ic) and the
    devices' internal nodes (names with '#'); empty where the deck sets every node. A start run that
    did not finish, or printed no node at all, or a value that is not a finite number, raises."""
    if "transient op finished successfully" not in output.lower():
        raise BlockError("the start run did not finish its power-up transient")
    fixed = _fixed_nodes(text)
    values = {}
    printed = re.findall(r"(?m)^\s*([^\s=#@()]+)\s*=\s*(\S+)\s*$", output)
    if not printed:
        raise BlockError("the start run printed no node voltage")
    for name, value in printed:
        if name.lower() in fixed:
            continue
        try:
            v = float(value)
        except ValueError:
            raise BlockError(f"the start run printed {name} = {value!r}") from None
        if not math.isfinite(v):
            raise BlockError(f"the start run gave {name} = {value}")
        values[name] = v
    return values


def start_lines(values, held=()):
    """Deck lines from a start state: .nodeset for every node (the Newton iteration's start), and .ic
    for the nodes whose names begin with one of HELD (held at their start value through the transient's
    operating point: the divider's dynamic nodes, which have no DC level of their own)."""
    out = ["* the start run's node voltages (model/blocks.py start_deck): the operating point's start"]
    for card, names in ((".nodeset", [n for n in values if not n.lower().startswith(tuple(held))]),
                        (".ic", [n for n in values if n.lower().startswith(tuple(held))])):
        items = [f"v({n})={values[n]:.10g}" for n in names]
        rows = [" ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
        if rows:
            out.append(card + " " + "\n+ ".join(rows))
    return "\n".join(out) + "\n"


def with_nodeset(text, nodeset):
    """DECK TEXT with NODESET lines inserted before its control block (or its .end)."""
    lines = text.splitlines()
    a, _ = _control_block(text)
    if a is None:
        ends = [k for k, l in enumerate(lines) if l.strip().lower() == ".end"]
        if not ends:
            raise BlockError("a deck without .end")
        a = ends[-1]
    return "\n".join(lines[:a] + nodeset.rstrip("\n").splitlines() + lines[a:]) + "\n"


def power_up(step=START_RUNS[0][0], stop=START_RUNS[0][1]):
    """Control lines that make an analysis start from the circuit switched on (every node from 0 V, the
    sources at their values at time 0) and run in steps of STEP to STOP, Gear integration, as its
    operating point: ngspice's optran with no direct iteration, no gmin and no source stepping. A deck
    that powers up this way reads its figures after OP_SETTLE of its own transient."""
    return ["option method=gear", f"optran 0 0 0 {step:.4g} {stop:.4g} 0"]


def run_deck(folder, name, text, env, popen=None, op=True):
    """Run deck NAME (FOLDER/NAME.sp, written here) as it is (a deck that powers up: power_up); returns
    its printed output. A failed run, an error word, and (OP) a singular matrix or a gmin or source
    stepping fallback raise BlockError."""
    folder = Path(folder)

    def default(args, cwd):
        done = subprocess.run(args, cwd=cwd, env=env, capture_output=True, text=True)
        return done.returncode, done.stdout + done.stderr
    popen = popen or default
    (folder / f"{name}.sp").write_text(text)
    code, out = popen(["ngspice", "-b", f"{name}.sp"], folder)
    (folder / f"{name}.log").write_text(out)
    if code != 0:
        raise BlockError(f"ngspice exited {code} on {folder / name}.sp (see {name}.log)")
    check_output(out, f"on {folder / name}.sp", op=op)
    return out


def run_started(folder, name, text, env, popen=None, held=(), start_text=None):
    """Run deck NAME (FOLDER/NAME.sp, written here) after its start run (NAME_start.sp, of START_TEXT
    if given, else of TEXT: a deck may start from another state of its own circuit, such as power-down):
    the deck with the start state's .nodeset (and .ic for the nodes under HELD, start_lines); returns
    the deck's printed output. Each log is written (NAME_start.log of the start run that finished, the
    others NAME_startK.log). A failed run, an error word, no start run that finishes, or a singular
    matrix or an operating point fallback in the deck raises BlockError. POPEN(args, cwd) ->
    (returncode, output) runs ngspice (the Runner's own); by default subprocess.run with ENV."""
    folder = Path(folder)

    def default(args, cwd):
        done = subprocess.run(args, cwd=cwd, env=env, capture_output=True, text=True)
        return done.returncode, done.stdout + done.stderr
    popen = popen or default
    source = text if start_text is None else start_text
    tried = []
    for k, (step, stop) in enumerate(START_RUNS):
        (folder / f"{name}_start.sp").write_text(start_deck(source, step, stop))
        code, out = popen(["ngspice", "-b", f"{name}_start.sp"], folder)
        finished = code == 0 and "transient op finished successfully" in out.lower()
        (folder / (f"{name}_start.log" if finished else f"{name}_start{k}.log")).write_text(out)
        if finished:
            break
        tried.append(f"{step:g} s steps: {'ngspice exited %d' % code if code else 'did not finish'}")
    else:
        raise BlockError(f"no start run of {folder / name}.sp finished ({'; '.join(tried)})")
    check_output(out, f"on the start run of {folder / name}.sp", op=False)
    (folder / f"{name}.sp").write_text(with_nodeset(text, start_lines(start_state(out, text), held)))
    code, out = popen(["ngspice", "-b", f"{name}.sp"], folder)
    (folder / f"{name}.log").write_text(out)
    if code != 0:
        raise BlockError(f"ngspice exited {code} on {folder / name}.sp (see {name}.log)")
    check_output(out, f"on {folder / name}.sp")
    return out


class Runner:
    """Runs decks side by side, each in its own folder RUNDIR/NAME, at most JOBS ngspice processes at
    once (one thread each, from the .spiceinit), and keeps the time of each run.

    submit() queues a deck and returns a future whose result() is the run's printed output (or raises
    BlockError); run() is submit().result(). Runs start in the order they were submitted. close()
    ends the runs still going (a failed measurement stops the rest) and waits for the pool.

    STRICT (the block measurements, measure()): each deck runs after its start run (run_started) unless
    submitted with start=False (a deck that powers up), and a singular matrix or a gmin or source
    stepping fallback fails it (the block measurements and the noise estimate). Otherwise each deck runs
    as it is, and such lines are kept in notes[NAME]."""

    def __init__(self, rundir, jobs=1, strict=False):
        # absolute: each run's ngspice starts in RUNDIR/NAME, from where a relative SPICE_USERINIT_DIR
        # would name another folder and the kit's compiled models would never load
        self.rundir = Path(rundir).resolve()
        self.rundir.mkdir(parents=True, exist_ok=True)
        if not (isinstance(jobs, int) and jobs >= 1):
            raise BlockError(f"jobs = {jobs!r}: need a whole number of ngspice processes, at least 1")
        self.jobs = jobs
        self.strict = bool(strict)
        self.env = dict(os.environ)
        if self.env.get("SPICE_USERINIT_DIR"):
            self.env["SPICE_USERINIT_DIR"] = str(Path(self.env["SPICE_USERINIT_DIR"]).resolve())
        if not (self.rundir / ".spiceinit").is_file() and not (
                self.env.get("SPICE_USERINIT_DIR") and Path(self.env["SPICE_USERINIT_DIR"], ".spiceinit").is_file()):
            models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
            osdi = sorted(models.glob("*.osdi"))
            if not osdi:
                raise BlockError(f"no compiled models in {models}")
            (self.rundir / ".spiceinit").write_text(
                "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(f"osdi {p}\n" for p in osdi))
        if (self.rundir / ".spiceinit").is_file():
            # each run's folder is RUNDIR/NAME: ngspice finds this .spiceinit through SPICE_USERINIT_DIR
            self.env["SPICE_USERINIT_DIR"] = str(self.rundir)
        self.seconds = {}
        self.spans = {}
        self.notes = {}
        self.t0 = time.time()
        self._pool = None
        self._live = set()
        self._lock = threading.Lock()
        self._closed = False

    def folder(self, name):
        return self.rundir / name

    def path(self, name, file):
        """A file that run NAME wrote."""
        return self.rundir / name / file

    def submit(self, name, text, outputs=(), held=(), start_text=None, start=None):
        """Queue deck NAME (RUNDIR/NAME/NAME.sp), run after its start run (run_started, with HELD and
        START_TEXT), or as it is with START False (a deck that powers up, or any deck of a Runner that is
        not STRICT: run_deck); START defaults to STRICT. Each file in OUTPUTS must be written anew there.
        TEXT may be a callable that returns the deck's text, called when the run starts (a deck made from
        an earlier run's result, which started before it: runs start in the order they were submitted);
        what it raises is the run's failure."""
        if name in self.seconds or name in self.spans:
            raise BlockError(f"run {name} was already made")
        if self._pool is None:
            self._pool = ThreadPoolExecutor(max_workers=self.jobs)
        folder = self.folder(name)
        folder.mkdir(parents=True, exist_ok=True)
        if not callable(text):
            (folder / f"{name}.sp").write_text(text)
        for out in outputs:
            (folder / out).unlink(missing_ok=True)
        self.spans[name] = None
        return self._pool.submit(self._run, name, text, tuple(outputs), tuple(held), start_text, start)

    def run(self, name, text, outputs=(), held=(), start_text=None, start=None):
        """Run deck NAME and wait for it; returns its printed output."""
        return self.submit(name, text, outputs, held, start_text, start).result()

    def _run(self, name, text, outputs, held, start_text, start):
        folder = self.folder(name)
        if callable(text):
            text = text()
            (folder / f"{name}.sp").write_text(text)
        started = time.time()

        def popen(args, cwd):
            with self._lock:
                if self._closed:
                    raise BlockError(f"run {name} not started: the measurement stopped")
                try:
                    proc = subprocess.Popen(args, cwd=cwd, env=self.env, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
                except FileNotFoundError as err:
                    raise BlockError(f"ngspice is not installed: {err}") from err
                self._live.add(proc)
            try:
                out, _ = proc.communicate()
            finally:
                with self._lock:
                    self._live.discard(proc)
            return proc.returncode, out
        try:
            if self.strict if start is None else start:
                out = run_started(folder, name, text, self.env, popen, held, start_text)
            else:
                out = run_deck(folder, name, text, self.env, popen, op=self.strict)
        finally:
            ended = time.time()
            self.seconds[name] = round(ended - started, 2)
            self.spans[name] = (round(started - self.t0, 2), round(ended - self.t0, 2))
        if not self.strict:
            notes = [line.strip() for line in out.splitlines() if any(w in line.lower() for w in OP_WORDS)]
            if notes:
                self.notes[name] = notes
        for path in outputs:
            if not (folder / path).is_file():
                raise BlockError(f"ngspice wrote no {path} on {folder / name}.sp")
        return out

    def close(self):
        """End the runs still going and those not started; wait for the pool's threads."""
        with self._lock:
            self._closed = True
            for proc in list(self._live):
                proc.kill()
        if self._pool is not None:
            self._pool.shutdown(wait=True, cancel_futures=True)
            self._pool = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def control_head(temp=None):
    lines = ["set num_threads=1"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    return lines


def read_text(path):
    """The text of a netlist or deck file; a missing one raises BlockError."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no file {path}")
    return path.read_text()


def read_table(path, columns):
    """A wrdata file written with wr_singlescale: a numeric table of COLUMNS columns, at least 2 rows."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no output file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise BlockError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise BlockError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise BlockError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    return data


def print_values(text, names):
    """Values printed by ngspice as `name = number` for each of NAMES (each exactly once)."""
    out = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise BlockError(f"{len(found)} values printed for {name}, need exactly one")
        value = float(found[0])
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        out[name] = value
    return out


# ------------------------------------------------------------------------------------------ VCO

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(values, starts, edge):
    """PWL points of a value that holds values[k] from starts[k] on."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(starts[k], values[k - 1]), (starts[k] + edge, values[k])]
    return points


def timeline(settings):
    """Start of each window and the end of the last."""
    starts, t = [], VCO_START
    for s in settings:
        starts.append(t)
        t += s[3]
    return starts, t


def vco_schedule(bands, vtunes, band_window=BAND_WINDOW, first=0):
    """Bands ascending, the tuning voltages up on one band and down on the next (no vtune jump at a band
    change); FIRST is the first band's place in the whole list, so that a band split off into its own
    transient keeps the direction it has in the whole list."""
    settings = []
    for k, band in enumerate(bands):
        order = list(vtunes) if (first + k) % 2 == 0 else list(reversed(vtunes))
        for j, v in enumerate(order):
            settings.append((band, FINE_MID, v) + (band_window if j == 0 else TUNE_WINDOW))
    return settings


def wire_loads(pll_text, net):
    """The wire loads that spice/pll.spice puts on NET (lines `NAME NET vss {VALUE}`), as deck lines."""
    found = re.findall(rf"(?im)^\s*(c\w*)\s+{re.escape(net)}\s+vss\s+(\{{[^}}]*\}}|\S+)\s*$", pll_text)
    if not found:
        raise BlockError(f"spice/pll.spice puts no wire load on {net}")
    return [f"{name} {net} 0 {value}" for name, value in found]


def vtune_loads(pll_text):
    """The wire loads that spice/pll.spice puts on vtune, as deck lines."""
    return wire_loads(pll_text, "vtune")


# The ADC's clock pin on clk and on clkb, as the loop bench's deck loads them (benches/loop.py)
CLOCK_PIN_LOAD = "{50f*cap_cpara}"
# The divider's dynamic nodes (spice/div.spice, inside its instance) as its cells hold them with every
# clock low (benches/loop.py's deck gives the loop the same state): each tspc23's an and bn at 0, but the
# last stage's an high (every modulus output low), the retimer's qn high (fb low)
DIVIDER_HELD = tuple((f"x{k}.{n}", "{vdd}" if (k, n) == (3, "an") else "0") for k in range(4) for n in ("an", "bn")) + (
    ("qn", "{vdd}"),)


def divider_ic(instance_path):
    """The `.ic` terms of DIVIDER_HELD for the divider instance at INSTANCE_PATH (e.g. xpll.xdiv)."""
    return " ".join(f"v({instance_path}.{node})={value}" for node, value in DIVIDER_HELD)


# ngspice's words for an operating point that Newton's method alone did not reach
OP_FALLBACK_RE = re.compile(r"(?i)singular matrix|gmin stepping|source stepping|transient op")


def op_control(data):
    """Control lines of a run of the operating point alone: one 0.1 ps step of the transient (its
    initial solution, with the deck's .ic), every vector written to DATA."""
    return f"tran 1e-13 1e-13 0 1e-13\nwrdata {data} all"


def nodeset_lines(nodesets):
    """`.nodeset` lines (eight nodes a line) for {node: volts}; a comment for none."""
    if not nodesets:
        return "* (no .nodeset: the operating-point run itself)"
    items = [f"v({name})={value:.9g}" for name, value in sorted(nodesets.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))


def op_nodes(vectors, deck_text):
    """The circuit's node voltages of an operating-point run (its first row): every vector that names a
    node (not a branch current or a device's internal node: no `#` but at the end, which Magic's
    extracted names have), less the nodes that the deck's own voltage sources or .ic fix (KLU takes no
    .nodeset on a node without an element of its own). ValueError without any."""
    fixed = set()
    for line in deck_text.splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0].lower().startswith("v") and not tok[0].lower().startswith("v("):
            fixed.update(t.lower() for t in tok[1:3])
        if tok and tok[0].lower() == ".ic":
            fixed.update(m.lower() for m in re.findall(r"v\(([^)]+)\)", line))
    fixed.discard("0")
    out = {}
    for name, values in vectors.items():
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if bare == "time" or "#" in bare[:-1] or bare.lower() in fixed or bare.startswith("i("):
            continue
        out[bare] = float(values[0])
    if not out:
        raise ValueError("the operating-point run wrote no node voltage")
    return out


def op_problems(log_text):
    """The lines of an ngspice log that say its operating point needed more than Newton's method
    (singular matrix, gmin or source stepping, a transient op)."""
    return [line.strip() for line in log_text.splitlines() if OP_FALLBACK_RE.search(line)]


def vco_deck(header, netlist, settings, vdd, temp, nband, nfine, divider=False, nodesets=None, op_only=False):
    """The VCO measurement's deck over SETTINGS. divider: buf also drives the divider itself (spice/div.spice,
    ratio 0 from a tie cell, its held state at the operating point), as in the loop; nodesets:
    {node: volts} as .nodeset; op_only: the operating point alone (op_control, to OP_DATA)."""
    starts, stop = timeline(settings)
    cells = read_text(netlist)
    pll_text = (ROOT / "spice/pll.spice").read_text()
    lines = [f"* block measurement: VCO, {len(settings)} windows, {stop * 1e9:g} ns, {temp:g} C",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
             "vddv vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vddbuf vddbuf 0 {vdd}",
             "* tail: vbtail from the bias cell itself (pd low), as in the loop: the 100 uA stand-in of the",
             "* vco bench runs the tank 0.18% slower at typical (notes/blocks-vco-tail-bias.md)",
             "xtielo zero vddb 0 sg13g2_tielo",
             instance("xbias", "bias", subckt_ports(cells, "bias"),
                      {**bias_nets(), "vdd": "vddb"}),
             "* vtune as the loop has it: the loop's filter cell and the wire load of spice/pll.spice on the",
             "* varactors' node, whose capacitance holds the tank's ripple at twice the output frequency (40 mV",
             "* peak to peak at fast; an ideal source there ran the tank 280 ppm slower than the loop,",
             "* notes/model-vco-table-vs-loop.md); the source drives the filter's input and, through VTUNE_RS,",
             "* vtune itself, so that a step settles within a nanosecond",
             f"vt vset 0 {pwl(steps([s[2] for s in settings], starts, 50e-12))}",
             instance("xlpf", "lpf", subckt_ports(cells, "lpf"), {"in": "vset", "vtune": "vtune", "vss": "0"}),
             f"rvt vset vtune {VTUNE_RS:g}",
             *vtune_loads(pll_text)]
    names = {}
    for prefix, width, index in (("b", nband, 0), ("f", nfine, 1)):
        for k in range(width):
            values = [vdd if (s[index] >> k) & 1 else 0.0 for s in settings]
            lines.append(f"v{prefix}{k} {prefix}{k} 0 {pwl(steps(values, starts, VCO_EDGE))}")
            names[f"{'band' if prefix == 'b' else 'fine'}[{k}]"] = f"{prefix}{k}"
    ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    nets = {"outp": "outp", "outn": "outn", "vtune": "vtune", "vbtail": "vbtail", "vdd": "vdd", "vss": "0", **names}
    lines += [instance("xvco", "vco", ports, nets),
              "* load: the output buffer, and on its outputs the loop's own loads: the ADC's clock pins on clk",
              "* and clkb and the wire of spice/pll.spice on clk (at slow these moved the tank by 13 ppm against",
              "* 20 fF a side, notes/model-vco-table-vs-loop.md)",
              "xbuf outp outn 0 clk clkb vddbuf 0 buf",
              f"cpin clk 0 {CLOCK_PIN_LOAD}", f"cpinb clkb 0 {CLOCK_PIN_LOAD}", *wire_loads(pll_text, "clk")]
    if divider:
        lines += ["* and the divider itself (4.6 ppm more at slow), ratio 0, pd low, fb with its wire; its dynamic nodes",
                  "* and its clock held at the operating point as in the loop deck",
                  f'.include "{ROOT / "spice/div.spice"}"',
                  "xdiv clk zero zero zero zero zero fb vddbuf 0 div", *wire_loads(pll_text, "fb"),
                  f".ic {divider_ic('xdiv')} v(clk)=0 v(clkb)={{vdd}}"]
    lines += ["* start-up kick into the tank (a bench stimulus: a real start grows from noise)",
              "ikick outn outp pulse(0 2m 0.1n 20p 20p 100p)",
              ".options method=trap", nodeset_lines(nodesets),
              ".control", *control_head(temp), "set wr_singlescale"]
    if op_only:
        lines += ["set wr_vecnames", op_control(OP_DATA)]
    else:
        lines += ["save outp outn", f"tran {VCO_STEP:.4e} {stop + 20e-12:.6e} 0 {VCO_STEP:.4e}",
                  "let vd = v(outp)-v(outn)", "wrdata vco.txt vd"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_DATA = "op.txt"


def vco_frequencies(t, vd, settings):
    """Frequency of each window from the rising zero crossings after its settling part."""
    starts, _ = timeline(settings)
    out = []
    for s, start in zip(settings, starts):
        try:
            out.append(vm.window_frequency(t, vd, start + s[4], start + s[3], min_cycles=VCO_MIN_CYCLES))
        except vm.MeasureError as err:
            raise BlockError(f"VCO band {s[0]} fine {s[1]} vtune {s[2]}: {err}") from err
    return out


class Pending:
    """A queued run and the reading of its result: result() waits for the run, then reads it."""

    def __init__(self, future, read):
        self.future, self.read = future, read

    def result(self):
        return self.read(self.future.result())


def submit_vco(runner, name, header, netlist, settings, vdd, temp, widths):
    """Queue one VCO transient over SETTINGS; result() gives the frequency of each window."""
    future = runner.submit(name, vco_deck(header, netlist, settings, vdd, temp, *widths), outputs=("vco.txt",))

    def read(_):
        try:
            t, vd = vm.load_wave(runner.path(name, "vco.txt"), columns=2)
        except vm.MeasureError as err:
            raise BlockError(str(err)) from err
        return vco_frequencies(t, vd, settings)
    return Pending(future, read)


def run_vco(runner, name, header, netlist, settings, vdd, temp, widths):
    return submit_vco(runner, name, header, netlist, settings, vdd, temp, widths).result()


def band_grid(v_lo, v_hi, points=BAND_POINTS, margin=BAND_MARGIN):
    """BAND_POINTS tuning voltages, evenly spaced from v_lo - margin to v_hi + margin (rounded to 0.1 mV)."""
    if not (math.isfinite(v_lo) and math.isfinite(v_hi) and 0.0 < v_lo <= v_hi < 1.5):
        raise BlockError(f"no tuning span {v_lo!r}..{v_hi!r} V to measure")
    if not (isinstance(points, int) and points >= 5):
        raise BlockError(f"{points!r} points: need at least five for the model's curve")
    return [round(float(v), 4) for v in np.linspace(v_lo - margin, v_hi + margin, points)]


def fine_settled(settings):
    """SETTINGS (band, fine, vtune, length, settle[, ...]) with each window whose fine code switches
    FINE_CARRY_UNITS units or more from the window before (prev ^ code units) held at least
    FINE_CARRY_WINDOW (its length and settle each the larger); any further items kept."""
    out = []
    for k, s in enumerate(settings):
        s = tuple(s)
        if k and (int(settings[k - 1][1]) ^ int(s[1])) >= FINE_CARRY_UNITS:
            s = s[:3] + (max(s[3], FINE_CARRY_WINDOW[0]), max(s[4], FINE_CARRY_WINDOW[1])) + s[5:]
        out.append(s)
    return out


def band_settings(band, vtunes, fine=FINE_MID):
    """One band from the operating point on, vtune stepping up through VTUNES (ascending)."""
    vtunes = [float(v) for v in vtunes]
    if len(vtunes) < 2 or any(b <= a for a, b in zip(vtunes, vtunes[1:])):
        raise BlockError(f"vtune points {vtunes} are not ascending")
    return [(int(band), int(fine), vtunes[0]) + BAND_FIRST] + [(int(band), int(fine), v) + BAND_STEP_WINDOW
                                                               for v in vtunes[1:]]


def fine_offsets(freqs, fine_mid=FINE_MID, ncodes=N_FINE):
    """The fine table of a vco section from {code: frequency} measured on one band: (fine_hz, fine_codes),
    fine_hz every code's offset (Hz) from fine_mid's frequency, a measured code's as measured and any
    other linear in the code between the measured codes around it (beyond them, on the line through
    the two end ones); fine_codes the codes measured, ascending. BlockError for fewer than two codes, a
    code outside 0..ncodes-1, a frequency that is not a positive number, or frequencies that are not
    strictly monotonic in the code (the codes printed)."""
    if not isinstance(freqs, dict) or len(freqs) < 2:
        raise BlockError(f"the fine table needs two measured codes at least, got {freqs!r}")
    codes = sorted(freqs)
    if not all(isinstance(c, int) and not isinstance(c, bool) and 0 <= c < ncodes for c in codes):
        raise BlockError(f"fine codes {codes} are not codes 0..{ncodes - 1}")
    f = np.array([freqs[c] for c in codes], float) if all(isinstance(freqs[c], (int, float)) for c in codes) else None
    if f is None or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BlockError(f"fine frequencies {[freqs[c] for c in codes]} are not positive numbers")
    d = np.diff(f)
    if not (np.all(d > 0) or np.all(d < 0)):
        turns = [f"{codes[k]}->{codes[k + 1]}" for k in range(d.size) if d[k] * (f[-1] - f[0]) <= 0]
        raise BlockError(f"the fine bank is not monotonic in the code (steps {', '.join(turns)}): "
                         + ", ".join(f"{c} {x / 1e9:.6f} GHz" for c, x in zip(codes, f)))
    x = np.arange(ncodes)
    full = np.interp(x, codes, f)
    lo = (f[1] - f[0]) / (codes[1] - codes[0])
    hi = (f[-1] - f[-2]) / (codes[-1] - codes[-2])
    full = np.where(x < codes[0], f[0] + lo * (x - codes[0]), full)
    full = np.where(x > codes[-1], f[-1] + hi * (x - codes[-1]), full)
    return [float(v - full[fine_mid]) for v in full], [int(c) for c in codes]


def check_fine(vco, where="vco"):
    """BlockError unless a vco section's fine_mid, fine_hz and fine_codes form a fine table: fine_mid a
    code 1..N_FINE-2, fine_codes two or more ascending codes, fine_hz N_FINE finite offsets strictly
    monotonic in the code (the codes printed) and zero at fine_mid."""
    fm, table, codes = vco.get("fine_mid"), vco.get("fine_hz"), vco.get("fine_codes")
    if not (isinstance(fm, int) and not isinstance(fm, bool) and 1 <= fm <= N_FINE - 2):
        raise BlockError(f"{where}.fine_mid = {fm!r} is not a code 1..{N_FINE - 2}")
    if not (isinstance(codes, list) and len(codes) >= 2 and all(isinstance(c, int) and not isinstance(c, bool)
                                                                 and 0 <= c < N_FINE for c in codes)
            and all(b > a for a, b in zip(codes, codes[1:]))):
        raise BlockError(f"{where}.fine_codes = {codes!r}: need two or more ascending codes 0..{N_FINE - 1}")
    if not (isinstance(table, list) and len(table) == N_FINE and all(
            isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in table)):
        raise BlockError(f"{where}.fine_hz: need {N_FINE} finite offsets (Hz), one a code, got {table!r}")
    d = np.diff(np.asarray(table, float))
    if not (np.all(d > 0) or np.all(d < 0)):
        raise BlockError(f"{where}.fine_hz is not monotonic in the code: "
                         + ", ".join(f"{k} {x / 1e6:+.4f} MHz" for k, x in enumerate(table)))
    if table[fm] != 0:
        raise BlockError(f"{where}.fine_hz is {table[fm]!r} Hz at fine_mid {fm}, not 0")


def measure_band(runner, name, header, netlist, vdd, temp, band, vtunes, vco, fine=FINE_MID):
    """One band's fine tuning curve (band_settings) with buf driving the divider itself as in the loop
    (vco_deck's divider), waiting for it: a vco section of that band alone at TEMP (the layout of
    params["vco"]: temps_c, bands, vtune_v, f_hz, fine_mid, fine_hz, fine_codes), whose fine table is
    that of the vco section VCO (the corner's measurement) referred to FINE. Two runs in RUNDIR/NAME_op
    and RUNDIR/NAME: the operating point alone, whose node voltages the transient takes as .nodeset and
    from which it must reach its own operating point by Newton's method alone (else BlockError:
    singular matrix, gmin or source stepping)."""
    if not isinstance(vco, dict):
        raise BlockError(f"no vco section to take the fine table from: {vco!r}")
    check_fine(vco)
    if not (isinstance(fine, int) and 1 <= fine <= N_FINE - 2):
        raise BlockError(f"fine code {fine!r} is not a code 1..{N_FINE - 2}")
    fine_hz = [float(x - vco["fine_hz"][fine]) for x in vco["fine_hz"]]
    settings = band_settings(band, vtunes, fine)
    ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    widths = (bus_width(ports, "band"), bus_width(ports, "fine"))
    op_text = vco_deck(header, netlist, settings, vdd, temp, *widths, divider=True, op_only=True)
    runner.run(f"{name}_op", op_text, outputs=(OP_DATA,))
    try:
        _, vectors = loopmeas.read_wrdata(runner.path(f"{name}_op", OP_DATA))
        nodesets = op_nodes(vectors, op_text)
    except (loopmeas.MeasureError, ValueError) as err:
        raise BlockError(f"band {band}: the operating-point run: {err}") from err
    log = runner.run(name, vco_deck(header, netlist, settings, vdd, temp, *widths, divider=True, nodesets=nodesets),
                     outputs=("vco.txt",))
    problems = op_problems(log)
    if problems:
        raise BlockError(f"band {band}: the operating point was not reached by Newton's method from its .nodeset: {problems[0]}")
    try:
        t, vd = vm.load_wave(runner.path(name, "vco.txt"), columns=2)
    except vm.MeasureError as err:
        raise BlockError(str(err)) from err
    f = vco_frequencies(t, vd, settings)
    if any(b <= a for a, b in zip(f, f[1:])):
        raise BlockError(f"band {band}: the frequency does not rise with vtune over {vtunes}: {f}")
    return {"temps_c": [float(temp)], "bands": [int(band)], "vtune_v": [float(v) for v in vtunes],
            "f_hz": [[[float(x) for x in f]]], "fine_mid": int(fine), "fine_hz": fine_hz,
            "fine_codes": list(vco["fine_codes"])}


def predict_bands(codes, freqs, nbands):
    """Frequency of every band 0..nbands-1 from a few, interpolating 1/f^2 linearly in the code."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(freqs <= 0) or not np.all(np.isfinite(freqs)):
        raise BlockError("band prediction needs ascending codes and positive frequencies")
    inv = 1 / freqs ** 2
    if not (np.all(np.diff(inv) < 0) or np.all(np.diff(inv) > 0)):
        raise BlockError(f"the coarse bank is not monotonic in code: {freqs}")
    return 1 / np.sqrt(np.interp(np.arange(nbands), codes, inv))


def bands_in_range(f_at_vmid, bands, low=F_LOW, high=F_HIGH, beyond=1, top=31):
    """Bands (ascending codes, frequencies rising with the code) whose frequency lies within
    [low, high], plus BEYOND bands on each side where the bank has them (code 0 to TOP)."""
    f = np.asarray(f_at_vmid, float)
    bands = [int(b) for b in bands]
    if f.size != len(bands) or f.size < 2:
        raise BlockError("one frequency per band needed")
    if np.any(np.diff(bands) != 1):
        raise BlockError(f"bands {bands} are not consecutive codes")
    if not np.all(np.diff(f) > 0):
        raise BlockError(f"band frequencies do not rise with the code: {f}")
    inside = [k for k in range(len(bands)) if low <= f[k] <= high]
    if not inside:
        # no band within the range (it would lie between two bands): the band just above it
        above = np.nonzero(f > high)[0]
        if above.size == 0 or above[0] == 0:
            raise BlockError(f"no band covers {low / 1e9:.3f}..{high / 1e9:.3f} GHz: {f / 1e9}")
        inside = [int(above[0])]
    first, last = inside[0] - beyond, inside[-1] + beyond
    if first < 0 and bands[0] > 0 or last >= len(bands) and bands[-1] < top:
        raise BlockError(f"the bands measured ({bands[0]}..{bands[-1]}) do not reach {beyond} beyond each end of the range")
    return bands[max(first, 0):min(last, len(bands) - 1) + 1]


def interp_at(x, xs, ys):
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if not xs[0] <= x <= xs[-1]:
        raise BlockError(f"{x} lies outside {xs[0]}..{xs[-1]}")
    return float(np.interp(x, xs, ys))


def split_bands(bands, parts):
    """BANDS (ascending) in PARTS consecutive groups of near-equal size (no empty group)."""
    bands = list(bands)
    parts = max(1, min(int(parts), len(bands)))
    size, extra = divmod(len(bands), parts)
    out, k = [], 0
    for p in range(parts):
        n = size + (1 if p < extra else 0)
        out.append(bands[k:k + n])
        k += n
    return out


def vco_tag(temp):
    return f"t{temp:+.0f}"


class VcoPlan:
    """The VCO measurement of model/blocks.py's docstring, step 1, as queued runs.

    start() queues the coarse pass; bands() waits for it and chooses the bands to run; submit_temps()
    queues every temperature's runs (each temperature's bands in VCO_PARTS transients, the fine codes in
    the corner temperature's run that holds the middle band); finish(vmid) waits for them, adds the
    bands beyond an end where the runs fell short (at every temperature) and returns the vco section."""

    def __init__(self, runner, header, netlist, vdd, corner_temp, temps_extra, log, fine_codes=FINE_CODES):
        self.runner, self.header, self.netlist, self.vdd, self.log = runner, header, netlist, vdd, log
        self.fine_codes = tuple(int(c) for c in fine_codes)
        self.corner_temp = float(corner_temp)
        ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
        self.widths = (bus_width(ports, "band"), bus_width(ports, "fine"))
        if self.widths[1] != FINE_BITS:
            raise BlockError(f"spice/vco.spice's fine bank is {self.widths[1]} bits wide, FINE_BITS is {FINE_BITS}")
        self.nbands = 2 ** self.widths[0]
        self.temps = sorted({self.corner_temp, *(float(t) for t in temps_extra)})
        self.vt = list(VTUNES)
        self.table = {t: {} for t in self.temps}
        self.pending = []
        self.fine = None

    def _submit(self, name, settings, temp):
        return submit_vco(self.runner, name, self.header, self.netlist, settings, self.vdd, temp, self.widths)

    def start(self):
        self.coarse = [b for b in COARSE_BANDS if b < self.nbands]
        settings = [(b, FINE_MID, VT_COARSE) + COARSE_WINDOW for b in self.coarse]
        self.coarse_run = self._submit("vco_coarse", settings, self.corner_temp)

    def bands(self):
        """(bands to run, predicted frequency of every band at VT_COARSE) from the coarse pass."""
        f_coarse = self.coarse_run.result()
        self.predicted = predict_bands(self.coarse, f_coarse, self.nbands)
        self.log["vco_coarse_hz"] = dict(zip(map(str, self.coarse), f_coarse))
        self.guess = bands_in_range(self.predicted, range(self.nbands), beyond=1, top=self.nbands - 1)
        self.mid_band = int(np.argmin(np.abs(self.predicted - F_CENTRE)))
        if self.mid_band not in self.guess:
            raise BlockError(f"the middle band {self.mid_band} is not among the bands run {self.guess}")
        return self.guess, self.predicted

    def submit_temps(self, bands, label=""):
        for temp in self.temps:
            for k, group in enumerate(split_bands(bands, VCO_PARTS)):
                settings = vco_schedule(group, self.vt, first=list(bands).index(group[0]))
                fine_at = None
                if temp == self.corner_temp and self.fine is None and self.mid_band in group:
                    # the fine codes on the middle band right after its own windows, when its coarse
                    # plates have settled for as long as those windows last
                    at = max(j for j, s in enumerate(settings) if s[0] == self.mid_band) + 1
                    fine = [(self.mid_band, code, VT_COARSE) + FINE_WINDOW for code in self.fine_codes]
                    settings = fine_settled(settings[:at] + fine + settings[at:])
                    fine_at = at
                    self.fine = "queued"
                name = f"vco_{vco_tag(temp)}{label}_{k}"
                self.pending.append((temp, settings, fine_at, self._submit(name, settings, temp)))

    def _collect(self):
        for temp, settings, fine_at, run in self.pending:
            f = run.result()
            if fine_at is not None:
                nf = len(self.fine_codes)
                self.fine = dict(zip(self.fine_codes, f[fine_at:fine_at + nf]))
                f = f[:fine_at] + f[fine_at + nf:]
                settings = settings[:fine_at] + settings[fine_at + nf:]
            self.table[temp].update({(s[0], s[2]): x for s, x in zip(settings, f)})
        self.pending = []

    def finish(self, vmid):
        self._collect()
        t0, vt = self.corner_temp, self.vt
        for round_ in range(4):
            run_bands = sorted({b for b, _ in self.table[t0]})
            f_vmid = [interp_at(vmid, vt, [self.table[t0][(b, v)] for v in vt]) for b in run_bands]
            more = []
            if f_vmid[0] >= F_LOW and run_bands[0] > 0:
                more += [b for b in (run_bands[0] - 2, run_bands[0] - 1) if b >= 0]
            if f_vmid[-1] <= F_HIGH and run_bands[-1] < self.nbands - 1:
                more += [b for b in (run_bands[-1] + 1, run_bands[-1] + 2) if b < self.nbands]
            if not more:
                break
            if round_ == 3:
                raise BlockError(f"bands {run_bands} do not reach a band beyond each end of the range")
            self.submit_temps(sorted(more), label=f"_more{round_}")
            self._collect()
        self.log["vco_bands_run"] = run_bands
        kept = bands_in_range(f_vmid, run_bands, beyond=1, top=self.nbands - 1)
        if not isinstance(self.fine, dict):
            raise BlockError("the fine codes were not measured")
        fine_hz, fine_codes = fine_offsets(self.fine)
        grid = []
        for temp in self.temps:
            missing = [b for b in kept for v in vt if (b, v) not in self.table[temp]]
            if missing:
                raise BlockError(f"bands {sorted(set(missing))} were not run at {temp:g} C")
            grid.append([[self.table[temp][(b, v)] for v in vt] for b in kept])
        self.log["vco_mid_band"] = self.mid_band
        self.log["vco_fine_hz"] = {"codes": {str(c): x for c, x in self.fine.items()}, "band": self.mid_band,
                                   "vtune": VT_COARSE}
        return {"temps_c": self.temps, "bands": [int(b) for b in kept], "vtune_v": vt,
                "f_hz": grid, "fine_mid": FINE_MID, "fine_hz": fine_hz, "fine_codes": fine_codes}


def measure_vco(runner, header, netlist, vdd, corner_temp, vmid, log, temps_extra=TEMPS_EXTRA, fine_codes=FINE_CODES):
    """The vco section alone (the coarse pass, then every temperature's runs)."""
    plan = VcoPlan(runner, header, netlist, vdd, corner_temp, temps_extra, log, fine_codes)
    plan.start()
    guess, _ = plan.bands()
    plan.submit_temps(guess)
    return plan.finish(vmid)


# ------------------------------------------------------------------------------------------ pump

def cp_nets(cp_ports, icp, up_on, dn_on, out, vbn="vbn", vbp="vbp", vmid="vmid", preset="zero", suffix=""):
    width = bus_width(cp_ports, "icp")
    if not 0 <= icp < 2 ** width:
        raise BlockError(f"icp code {icp} does not fit {width} bits")
    nets = {"up": "one" if up_on else "zero", "upb": "zero" if up_on else "one",
            "dn": "one" if dn_on else "zero", "dnb": "zero" if dn_on else "one",
            "preset": preset, "vbn": vbn + suffix, "vbp": vbp + suffix, "vmid": vmid + suffix,
            "out": out, "vdd": "vdd", "vss": "0"}
    for k in range(width):
        nets[f"icp[{k}]"] = "one" if (icp >> k) & 1 else "zero"
    return nets


def bias_nets(suffix=""):
    return {"pd": "zero", "vbn": "vbn" + suffix, "vbp": "vbp" + suffix, "vbtail": "vbtail" + suffix,
            "vmid": "vmid" + suffix, "vthi": "vthi" + suffix, "vtlo": "vtlo" + suffix, "vdd": "vdd", "vss": "0"}


# The static codes of the operating-point decks (pump currents, bias cell): the logic's levels as
# sources. A kit tie cell holds a node of its own at a level set by leakage alone (its diode-connected
# device: 0.82 V in a start run at slow, -40 C against 1.17 V at DC), from which no Newton iteration
# converged; at DC its output is its rail.
STATIC_LEVELS = ("vone one 0 {vdd}", "vzero zero 0 0")
# The pump sweep: each output level held PUMP_WINDOW, read PUMP_READ before the next step of PUMP_EDGE
# (against the currents of the former DC sweep at slow, -40 C, up: within 3e-6 at 5 us, 7e-6 at 2 us;
# down: within 3e-6 but at 0.4 V, icp 1 to 3, 49e-6 to 9e-6 at either length).
PUMP_WINDOW, PUMP_READ, PUMP_EDGE = 5e-6, 1e-9, 1e-9


def pump_sweep():
    """(vout levels, the time each is read at, the deck's stop): the output held at each level of
    VOUT_START..VOUT_STOP for PUMP_WINDOW, the first from OP_SETTLE on; each read PUMP_READ before its
    window ends."""
    vout = np.arange(VOUT_START, VOUT_STOP + VOUT_STEP / 2, VOUT_STEP)
    ends = OP_SETTLE + PUMP_WINDOW * np.arange(1, vout.size + 1)
    return vout, ends - PUMP_READ, float(ends[-1])


def pump_current_deck(header, netlist, cells_text, codes, temp=None):
    cp_ports, bias_ports = subckt_ports(cells_text, "cp"), subckt_ports(cells_text, "bias")
    vout, reads, stop = pump_sweep()
    points = [(0.0, vout[0])]
    for k in range(1, vout.size):
        at = OP_SETTLE + k * PUMP_WINDOW
        points += [(at, vout[k - 1]), (at + PUMP_EDGE, vout[k])]
    lines = ["* block measurement: pump currents against the output voltage, one copy of bias + cp a setting;",
             "* powered up, then the output held at each level in turn (a sweep in steps: the deck's operating",
             "* point is its power-up, model/blocks.py power_up)",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             *STATIC_LEVELS,
             f"vo vo 0 {pwl(points)}"]
    names = []
    for code in codes:
        for mode in ("up", "dn"):
            s = f"_{mode}{code}"
            lines += [instance(f"xbias{s}", "bias", bias_ports, bias_nets(s)),
                      instance(f"xcp{s}", "cp", cp_ports, cp_nets(cp_ports, code, mode == "up", mode == "dn", f"out{s}", suffix=s)),
                      f"vs{s} out{s} vo 0",
                      "* the tail bias sees the VCO's tail mirror, as in the pump bench",
                      f"xtail{s} tailx{s} vbtail{s} 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8", f"rtail{s} vdd tailx{s} 1k"]
            names.append(s)
    meas = [f"meas tran i{s}_{k} find i(vs{s}) at={at:.9e}" for s in names for k, at in enumerate(reads)]
    lines += [".control", *control_head(temp), *power_up(), "save " + " ".join(f"i(vs{s})" for s in names),
              f"tran 1n {stop:.6e} 0 {PUMP_WINDOW / 4:.4g}", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_table(out, codes):
    """The pump sweep's table (vout, then i(vs) for (code, up), (code, dn) at each vout) from the
    deck's printed measures; a missing or doubled one raises."""
    vout, _, _ = pump_sweep()
    names = [f"i_{mode}{code}_{k}" for code in codes for mode in ("up", "dn") for k in range(vout.size)]
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", out)
        if len(found) != 1:
            raise BlockError(f"{len(found)} values printed for {name}, need exactly one")
        values[name] = float(found[0])
    columns = [[values[f"i_{mode}{code}_{k}"] for k in range(vout.size)] for code in codes for mode in ("up", "dn")]
    return np.column_stack([vout, *columns])


def pump_currents(table, codes):
    """(vout, i_up[code][vout], i_dn[code][vout]) from the DC sweep table: vout then i(vs) for (code, up), (code, dn).

    i(vs) is the current from the pump's output into the held node: positive when the pump sources (up),
    negative when it sinks (down). Both are returned positive; a current of the wrong sign raises."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 1 + 2 * len(codes):
        raise BlockError(f"pump table of shape {table.shape}, expected {1 + 2 * len(codes)} columns")
    vout = table[:, 0]
    if np.any(np.diff(vout) <= 0):
        raise BlockError("pump sweep voltages do not rise")
    up = table[:, 1::2].T
    dn = -table[:, 2::2].T
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BlockError("a pump current has the wrong sign (or is zero)")
    return vout, up, dn


def overlap_deck(header, netlist, cells_text, vdd, icp=3, temp=None, start=None):
    """The detector's overlap deck: ref and fb edges together through kit inverters, the pump at ICP on
    its bias cell, its output held at vdd/2 by a source (as the pump current deck holds it; the loop
    locks near there), the deck powering up (START: power_up's lines, by default its first steps).
    Its operating point is its own switch-on, as for the pump decks: from a start run's state, Newton's
    iterations failed at typical, 105 C (the filter then held by .ic at vdd/2 against the start state's
    0.15 V), and with the start run's output held at vdd/2 they failed at typical 27 C, slow -40 C and
    fast 27 and -40 C; ngspice fell back to gmin stepping in each."""
    cp_ports, bias_ports = subckt_ports(cells_text, "cp"), subckt_ports(cells_text, "bias")
    pfd_ports = subckt_ports(cells_text, "pfd")
    t2 = PFD_T0 + (OVERLAP_SETTLE + OVERLAP_CYCLES + 0.5) * PERIOD
    nets = cp_nets(cp_ports, icp, False, False, "cpout")
    nets.update({"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"})
    half = PERIOD / 2 - PFD_EDGE
    lines = ["* block measurement: detector up/dn overlap at zero offset, as the pump bench drives it",
             f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             "xtiehi one vdd 0 sg13g2_tiehi", "xtielo zero vdd 0 sg13g2_tielo",
             f"vref refs 0 pulse(0 {{vdd}} {PFD_T0:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {half:.6e} {PERIOD:.6e})",
             f"vfb fbs 0 pulse(0 {{vdd}} {PFD_T0:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} {half:.6e} {PERIOD:.6e})",
             f"rref refs ref0 {PFD_RSRC}", f"rfb fbs fb0 {PFD_RSRC}",
             "xir1 ref1 ref0 vdd 0 sg13g2_inv_1", "xir2 ref ref1 vdd 0 sg13g2_inv_2",
             "xif1 fb1 fb0 vdd 0 sg13g2_inv_1", "xif2 fb fb1 vdd 0 sg13g2_inv_2",
             instance("xbias", "bias", bias_ports, bias_nets()),
             instance("xpfd", "pfd", pfd_ports, {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                 "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
             instance("xcp", "cp", cp_ports, nets), f"vhold cpout 0 {vdd / 2:.4f}",
             "xtail tailx vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=8", "rtail vdd tailx 1k",
             ".options method=trap reltol=1e-3 chgtol=1e-16",
             ".control", *control_head(temp), *(power_up(SWITCH_ON_STEPS[0], SWITCH_ON_STOP) if start is None else start),
             "set wr_singlescale", "save up dn",
             f"tran 5p {t2:.6e} 0 10p", "wrdata overlap.txt v(up) v(dn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def high_intervals(t, v, level):
    """(start, end) of each interval in which v is above LEVEL, from interpolated crossings; an interval
    cut by the start or the end of the record is left out."""
    rises = edges.crossings(t, v, level, "rise")
    falls = edges.crossings(t, v, level, "fall")
    out = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            out.append((float(r), float(later[0])))
    return out


def overlap_per_cycle(t, up, dn, level, t_from, period, cycles):
    """Time both UP and DN are above LEVEL in each of CYCLES periods from T_FROM (a list, s)."""
    t = np.asarray(t, float)
    if t.size < 3 or t[0] > t_from or t[-1] < t_from + cycles * period:
        raise BlockError("the record does not hold the cycles to measure")
    iu, idn = high_intervals(t, up, level), high_intervals(t, dn, level)
    out = []
    for k in range(cycles):
        a, b = t_from + k * period, t_from + (k + 1) * period
        both = 0.0
        for u0, u1 in iu:
            for d0, d1 in idn:
                lo, hi = max(u0, d0, a), min(u1, d1, b)
                if hi > lo:
                    both += hi - lo
        if both <= 0:
            raise BlockError(f"up and dn are never on together in the cycle from {a:.4g} s")
        out.append(both)
    return out


def submit_pump(runner, header, netlist, cells_text, vdd, log, temp=None, tag=""):
    """Queue the pump's current sweep and the detector's overlap (at TEMP, default the header's);
    result() gives the pump section."""
    names = (f"pump_i{tag}", f"overlap{tag}")
    currents = runner.submit(names[0], pump_current_deck(header, netlist, cells_text, ICP_CODES, temp), start=False)
    def overlap_text(j):
        return overlap_deck(header, netlist, cells_text, vdd, temp=temp, start=power_up(SWITCH_ON_STEPS[j], SWITCH_ON_STOP))
    overlap = runner.submit(names[1], overlap_text(0), outputs=("overlap.txt",), start=False)

    def overlap_file():
        # the first switch-on that finishes: a "timestep too small" moves on to SWITCH_ON_STEPS' next steps
        def attempt(j):
            if j == 0:
                overlap.result()
                return names[1]
            runner.run(f"{names[1]}_s{j}", overlap_text(j), outputs=("overlap.txt",), start=False)
            return f"{names[1]}_s{j}"
        return runner.path(switched_on(attempt, "the overlap deck" + tag), "overlap.txt")

    def read(_):
        vout, up, dn = pump_currents(pump_table(currents.result(), ICP_CODES), ICP_CODES)
        data = read_table(overlap_file(), 3)
        t_from = PFD_T0 + (OVERLAP_SETTLE - 0.25) * PERIOD
        per = overlap_per_cycle(data[:, 0], data[:, 1], data[:, 2], vdd / 2, t_from, PERIOD, OVERLAP_CYCLES)
        if max(per) - min(per) > 0.05 * max(per):
            raise BlockError(f"the overlap varies from cycle to cycle{tag}: {per}")
        log[f"overlap_per_cycle_s{tag}"] = per
        return {"icp_codes": list(ICP_CODES), "vout_v": [round(float(v), 4) for v in vout],
                "i_up_a": up.tolist(), "i_dn_a": dn.tolist(), "overlap_s": float(np.mean(per))}
    return Pending(overlap, read)


# The detector-and-pump transfer (item 2b): the pump bench's offset decks (benches/pump.py) at the pin
# offsets CHARGE_OFFSETS_PS, 10 ps apart within +-30 ps of zero, where a later pulse that does not reach
# its rail, the reset gate's timing and the switches' charge injection would bend the charge against the
# offset (the model's jitter and spur runs fold the modulator's noise through whatever bend the table
# holds), out to +-1.2 ns, beyond the detector's range in lock (the MASH 1-1-1 moves fb by -3..+4 VCO
# periods of about 280 ps); beyond it the model goes on with its own pulses.
CHARGE_OFFSETS_PS = (-1200, -700, -400, -250, -150, -100, -50, -30, -20, -10, 0, 10, 20, 30, 50, 100, 150, 250, 400,
                     700, 1200)
# the decks' title line, which ngspice prints: the pump bench's ("static phase error") holds an error word
# of check_output, which failed every deck (notes/model-charge-table-title.md)
CHARGE_TITLE = "detector-and-pump transfer"


def _pump_bench():
    """benches/pump.py as a module: its decks and readers, which the charge table reuses."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pump as bench_pump
    return bench_pump


class ChargeTablePlan:
    """The detector-and-pump transfer at the loop's operating point (item 2b): net charge per reference
    cycle against the offset at the detector's pins, at each pump code of the logic's band-to-icp table
    (benches/pump.py table_codes: 3 and 4), the pump output held at mid-rail as the pump bench holds it
    (the lpf cell on the output, its nodes started at the bias cell's vmid of the bench's own circuit at
    the code), the bias cell, the detector driven through the pump bench's kit paths: the pump bench's
    own decks (benches/pump.py's bias start run, bias operating point, drive paths' delay and offset
    decks), its operating points as that bench's (each offset deck from the bias operating point's
    solution by Newton, which itself starts from the start run's last point; no fallback: the Runner's
    strict check and tools/pump_measure.py check_log on every log). start() queues each code's start
    run and operating point; offsets_submit() queues the delay run (at the first code) and the offset decks,
    each aimed at its pin offset by that delay, the fb source's first edge late enough that the ref
    source's comes after the bench's T0; result(c_in) reads each deck (benches/pump.py read_offset),
    adds to the charge through the ammeter the charge on the pump's own output node, c_in(v) (v_end -
    v_start) / MEASURE a cycle (c_in the idle pump's output and its wire, params["loads"]["c_in_f"],
    which the model adds to C1; the ammeter between the pump and the filter does not see it), keeps
    each point's output level (the mean of the filter's input at the window's ends) and checks each
    code's points (tools/pump_measure.py transfer_table). The decks are queued as callables (Runner.submit)
    that wait for the runs they start from."""

    def __init__(self, runner, header, netlist, vdd, log, codes=None, offsets_ps=CHARGE_OFFSETS_PS):
        self.pb = _pump_bench()
        self.runner, self.header, self.netlist, self.vdd, self.log = runner, header, netlist, float(vdd), log
        self.codes = list(self.pb.table_codes() if codes is None else codes)
        self.offsets = [float(x) * 1e-12 for x in offsets_ps]
        self._bias_locks = {code: threading.Lock() for code in self.codes}
        self._delay_lock = threading.Lock()
        self._bias = {}
        self._delay = None
        self.ops, self.runs = {}, {}

    def _checked(self, name):
        try:
            self.pb.pm.check_log(self.runner.path(name, f"{name}.log"), name)
        except self.pb.pm.MeasureError as err:
            raise BlockError(str(err)) from None

    def _read_raw(self, name, raw):
        try:
            return self.pb.read_raw(self.runner.path(name, raw))
        except self.pb.pm.MeasureError as err:
            raise BlockError(f"{name}: {err}") from None

    def start(self):
        for code in self.codes:
            name = f"qtable_start_icp{code}"
            text, raw = self.pb.bias_start_text(self.header, self.netlist, code)
            first = self.runner.submit(name, text, outputs=(raw,), start=False)

            def op_text(code=code, name=name, raw=raw, first=first):
                first.result()
                self._checked(name)
                nodes = self.pb.circuit_nodes(self._read_raw(name, raw), leave=("cpout",))
                return self.pb.bias_op_text(self.header, self.netlist, code, nodes)[0]
            op = f"qtable_op_icp{code}"
            self.ops[code] = (op, self.runner.submit(op, op_text, outputs=(f"pump_bias_icp{code}.raw",), start=False))
        return self

    def bias(self, code):
        """(vmid, .nodeset) at CODE from its operating point (waits for it)."""
        with self._bias_locks[code]:
            if code not in self._bias:
                name, future = self.ops[code]
                out = future.result()
                self._checked(name)
                try:
                    levels, start = self.pb.bias_result(out, self._read_raw(name, f"pump_bias_icp{code}.raw"),
                                                        self.vdd, name)
                except self.pb.pm.MeasureError as err:
                    raise BlockError(str(err)) from None
                self._bias[code] = (levels["vmid"], start)
            return self._bias[code]

    def delay(self):
        with self._delay_lock:
            if self._delay is None:
                out = self._delay_run.result()
                self._checked("qtable_delay")
                try:
                    self._delay = self.pb.read_delay(out)
                except self.pb.pm.MeasureError as err:
                    raise BlockError(f"qtable_delay: {err}") from None
            return self._delay

    def deck(self, code, target):
        """The offset deck at CODE aimed at pin offset TARGET (s)."""
        vmid, start = self.bias(code)
        src = target - self.delay()
        t0 = self.pb.T0 + max(0.0, -src)
        t1, t2, tstop = self.pb.offset_window(t0)
        return self.pb.offset_text(src, self.header, self.netlist, self.vdd, code, vmid, start, tstop, t1, t2, t0,
                                   title=CHARGE_TITLE)

    def offsets_submit(self):
        code0 = self.codes[0]

        def delay_text():
            vmid, start = self.bias(code0)
            return self.pb.delay_text(self.header, self.netlist, self.vdd, code0, vmid, start, title=CHARGE_TITLE)
        self._delay_run = self.runner.submit("qtable_delay", delay_text, start=False)
        for code in self.codes:
            for k, target in enumerate(self.offsets):
                name = f"qtable_icp{code}_{k:02d}"
                self.runs[(code, k)] = (name, self.runner.submit(name, lambda c=code, x=target: self.deck(c, x), start=False))
        return self

    def result(self, c_in):
        """The table; C_IN(v): the capacitance (F) on the pump's output node besides the filter at v."""
        table = {"icp_codes": [], "vout_v": [], "offset_s": [], "charge_c": []}
        seen = {}
        for code in self.codes:
            points, volts = [], []
            for k, target in enumerate(self.offsets):
                name, future = self.runs[(code, k)]
                out = future.result()
                self._checked(name)
                try:
                    q, side = self.pb.read_offset(out, f" in {name}")
                except self.pb.pm.MeasureError as err:
                    raise BlockError(f"{name}: {err}") from None
                # the pump output's level over the measured cycles: the filter's input, started at vmid,
                # moves with the point's own charge (0.71 to 0.75 V at -1.2 ns, typical), and the charge
                # that this puts on the pump's own output node (2.5 fC of 117 a cycle there) does not go
                # through the ammeter (notes/model-charge-table-hold.md)
                v = 0.5 * (side["vhold_start"] + side["vhold_end"])
                dq = float(c_in(v)) * (side["vhold_end"] - side["vhold_start"]) / self.pb.MEASURE
                points.append((side["pin"], q + dq))
                volts.append(round(v, 6))
                seen[name] = {"target_s": target, "pin_s": side["pin"], "charge_c": q + dq, "ammeter_c": q,
                              "output_node_c": dq, "up_width_s": side["upw"],
                              "dn_width_s": side["dnw"], "reset_s": side["rst_width"],
                              "hold_start_v": side["vhold_start"], "hold_end_v": side["vhold_end"]}
            try:
                dt, qs = self.pb.pm.transfer_table(points)
            except self.pb.pm.MeasureError as err:
                raise BlockError(f"the charge table at icp {code}: {err}") from None
            table["icp_codes"].append(int(code))
            table["vout_v"].append(volts)
            table["offset_s"].append(dt)
            table["charge_c"].append(qs)
        self.log["charge_table_points"] = seen
        self.log["charge_table_delay_s"] = self.delay()
        self.log["charge_table_vmid_v"] = {str(code): self.bias(code)[0] for code in self.codes}
        return table


# ------------------------------------------------------------------------------------------ filter

RBIAS = 1e12


def filter_response(f, r1, c1, c2, r3, c3, rbias=RBIAS):
    """(Zin, H) of the lpf topology at frequencies F (Hz): Zin = v(in)/i(in), H = v(vtune)/v(in)."""
    s = 2j * np.pi * np.asarray(f, float)
    y = s * c1 + 1 / (r1 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3)) + 1 / rbias
    return 1 / y, 1 / (1 + s * r3 * c3)


def _residual(x, f, zin, h):
    zm, hm = filter_response(f, *np.exp(x))
    rz, rh = np.log(zin / zm), np.log(h / hm)
    return np.concatenate([rz.real, rz.imag, rh.real, rh.imag])


def fit_filter(f, zin, h):
    """R1, C1, C2, R3, C3 (and the rms residual) fitted to Zin and H of the lpf topology.

    Starts from values read off the responses themselves: R3 C3 from H, the total capacitance from Zin
    at the lowest frequency, C1 and 1/R1 + 1/R3 from Zin at the highest; a few splits of R1 and R3."""
    from scipy.optimize import least_squares
    f, zin, h = (np.asarray(x) for x in (f, zin, h))
    if f.ndim != 1 or f.size < 10 or zin.shape != f.shape or h.shape != f.shape:
        raise BlockError("filter fit needs at least 10 frequencies with Zin and H at each")
    if not (np.all(np.isfinite(zin)) and np.all(np.isfinite(h)) and np.all(f > 0)):
        raise BlockError("filter response holds non-finite values")
    w = 2 * np.pi * f
    band = (np.abs(h) > 0.05) & (np.abs(h) < 0.98)
    if np.count_nonzero(band) < 2:
        raise BlockError("vtune/in does not roll off within the frequencies run")
    tau3 = float(np.median((1 / h[band] - 1).imag / w[band]))
    y = 1 / zin - 1 / RBIAS
    ctot = float(y[0].imag / w[0])
    c1 = float(y[-1].imag / w[-1])
    ginf = float(y[-1].real)
    if not (tau3 > 0 and ctot > 0 and c1 > 0 and ginf > 0 and ctot > c1):
        raise BlockError(f"filter response has no sensible start: tau3 {tau3}, Ctot {ctot}, C1 {c1}, G {ginf}")
    best = None
    for share in (0.25, 0.5, 0.75):
        r1, r3 = 1 / (share * ginf), 1 / ((1 - share) * ginf)
        c3 = tau3 / r3
        c2 = max(ctot - c1 - c3, 0.01 * ctot)
        x0 = np.log([r1, c1, c2, r3, c3])
        sol = least_squares(_residual, x0, args=(f, zin, h), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if best is None or sol.cost < best.cost:
            best = sol
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    values = dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), (float(v) for v in np.exp(best.x))))
    return values, rms


def filter_deck(header, netlist, cells_text, vdd, temp=None):
    lpf_ports = subckt_ports(cells_text, "lpf")
    return "\n".join([
        "* block measurement: the lpf cell's transimpedance and vtune/in, AC current into in",
        f'.include "{header}"', f'.include "{netlist}"',
        instance("xlpf", "lpf", lpf_ports, {"in": "in", "vtune": "vtune", "vss": "0"}),
        f"vb vb 0 {vdd / 2:.4f}", f"rb vb in {RBIAS:g}", "iin 0 in dc 0 ac 1",
        ".control", *control_head(temp), "set wr_singlescale",
        "ac dec 20 1k 300meg",
        "let zr = real(v(in))", "let zi = imag(v(in))",
        "let hr = real(v(vtune)/v(in))", "let hi = imag(v(vtune)/v(in))",
        "wrdata lpf_ac.txt zr zi hr hi", "quit", ".endc", ".end"]) + "\n"


def submit_filter(runner, header, netlist, cells_text, vdd, log, temp=None, tag=""):
    """Queue the lpf's .ac run (at TEMP); result() gives the filter section from the fit."""
    name = f"lpf_ac{tag}"
    future = runner.submit(name, filter_deck(header, netlist, cells_text, vdd, temp), outputs=("lpf_ac.txt",))

    def read(_):
        data = read_table(runner.path(name, "lpf_ac.txt"), 5)
        f = data[:, 0]
        values, rms = fit_filter(f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
        log[f"filter_fit_rms{tag}"] = rms
        if not rms < FIT_RMS_MAX:
            raise BlockError(f"the lpf fit is poor{tag}: rms residual {rms:.3g} (at most {FIT_RMS_MAX})")
        return values
    return Pending(future, read)


# ------------------------------------------------------------------------------------------ bias

BIAS_SETTLED = 10e-6     # vmid at half the settle and at its end agree within this (V)


def bias_loaded(cells_text, hold, preset="zero"):
    """The bias cell with its loop loads (the pump, its output cpout held by the source line HOLD; the
    VCO core and coil on vbtail; the window monitor on vthi and vtlo): the instance lines that the bias
    deck and the preset deck share. PRESET: the pump's preset input's net (cp_nets; "zero": preset low)."""
    ports = {c: subckt_ports(cells_text, c) for c in ("bias", "cp", "vtmon", "coil", "vco_core")}
    return [
        instance("xbias", "bias", ports["bias"], bias_nets()),
        instance("xcp", "cp", ports["cp"], cp_nets(ports["cp"], 3, False, False, "cpout", preset=preset)),
        hold,
        instance("xcoil", "coil", ports["coil"], {"a": "outp", "b": "outn", "ct": "vdd", "sub": "0"}),
        instance("xcore", "vco_core", ports["vco_core"], {"outp": "outp", "outn": "outn", "vbtail": "vbtail",
                                                           "vdd": "vdd", "vss": "0"}),
        instance("xvtmon", "vtmon", ports["vtmon"], {"vtune": "cpout", "vthi": "vthi", "vtlo": "vtlo", "clk": "zero",
                                                     "hi": "hi", "lo": "lo", "vdd": "vdd", "vss": "0"})]


def bias_deck(header, netlist, cells_text, vdd, temp=None):
    return "\n".join([
        "* block measurement: the bias cell's outputs at its operating point, loaded as in the loop",
        f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
        *STATIC_LEVELS,
        *bias_loaded(cells_text, f"vhold cpout 0 {vdd / 2:.4f}"),
        "* powered up (model/blocks.py power_up) and read after OP_SETTLE, and at half of it for the check",
        ".control", *control_head(temp), *power_up(), "save v(vmid) v(vthi) v(vtlo)",
        f"tran 1n {OP_SETTLE:.4g} 0 {OP_SETTLE / 10:.4g}", "let last = length(time) - 1",
        f"meas tran vmid_half find v(vmid) at={OP_SETTLE / 2:.4g}",
        "print v(vmid)[last] v(vthi)[last] v(vtlo)[last]", "quit", ".endc", ".end"]) + "\n"


def submit_bias(runner, header, netlist, cells_text, vdd, temp=None, tag=""):
    """Queue the bias cell's operating point (at TEMP); result() gives the bias section."""
    future = runner.submit(f"bias_op{tag}", bias_deck(header, netlist, cells_text, vdd, temp), start=False)

    def read(out):
        v = print_values(out, ("v(vmid)[last]", "v(vthi)[last]", "v(vtlo)[last]"))
        vmid, vthi, vtlo = v["v(vmid)[last]"], v["v(vthi)[last]"], v["v(vtlo)[last]"]
        half = re.findall(r"(?m)^\s*vmid_half\s*=\s*([-+0-9.eE]+)", out)
        if len(half) != 1 or abs(float(half[0]) - vmid) > BIAS_SETTLED:
            raise BlockError(f"the bias cell's vmid is not settled{tag}: {half} at {OP_SETTLE / 2:g} s, {vmid} at {OP_SETTLE:g} s")
        if not 0 < vtlo < vmid < vthi < vdd:
            raise BlockError(f"bias outputs out of order{tag}: vtlo {vtlo}, vmid {vmid}, vthi {vthi}")
        return {"vmid_v": vmid, "vthi_v": vthi, "vtlo_v": vtlo}
    return Pending(future, read)


# ------------------------------------------------------------------------------------ preset path

# The preset's path (item 4b): the bias cell and the pump loaded as in the bias deck, the pump's preset
# high (its transmission gate MTN/MTP from out to vmid on, its currents off), out held by a source at
# PRESET_LEVELS[0] (vdd/2 - 50 mV) from power-up to OP_SETTLE, then stepped to PRESET_LEVELS[1]
# (vdd/2 + 50 mV) and held PRESET_WINDOW; the source's current and vmid are read just before the step
# and at the end (and at the window's middle, to check that they settled within PRESET_SETTLED).
PRESET_LEVELS = (-0.05, 0.05)            # V from vdd/2
PRESET_WINDOW = 1e-6
PRESET_SETTLED = 1e-3                    # relative change of the current over the window's second half


def preset_deck(header, netlist, cells_text, vdd, temp=None):
    va, vb = (vdd / 2 + d for d in PRESET_LEVELS)
    stop = OP_SETTLE + PRESET_WINDOW
    points = [(0.0, va), (OP_SETTLE, va), (OP_SETTLE + 1e-9, vb)]
    reads = {"a": OP_SETTLE - 1e-9, "m": OP_SETTLE + PRESET_WINDOW / 2, "b": stop - 1e-9}
    meas = [f"meas tran {q}_{k} find {w} at={at:.9e}" for k, at in reads.items()
            for q, w in (("i", "i(vhold)"), ("vm", "v(vmid)"))]
    return "\n".join([
        "* block measurement: the preset path's resistance (vmid's source and the pump's preset switch),",
        "* the pump in preset, its output held by a source stepped across vdd/2",
        f'.include "{header}"', f'.include "{netlist}"', "vdd vdd 0 {vdd}",
        *STATIC_LEVELS,
        *bias_loaded(cells_text, f"vhold cpout 0 {pwl(points)}", preset="one"),
        ".control", *control_head(temp), *power_up(), "save i(vhold) v(vmid)",
        f"tran 1n {stop:.6e} 0 {PRESET_WINDOW / 20:.4g}", *meas, "quit", ".endc", ".end"]) + "\n"


def preset_path(out, vdd):
    """{"r_vmid_ohm", "r_switch_ohm"} from the preset deck's printed measures: with the source's current
    I (out of the circuit into the source: positive when out is held below vmid) and vmid at the two
    levels a and b, vmid's source resistance (vmid_b - vmid_a) / (I_a - I_b) and the switch's
    (V_b - V_a) / (I_a - I_b) less it. A missing value, a current that does not fall with the level,
    an unsettled one or a resistance that is not positive raises."""
    names = [f"{q}_{k}" for k in ("a", "m", "b") for q in ("i", "vm")]
    v = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", out)
        if len(found) != 1:
            raise BlockError(f"preset path: {len(found)} values printed for {name}, need exactly one")
        v[name] = float(found[0])
        if not math.isfinite(v[name]):
            raise BlockError(f"preset path: {name} is not finite")
    di = v["i_a"] - v["i_b"]
    if not (di > 0 and v["i_a"] > 0 > v["i_b"]):
        raise BlockError(f"preset path: the held output's current does not change sign across vmid: "
                         f"{v['i_a']:.4g} A at -50 mV, {v['i_b']:.4g} A at +50 mV")
    if abs(v["i_b"] - v["i_m"]) > PRESET_SETTLED * abs(v["i_b"]):
        raise BlockError(f"preset path: not settled ({v['i_m']:.6g} A at the window's middle, {v['i_b']:.6g} A at its end)")
    dv = PRESET_LEVELS[1] - PRESET_LEVELS[0]
    r_vmid = (v["vm_b"] - v["vm_a"]) / di
    r_total = dv / di
    if not (r_vmid > 0 and r_total > r_vmid):
        raise BlockError(f"preset path: resistances not positive (vmid {r_vmid:.4g}, path {r_total:.4g} ohm)")
    return {"r_vmid_ohm": r_vmid, "r_switch_ohm": r_total - r_vmid}


def submit_preset(runner, header, netlist, cells_text, vdd, temp=None, tag=""):
    """Queue the preset path's deck (at TEMP); result() gives the preset section."""
    future = runner.submit(f"preset_path{tag}", preset_deck(header, netlist, cells_text, vdd, temp), start=False)
    return Pending(future, lambda out: preset_path(out, vdd))


# ------------------------------------------------------------------------------------------ divider

def div_deck(header, netlist, fin, vdd, tstop, name, power_down=False):
    """The divider's deck at FIN; with POWER_DOWN, the same circuit with buf's and the divider's pd
    high (the state the run starts from: its start run, run_started)."""
    tmax = 1.0 / (fin * 50)
    ports = subckt_ports((ROOT / "spice/div.spice").read_text(), "div")
    if bus_width(ports, "ratio") != 4:
        raise BlockError("the divider's ratio bus is not 4 bits")
    div = instance("xdiv", "div", ports, {"clk": "clk", "ratio[3]": "r3", "ratio[2]": "r2", "ratio[1]": "r1",
                                          "ratio[0]": "r0", "pd": "pd", "fb": "fb", "vdd": "vddd", "vss": "vss"})
    buf = instance("Xbuf", "buf", subckt_ports(read_text(netlist), "buf"),
                   {"inp": "inp", "inn": "inn", "pd": "pd", "clk": "clk", "clkb": "clkb", "vdd": "vddb", "vss": "vss"})
    return f"""* block measurement: divider at {fin / 1e9:.4f} GHz, every ratio 20..29, as the div bench drives it
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/div.spice'}"
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vss vss 0 0
Vrst rstb 0 PWL(0 0 1n 0 1.05n {{vdd}})
* VCO stand-in: a differential sine through a source impedance
Vsp sp 0 SIN(1.2 {DIV_AMP} {fin} 0 0 0)
Vsn sn 0 SIN(1.2 {DIV_AMP} {fin} 0 0 180)
Rsp sp inp {DIV_RSRC}
Rsn sn inn {DIV_RSRC}
* pd (buf's and the divider's) low: the logic's level; high only in the start run's deck
Vpd pd 0 {"{vdd}" if power_down else 0}
{buf}
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
{div}
* fb loads: phase-detector flops (toggling) and the logic's clock buffer
Xpfu qu qun fb qun rstb vddl vss sg13g2_dfrbp_1
Xpfd qd qdn fb qdn rstb vddl vss sg13g2_dfrbp_1
Xlck lclk fb vddl vss sg13g2_buf_1
* ratio: a 4-bit ripple up-counter (XSPICE, 150 ps a stage, a stand-in for the logic) clocked by the
* logic clock from code 3, its bits through kit buffers
Aclk [lclk] [dclk] adcb
A0 dq0n dclk NULL NULL dq0 dq0n tff1
A1 dq1n dq0n NULL NULL dq1 dq1n tff1
A2 dq2n dq1n NULL NULL dq2 dq2n tff
A3 dq3n dq2n NULL NULL dq3 dq3n tff
Adac [dq0 dq1 dq2 dq3] [q0 q1 q2 q3] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model tff d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0)
.model tff1 d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=1)
.model dacb dac_bridge(out_low=0 out_high={vdd:g} out_undef=0.6 input_load=1e-15 t_rise=40p t_fall=40p)
Xb0 r0 q0 vddl vss sg13g2_buf_1
Xb1 r1 q1 vddl vss sg13g2_buf_1
Xb2 r2 q2 vddl vss sg13g2_buf_1
Xb3 r3 q3 vddl vss sg13g2_buf_1
* the divider's clock starts low (clkb high), as the loop's reset state; the divider's nodes start from
* its power-down state (its start run, held through the operating point: submit_div)
.ic v(clk)=0 v(clkb)={{vdd}}
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
option method=trap
save fb r0 r1 r2 r3 qu
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
wrdata {name}.txt v(fb) v(r0) v(r1) v(r2) v(r3) v(qu)
quit
.endc
.end
"""


def div_judge(data, fin, vdd):
    """(passed, why) of a divider record: columns time, fb, r0..r3, qu. Every period of codes 4..13
    (N = 20..29) must last 16 + code input periods (one period of pipeline), each code must be seen, and
    the detector's flops must toggle on every fb pulse."""
    t, fb, r0, r1, r2, r3, qu = (data[:, k] for k in range(7))
    rises = edges.crossings(t, fb, vdd / 2, "rise")
    rises = rises[rises > 1.5e-9]
    if rises.size < DIV_PERIODS:
        return False, f"only {rises.size} fb rising edges"
    at = rises[1:] - 0.3e-9
    try:
        bits = [edges.logic_at(t, r, at, vdd) for r in (r0, r1, r2, r3)]
        codes = [int(b0 + 2 * b1 + 4 * b2 + 8 * b3) for b0, b1, b2, b3 in zip(*bits)]
        rows = edges.ratio_check(rises, fin, codes, base=16, lag=1)
    except edges.MeasureError as err:
        return False, str(err)
    judged = [r for r in rows if 4 <= r[1] <= 13]
    wrong = [r for r in judged if r[2] != r[3]]
    seen = sorted({r[1] for r in judged})
    qt = edges.crossings(t, qu, vdd / 2, "rise")
    qt = qt[(qt > rises[1]) & (qt < rises[-1])]
    toggles = abs(qt.size - (rises.size - 2) / 2) <= 1
    ok = not wrong and seen == list(range(4, 14)) and toggles
    return ok, "" if ok else f"wrong {wrong[:3]} seen {seen} detector toggles {toggles}"


def div_stop(fin):
    """Length of a divider run: the start (reset, then the first divide cycle at the ratio register's
    power-up state, up to DIV_FIRST_MAX input periods), the first counted period (code 3, N = 19) and the
    judged ones (N = 20..29), and a margin of DIV_SLACK input periods after the last judged edge."""
    return 2.5e-9 + (DIV_FIRST_MAX + DIV_SLACK + sum(16 + c for c in range(3, 14))) / fin


def submit_div(runner, header, netlist, vdd, fin, name):
    """Queue one divider run at FIN; result() gives (passed, why) from div_judge."""
    tstop = div_stop(fin)
    future = runner.submit(name, div_deck(header, netlist, fin, vdd, tstop, name), outputs=(f"{name}.txt",),
                           held=("xdiv.",), start_text=div_deck(header, netlist, fin, vdd, tstop, name, power_down=True))
    return Pending(future, lambda _: div_judge(read_table(runner.path(name, f"{name}.txt"), 7), fin, vdd))


def f_top(vco):
    """The highest output frequency of a vco section: its highest measured frequency (every band,
    temperature and vtune, fine at mid) plus the fine table's largest offset, as the model bench's
    div_headroom_pct takes it."""
    return float(np.max(vco["f_hz"])) + float(np.max(vco["fine_hz"]))


def div_result(first, fin_first, top, rerun, log):
    """fmax_hz of the divider from the first run (at FIN_FIRST, chosen before the VCO was measured) and,
    where needed, one more run at DIV_ABOVE x TOP (rerun(fin) queues it and returns its (passed, why)).

    The first run passed at or above TOP: fmax_hz = FIN_FIRST. It passed below TOP: the run above TOP
    decides (passed: that frequency; failed: FIN_FIRST, under TOP, so div_headroom_pct comes out
    negative). It failed: the run above TOP must pass, else BlockError. fmax_hz is a frequency at which
    the divider divides right at every ratio: a lower bound of its limit, never more."""
    tried = {f"{fin_first:.6e}": "pass" if first[0] else first[1]}
    log["div_runs"] = tried
    if first[0] and fin_first >= top:
        return {"fmax_hz": float(fin_first)}
    fin = DIV_ABOVE * top
    ok, why = rerun(fin)
    tried[f"{fin:.6e}"] = "pass" if ok else why
    if ok:
        return {"fmax_hz": float(fin)}
    if first[0]:
        return {"fmax_hz": float(fin_first)}
    raise BlockError(f"the divider fails at {fin_first / 1e9:.4f} GHz and at {fin / 1e9:.4f} GHz, "
                     f"{DIV_ABOVE:g}x the VCO's highest frequency ({top / 1e9:.4f} GHz): {tried}")


# ------------------------------------------------------------------------------------------ node loads

# The filter's two nodes in the loop carry more than the lpf cell (docstring, item 6). The VCO's part is
# read in one transient a temperature with vtune stepping through LOAD_VTUNES, a sine of the vtune
# load run's amplitude and frequency (tools/vco_noise.py) on top, against the same transient without
# the sine; each step's window settles, then one whole period of the sine is locked in with a Hann
# weight (windowed_load). The weight takes out what the run without the sine leaves of the tank's
# current at its harmonics (the two runs' time steps differ, so their oscillations drift apart in
# phase): with a flat weight, windows of one period scattered by up to 5% (16% at 5 ps a step), with
# the Hann weight they gave the load within 0.3% of windows of 2 ns settling and 4 ns measured at
# 1.39 ps a step (the note "Model: the bandwidth and margin rows and the edge-by-edge loop had the
# filter cell alone").
LOAD_VTUNES = (0.3, 0.45, 0.6, 0.75, 0.9)   # V, the load's points (the VCO table's vtunes)
LOAD_START = 5.0e-9        # s before the first window: start-up kick, amplitude and bank plates settled
LOAD_SETTLE = 0.5e-9       # s after each vtune step before its window
LOAD_PERIODS = 1           # periods of the vtune sine locked in a window
LOAD_STEP = 5e-12          # s, the largest time step (as the VCO's frequency runs: 50 a cycle or more)
LOAD_EDGE = 50e-12         # s, vtune's step between points
LOAD_ICP = 3               # the pump's code in the .ac of the monitor, wire and pump part
LOAD_MIN_CYCLES = 4        # rising crossings less one in each window: the VCO oscillates there
C_LOAD_MAX = 100e-12       # F: a node load at or beyond this is not a capacitance in farads
LOAD_KEYS = ("vtune_v", "band", "c_vco_f", "c_vtune_f", "c_in_f")


def load_windows(vtunes=LOAD_VTUNES, f_sine=None):
    """(starts, windows, stop) of the VCO load transient: vtune steps to vtunes[k] at starts[k]
    (starts[0] = 0), its window windows[k] = (t0, t1) begins LOAD_START (k = 0) or LOAD_SETTLE after
    that and holds LOAD_PERIODS whole periods of F_SINE; the next step comes at t1."""
    if f_sine is None:
        import vco_noise
        f_sine = vco_noise.VT_SINE_HZ
    starts, windows, t = [], [], 0.0
    for k, _ in enumerate(vtunes):
        starts.append(t)
        t0 = t + (LOAD_START if k == 0 else LOAD_SETTLE)
        t = t0 + LOAD_PERIODS / f_sine
        windows.append((t0, t))
    return starts, windows, t


def vco_load_deck(header, netlist, vdd, temp, band, widths, sine, vtunes=LOAD_VTUNES):
    """The oscillating VCO as tools/vco_noise.py's Plan holds it (its tran_deck, band BAND at fine mid)
    with vtune stepping through VTUNES (load_windows) and, where SINE, its vtune sine on top: the
    Plan's one vtune source is replaced by the sine source (i(vt) read as v(ivt)) in series with a
    PWL of the steps. Saves outp, outn, ivt to wave.txt."""
    import vco_noise
    starts, _, stop = load_windows(vtunes)
    plan = vco_noise.Plan(header, netlist, vdd, temp, band, FINE_MID, vtunes[0], *widths)
    deck = plan.tran_deck(f"block measurement: the oscillating VCO's load on vtune, band {band}, "
                          f"{'with' if sine else 'without'} the vtune sine", stop + 20e-12, LOAD_STEP,
                          save=("outp", "outn", "ivt"), vtune_sine=vco_noise.VT_SINE_AMP if sine else 0.0)
    lines = deck.splitlines()
    at = [k for k, line in enumerate(lines) if line.split()[:3] == ["vt", "vtune", "0"]]
    if len(at) != 1:
        raise BlockError(f"{len(at)} vtune sources 'vt vtune 0' in the VCO deck of tools/vco_noise.py, need one")
    sin = f" sin(0 {vco_noise.VT_SINE_AMP:.6g} {vco_noise.VT_SINE_HZ:.6e} 0 0 0)" if sine else ""
    lines[at[0]:at[0] + 1] = [f"vt vtune vtdc dc 0{sin}",
                              f"vtdc vtdc 0 {pwl(steps(list(vtunes), starts, LOAD_EDGE))}"]
    return "\n".join(lines) + "\n"


def windowed_load(t, i_sine, t_base, i_base, amp, f_sine, t0, t1):
    """The mean capacitance (F) on vtune over [T0, T1] (whole periods of F_SINE): the part in phase with
    cos(w t) of the load's current (-i(vt); I_SINE from the run with the sine AMP sin(w t) on vtune, less
    I_BASE from the run without it), each weighted by the Hann window h over [T0, T1], over omega AMP
    times the integral of h cos^2(w t), which is (T1 - T0) / 4 for whole periods. A capacitor C draws
    C AMP w cos(w t), so the reading is C; what both runs share (DC, the steps' settling) goes with the
    difference, and the weight takes out what is left at the tank's harmonics."""
    periods = (t1 - t0) * f_sine
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BlockError(f"the load window {t0:.4g}..{t1:.4g} s holds {periods:.4g} periods of {f_sine:.4g} Hz, not whole ones")
    if not (amp > 0 and f_sine > 0):
        raise BlockError("the vtune sine needs a positive amplitude and frequency")
    w = 2 * math.pi * f_sine

    def lock(t, i):
        t, i = np.asarray(t, float), np.asarray(i, float)
        m = (t >= t0) & (t <= t1)
        if np.count_nonzero(m) < 20 or t[m][0] > t0 + 0.01 / f_sine or t[m][-1] < t1 - 0.01 / f_sine:
            raise BlockError(f"the load run's record does not cover its window {t0:.4g}..{t1:.4g} s")
        h = 0.5 - 0.5 * np.cos(2 * math.pi * (t[m] - t0) / (t1 - t0))
        return np.trapezoid(-i[m] * h * np.cos(w * t[m]), t[m])
    return (lock(t, i_sine) - lock(t_base, i_base)) * 4 / ((t1 - t0) * amp * w)


def vco_loads(t, waves, t_base, waves_base, vtunes=LOAD_VTUNES):
    """The oscillating VCO's mean load on vtune at each of VTUNES (F), from the load transient with the
    sine (T, WAVES: outp, outn, ivt) and without it (T_BASE, WAVES_BASE): windowed_load over each window
    of load_windows. Also the frequency and amplitude in each window of the run without the sine; a
    window where the VCO does not oscillate raises."""
    import vco_noise
    _, windows, _ = load_windows(vtunes)
    out, seen = [], []
    vd = waves_base["outp"] - waves_base["outn"]
    for v, (t0, t1) in zip(vtunes, windows):
        f = vco_noise.frequency(t_base, vd, t0, t1, min_cycles=LOAD_MIN_CYCLES)
        amp = vco_noise.amplitude(t_base, vd, t0, t1)
        c = windowed_load(t, waves["ivt"], t_base, waves_base["ivt"], vco_noise.VT_SINE_AMP,
                          vco_noise.VT_SINE_HZ, t0, t1)
        if not (math.isfinite(c) and 0 < c < C_LOAD_MAX):
            raise BlockError(f"the VCO's load on vtune at {v:g} V is {c!r} F, not a capacitance")
        out.append(float(c))
        seen.append({"vtune_v": v, "f_hz": float(f), "amp_v": float(amp)})
    return out, seen


def node_loads(printed):
    """(c on vtune, c on the pump's output) (F) that tools/loop_noise.py's load deck printed: the
    window monitor's input and vtune's wire, the idle pump's output and its wire."""
    v = print_values(printed, ("c_vtune", "g_vtune", "c_cpout", "g_cpout"))
    for name in ("c_vtune", "c_cpout"):
        if not 0 < v[name] < C_LOAD_MAX:
            raise BlockError(f"{name} = {v[name]!r} F is not a node load")
    return v["c_vtune"], v["c_cpout"]


def load_band(predicted):
    """The band the VCO's load is measured on: the coarse pass's band nearest F_CENTRE at VT_COARSE."""
    return int(np.argmin(np.abs(np.asarray(predicted, float) - F_CENTRE)))


def vco_widths():
    """(band bits, fine bits) of spice/vco.spice's vco."""
    ports = subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    return bus_width(ports, "band"), bus_width(ports, "fine")


def check_loads(loads, vdd, where=""):
    """Raise BlockError unless LOADS is a loads section: exactly LOAD_KEYS, vtune_v ascending inside
    0..vdd (two points at least), band a whole code, and c_vco_f, c_vtune_f, c_in_f one capacitance a
    point, each finite, positive and under C_LOAD_MAX (farads)."""
    if not isinstance(loads, dict) or sorted(loads) != sorted(LOAD_KEYS):
        got = sorted(loads) if isinstance(loads, dict) else type(loads).__name__
        raise BlockError(f"loads{where}: keys {got}, need {sorted(LOAD_KEYS)}")
    vt = loads["vtune_v"]
    if not (isinstance(vt, list) and len(vt) >= 2 and all(isinstance(v, (int, float)) for v in vt)):
        raise BlockError(f"loads{where}: vtune_v must be a list of at least two voltages")
    n = _ascending(vt, f"loads{where}.vtune_v")
    if not (0 < vt[0] and vt[-1] < vdd):
        raise BlockError(f"loads{where}: vtune_v {vt} does not lie inside 0..{vdd:g} V")
    if not (isinstance(loads["band"], int) and not isinstance(loads["band"], bool) and loads["band"] >= 0):
        raise BlockError(f"loads{where}: band {loads['band']!r} is not a code")
    for key in ("c_vco_f", "c_vtune_f", "c_in_f"):
        c = loads[key]
        if not (isinstance(c, list) and len(c) == n and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                            and math.isfinite(x) and 0 < x < C_LOAD_MAX for x in c)):
            raise BlockError(f"loads{where}.{key}: need {n} capacitances (F), each positive and under {C_LOAD_MAX:g}")


def switched_on(attempt, what, steps=SWITCH_ON_STEPS):
    """The output of ATTEMPT(j), a deck that powers up (power_up) in STEPS[j] (default SWITCH_ON_STEPS),
    for the first j whose switch-on finishes: a BlockError that says "timestep too small" moves on to the
    next steps; any other BlockError is raised at once, and so is one naming WHAT when no switch-on
    finishes."""
    tried = []
    for j, step in enumerate(steps):
        try:
            return attempt(j)
        except BlockError as error:
            if "timestep too small" not in str(error).lower():
                raise
            tried.append(f"{step:g} s steps: {error}")
    raise BlockError(f"no switch-on of {what} finished ({'; '.join(tried)})")


def submit_loads(runner, header, netlist, cells_text, vdd, band, widths, log, temp=None, tag=""):
    """Queue the node-load runs at TEMP (default the header's; item 6): the VCO's two load transients
    on BAND, and tools/loop_noise.py's load deck at each of LOAD_VTUNES (pump code LOAD_ICP);
    result() gives the loads section."""
    import loop_noise
    import vco_noise
    vtunes = list(LOAD_VTUNES)
    names = (f"vco_load{tag}", f"vco_load_base{tag}")
    t_vco = header_temp(read_text(header)) if temp is None else temp
    runs = [runner.submit(name, vco_load_deck(header, netlist, vdd, t_vco, band, widths, sine), outputs=("wave.txt",))
            for name, sine in zip(names, (True, False))]
    # the load deck holds the pump and its bias cell, whose operating point no Newton iteration reaches
    # even from a start run's state (as the pump and bias decks): its own switch-on is its operating point
    # (power_up to SWITCH_ON_STOP, past the bias cell's start), in the first of SWITCH_ON_STEPS; where
    # that switch-on stops on "timestep too small" (seen with 300 ns switch-ons at slow, -40 C, vtune
    # 0.75 V at 1 ns and at 0.5 ns steps), the next steps are tried in turn, as for a start run
    def load_text(v, k_start):
        return loop_noise.load_deck(header, netlist, cells_text, LOAD_ICP, v, temp,
                                    start=power_up(SWITCH_ON_STEPS[k_start], SWITCH_ON_STOP))
    decks = [runner.submit(f"loads_ac{tag}_{k}", load_text(v, 0), start=False) for k, v in enumerate(vtunes)]

    def load_result(k, v):
        return switched_on(lambda j: decks[k].result() if j == 0 else
                           runner.run(f"loads_ac{tag}_{k}_s{j}", load_text(v, j), start=False),
                           f"the load deck at vtune {v:g} V")

    def read(_):
        for run in runs:
            run.result()
        t, w = vco_noise.read_wave(runner.path(names[0], "wave.txt"), ["outp", "outn", "ivt"])
        tb, wb = vco_noise.read_wave(runner.path(names[1], "wave.txt"), ["outp", "outn", "ivt"])
        c_vco, seen = vco_loads(t, w, tb, wb, vtunes)
        ac = [node_loads(load_result(k, v)) for k, v in enumerate(vtunes)]
        log[f"loads_vco_windows{tag}"] = seen
        return {"vtune_v": vtunes, "band": int(band), "c_vco_f": c_vco,
                "c_vtune_f": [c for c, _ in ac], "c_in_f": [c for _, c in ac]}
    return Pending(runs[0], read)


# ------------------------------------------------------------------------------------------ all

def block_jobs(environ=os.environ):
    """Side-by-side ngspice processes of one measurement: $UVULA_BLOCK_JOBS if set (a whole number, at
    least 1), else BLOCK_JOBS."""
    text = environ.get("UVULA_BLOCK_JOBS")
    if text is None:
        return BLOCK_JOBS
    try:
        jobs = int(text)
    except ValueError:
        raise BlockError(f"UVULA_BLOCK_JOBS = {text!r} is not a whole number") from None
    if jobs < 1:
        raise BlockError(f"UVULA_BLOCK_JOBS = {text!r}: need at least 1")
    return jobs


def end_temps(corner_temp, other_temps=True):
    """The temperature ends other than the corner's own (TEMPS_EXTRA less the corner's temperature)."""
    return [float(t) for t in TEMPS_EXTRA if float(t) != float(corner_temp)] if other_temps else []


def measure(header, netlist, rundir, corner, vdd, *, other_temps=True, div=True, jobs=None, on_corner=None,
            fine_codes=FINE_CODES, charge_table=False, preset=False):
    """The params dict of the loop model at one corner, from ngspice runs of NETLIST under HEADER,
    JOBS runs side by side (default block_jobs()).

    The whole dict by default, with "temp_ends": {"T": {"pump", "filter", "bias", "loads"}} at each temperature
    end other than the corner's (end_temps). other_temps=False measures the VCO at the corner's own
    temperature alone (vco.temps_c holds just that one) and no temp_ends; div=False leaves out the
    divider run and the "div" key: for a bench that needs neither. fine_codes: the fine codes measured on
    the middle band (FINE_CODES, every code; the loop bench's FINE_UNIT_CODES, fine 17 and 15, gives the
    table of the unit between them, vco.fine_codes saying which). on_corner, if given, is called once
    with a copy of the params dict as soon as its vco, pump, filter, bias and loads sections are in (before
    the other temperature ends and the divider), and must return at once (it may start work of its
    own); what it raises ends the measurement. charge_table=True adds the detector-and-pump transfer
    (item 2b, ChargeTablePlan) as params["pump"]["charge_table"] (after on_corner's copy is made): its
    start runs and operating points queued beside the pump's runs, its offset decks after every other
    run (short runs that fill the processes left free at the end). preset=True adds the preset path's
    resistances (item 4b, preset_deck) as params["preset"] and in each temp_ends entry, for the model's
    preset (the cold start)."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"no file {path}")
    cells_text = netlist.read_text()
    temp = header_temp(header.read_text())
    ends = end_temps(temp, other_temps)
    log = {"corner": corner, "started": time.strftime("%Y-%m-%d %H:%M:%S")}
    started = time.time()
    with Runner(rundir, block_jobs() if jobs is None else jobs, strict=True) as runner:
        log["jobs"] = runner.jobs
        plan = VcoPlan(runner, header, netlist, vdd, temp, TEMPS_EXTRA if other_temps else (), log, fine_codes)
        # queued in this order, each started when a process is free: the coarse pass first (the bands
        # and the divider's frequency wait for it), then the short runs at the corner's temperature,
        # then the divider (the longest run), the VCO's runs and the short runs at the other ends
        plan.start()
        bias = submit_bias(runner, header, netlist, cells_text, vdd)
        path = submit_preset(runner, header, netlist, cells_text, vdd) if preset else None
        lpf = submit_filter(runner, header, netlist, cells_text, vdd, log)
        pump = submit_pump(runner, header, netlist, cells_text, vdd, log)
        table = ChargeTablePlan(runner, header, netlist, vdd, log).start() if charge_table else None
        guess, predicted = plan.bands()
        if div:
            fin_first = DIV_FACTOR * float(np.max(predicted[guess]))
            div_first = submit_div(runner, header, netlist, vdd, fin_first, "div_first")
        loads = submit_loads(runner, header, netlist, cells_text, vdd, load_band(predicted), vco_widths(), log)
        plan.submit_temps(guess)
        at_ends = {}
        for t in ends:
            tag = f"_{vco_tag(t)}"
            at_ends[t] = (submit_bias(runner, header, netlist, cells_text, vdd, t, tag),
                          submit_filter(runner, header, netlist, cells_text, vdd, log, t, tag),
                          submit_pump(runner, header, netlist, cells_text, vdd, log, t, tag),
                          submit_loads(runner, header, netlist, cells_text, vdd, load_band(predicted), vco_widths(),
                                       log, t, tag))
        path_ends = {t: submit_preset(runner, header, netlist, cells_text, vdd, t, f"_{vco_tag(t)}")
                     for t in ends} if preset else {}
        if table is not None:
            table.offsets_submit()
        bias = bias.result()
        vco = plan.finish(bias["vmid_v"])
        params = {"generated_by": "model/blocks.py measure() from ngspice runs of the corner's netlist",
                  "corner": corner, "vdd": float(vdd), "temp_c": float(temp), "fref_hz": FREF,
                  "vco": vco, "pump": pump.result(), "filter": lpf.result(), "bias": bias, "loads": loads.result()}
        if path is not None:
            params["preset"] = path.result()
        if on_corner is not None:
            on_corner(dict(params))
        if table is not None:
            cl = params["loads"]
            params["pump"] = {**params["pump"], "charge_table": table.result(
                lambda v: float(np.interp(v, cl["vtune_v"], cl["c_in_f"])))}
        if ends:
            params["temp_ends"] = {f"{t:g}": {"bias": b.result(), "filter": f.result(), "pump": p.result(),
                                              "loads": c.result()} for t, (b, f, p, c) in at_ends.items()}
            for t, pending in path_ends.items():
                params["temp_ends"][f"{t:g}"]["preset"] = pending.result()
        if div:
            top = f_top(vco)
            params["div"] = div_result(div_first.result(), fin_first, top,
                                       lambda fin: submit_div(runner, header, netlist, vdd, fin, "div_above").result(), log)
    log["seconds"] = round(time.time() - started, 1)
    log["run_seconds"] = runner.seconds
    log["run_spans_s"] = runner.spans
    log["run_seconds_sum"] = round(sum(runner.seconds.values()), 1)
    (runner.rundir / "blocks_log.json").write_text(json.dumps(log, indent=1) + "\n")
    check_params(params, div=div)
    return params


TOP_KEYS = ("generated_by", "corner", "vdd", "temp_c", "fref_hz", "vco", "pump", "filter", "bias", "loads", "div")
END_SECTIONS = ("bias", "filter", "loads", "pump")     # each temperature end's sections
SECTION_KEYS = {
    "vco": ("temps_c", "bands", "vtune_v", "f_hz", "fine_mid", "fine_hz", "fine_codes"),
    "pump": ("icp_codes", "vout_v", "i_up_a", "i_dn_a", "overlap_s"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"),
    "bias": ("vmid_v", "vthi_v", "vtlo_v"),
    "preset": ("r_vmid_ohm", "r_switch_ohm"),
    "div": ("fmax_hz",),
}


def _positive_grid(value, shape, name):
    try:
        a = np.asarray(value, float)
    except (ValueError, TypeError) as err:
        raise BlockError(f"{name}: not a regular grid of numbers ({err})") from None
    if a.shape != shape or not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise BlockError(f"{name}: need finite positive values of shape {shape}, got {a.shape}")


def _ascending(value, name, integer=False):
    a = np.asarray(value, float)
    if a.ndim != 1 or a.size < 1 or np.any(np.diff(a) <= 0) or not np.all(np.isfinite(a)):
        raise BlockError(f"{name}: need ascending finite values")
    if integer and not all(isinstance(x, int) for x in value):
        raise BlockError(f"{name}: need integers")
    return a.size


def _check_scalars(params, sections, where=""):
    for section in sections:
        keys = SECTION_KEYS[section]
        have = params.get(section)
        if section == "pump" and not where and isinstance(have, dict) and "charge_table" in have:
            keys = keys + ("charge_table",)             # the corner's own pump may hold the transfer (item 2b)
        if not isinstance(have, dict) or tuple(sorted(have)) != tuple(sorted(keys)):
            got = sorted(params[section]) if isinstance(params.get(section), dict) else params.get(section)
            raise BlockError(f"params{where}[{section!r}] keys {got}, need {sorted(keys)}")
        for key in keys:
            if key not in ("temps_c", "bands", "vtune_v", "f_hz", "fine_hz", "fine_codes", "icp_codes", "vout_v",
                           "i_up_a", "i_dn_a", "charge_table"):
                value = params[section][key]
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise BlockError(f"params{where}[{section!r}][{key!r}] = {value!r} is not a finite positive number")


def _check_pump_bias(params, vdd, where=""):
    p = params["pump"]
    shape = (_ascending(p["icp_codes"], "pump.icp_codes", True), _ascending(p["vout_v"], "pump.vout_v"))
    _positive_grid(p["i_up_a"], shape, f"pump.i_up_a{where}")
    _positive_grid(p["i_dn_a"], shape, f"pump.i_dn_a{where}")
    if "charge_table" in p:
        check_charge_table(p["charge_table"], p["icp_codes"], vdd)
    b = params["bias"]
    if not b["vtlo_v"] < b["vmid_v"] < b["vthi_v"] < vdd:
        raise BlockError(f"bias{where}: need vtlo < vmid < vthi < vdd")


CHARGE_TABLE_KEYS = ("icp_codes", "vout_v", "offset_s", "charge_c")


def check_charge_table(table, codes, vdd):
    """Raise BlockError unless TABLE is a charge table (item 2b): codes among CODES (ascending), and for
    each code a row of offsets and one of charges that tools/pump_measure.py transfer_table accepts
    (finite, rising offsets through zero, the charge falling strictly) and a row of output voltages, one
    a point, inside 0..VDD; a failure prints the points."""
    import pump_measure
    if not isinstance(table, dict) or sorted(table) != sorted(CHARGE_TABLE_KEYS):
        raise BlockError(f"pump.charge_table: need exactly {', '.join(CHARGE_TABLE_KEYS)}")
    n = _ascending(table["icp_codes"], "pump.charge_table.icp_codes", True)
    if not set(table["icp_codes"]) <= set(codes):
        raise BlockError(f"pump.charge_table: codes {table['icp_codes']} not among the measured {codes}")
    for key in ("vout_v", "offset_s", "charge_c"):
        if not isinstance(table[key], list) or len(table[key]) != n:
            raise BlockError(f"pump.charge_table.{key}: need one entry a code")
    for code, v, dt, q in zip(table["icp_codes"], table["vout_v"], table["offset_s"], table["charge_c"]):
        if not (isinstance(dt, list) and isinstance(q, list) and isinstance(v, list) and len(dt) == len(q) == len(v)):
            raise BlockError(f"pump.charge_table at icp {code}: offsets, charges and voltages are not three rows "
                             "of one length")
        if not all(isinstance(x, (int, float)) and 0 < x < vdd for x in v):
            raise BlockError(f"pump.charge_table at icp {code}: an output voltage is not inside 0..{vdd} V: {v!r}")
        try:
            pump_measure.transfer_table(list(zip(dt, q)))
        except pump_measure.MeasureError as err:
            raise BlockError(f"pump.charge_table at icp {code}: {err}") from None


def check_params(params, div=True):
    """Raise BlockError unless PARAMS has exactly the keys and shapes of the interface (div optional;
    temp_ends optional, and where present each end a temperature of vco.temps_c other than the
    corner's, with its pump, filter, bias and loads sections; preset optional, and where present at the
    corner, present at every end)."""
    want = TOP_KEYS if div else TOP_KEYS[:-1]
    have = tuple(sorted(k for k in params if k not in ("temp_ends", "preset"))) if isinstance(params, dict) else None
    if have != tuple(sorted(want)):
        raise BlockError(f"params keys {sorted(params) if isinstance(params, dict) else type(params)}, need {sorted(want)}")
    _check_scalars(params, [s for s in SECTION_KEYS if s in want or (s == "preset" and s in params)])
    v = params["vco"]
    shape = (_ascending(v["temps_c"], "vco.temps_c"), _ascending(v["bands"], "vco.bands", True),
             _ascending(v["vtune_v"], "vco.vtune_v"))
    _positive_grid(v["f_hz"], shape, "vco.f_hz")
    check_fine(v)
    _check_pump_bias(params, params["vdd"])
    check_loads(params["loads"], params["vdd"])
    if params["temp_c"] not in v["temps_c"]:
        raise BlockError("the corner's temperature is not among vco.temps_c")
    ends = params.get("temp_ends", {})
    if not isinstance(ends, dict):
        raise BlockError("params['temp_ends'] is not a dict")
    for key, end in ends.items():
        try:
            t = float(key)
        except ValueError:
            raise BlockError(f"temp_ends key {key!r} is not a temperature") from None
        if t not in v["temps_c"] or t == params["temp_c"]:
            raise BlockError(f"temp_ends {key!r}: not a measured VCO temperature other than the corner's")
        if not isinstance(end, dict) or sorted(k for k in end if k != "preset") != list(END_SECTIONS):
            raise BlockError(f"temp_ends {key!r}: need exactly {', '.join(END_SECTIONS)} (and preset, optional)")
        if ("preset" in end) != ("preset" in params):
            raise BlockError(f"temp_ends {key!r}: the preset section is measured at one temperature but not all")
        _check_scalars(end, ("pump", "filter", "bias") + (("preset",) if "preset" in end else ()), f"[temp_ends][{key!r}]")
        _check_pump_bias(end, params["vdd"], f" at {key} C")
        check_loads(end["loads"], params["vdd"], f" at {key} C")


def at_temperature(params, temp_c):
    """A params dict at one temperature end: its pump, filter, bias and loads sections and temp_c
    replaced by those of params["temp_ends"] (the VCO's curves there are in vco already). BlockError if
    absent."""
    key = f"{float(temp_c):g}"
    ends = params.get("temp_ends", {})
    if key not in ends:
        raise BlockError(f"no block measurements at {key} C (temp_ends holds {sorted(ends)})")
    out = {k: val for k, val in params.items() if k != "temp_ends"}
    missing = [section for section in END_SECTIONS if section not in ends[key]]
    if missing:
        raise BlockError(f"temp_ends {key!r} lacks {', '.join(missing)}")
    out.update({section: ends[key][section] for section in END_SECTIONS})
    out.pop("preset", None)                        # the preset's path as measured there, or none
    if "preset" in ends[key]:
        out["preset"] = ends[key]["preset"]
    out["temp_c"] = float(temp_c)
    return out


def main(argv):
    """python3 model/blocks.py CORNER RUNDIR [OUT.json]: prepares the corner with tools/sim.py and measures."""
    if len(argv) < 3:
        raise SystemExit(main.__doc__)
    import sim
    corner, rundir = argv[1], Path(argv[2])
    sim.prepare(corner, rundir)
    params = measure(rundir / "header.spice", rundir / "cells.spice", rundir, corner, float(sim.corner(corner)["vdd"]))
    text = json.dumps(params, indent=1) + "\n"
    if len(argv) > 3:
        Path(argv[3]).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
