"""The VCO's free-running phase noise by device class, from its impulse sensitivity and its devices' noise.

    result = measure(runner, header, netlist, vdd, temp_c, band, fine, vtune, nband, nfine)
    python3 tools/vco_noise.py CORNER RUNDIR [--params PARAMS.json] [--band B --vtune V] [--jobs J]

The VCO is held as the loop holds it (model/blocks.py's VCO deck): spice/vco.spice over its five leaf cells,
its tail gate on the bias cell's own vbtail (pd low), loaded by buf with 20 fF cap_cmim on clk and clkb,
a start-up kick into the tank, vtune, band and fine codes from ideal DC sources (their noise is the loop's:
the filter's on vtune, the bias cell's on vbtail). Every figure is read from ngspice runs of NETLIST under
HEADER through RUNNER (model/blocks.py Runner), at most MAX_SIDE_BY_SIDE of them at once:

1. vn_state, vn_push_hi, vn_push_lo: plain transients (trap, STEPS_PER_CYCLE steps a cycle) with a DC offset of
   0, +VB_STEP and -VB_STEP in series with the tail's gate (between the bias cell's vbtail and the VCO's).
   The first gives the oscillation frequency for the kick schedule and the node voltages over one cycle
   (tank, tail node, vbtail, every bank plate); kvbtail_hz_per_v = (f_hi - f_lo) / (2 VB_STEP), each
   frequency from the rising zero crossings of v(outp)-v(outn) after SETTLE_S. vn_pair_hi, vn_pair_lo: the
   same with the vco level written out over the exposed cells (step 3; the same circuit: 1e-10 apart in
   frequency at slow) and one pair device's gate offset by +-VB_STEP: kpair_hz_per_v. vn_vdda_hi,
   vn_vdda_lo: the same with the supply of the VCO and of the bias cell (both on vdda in the loop; the
   buffer's, vddd, stays) offset by +-VB_STEP: kvdda_hz_per_v, the central difference.
   vn_vtune_load: the state run's deck with a sine of VT_SINE_AMP at VT_SINE_HZ on vtune (two whole
   periods in the state window): vtune_load_f, the oscillating VCO's mean capacitance on vtune, the
   quadrature part of the current into vtune at VT_SINE_HZ over omega VT_SINE_AMP, a lock-in over the
   window less the same lock-in of the state run (the tank's own current through the varactor at
   2 f_osc leaks into a 4 ns lock-in; the state run, the same deck without the sine, carries that
   leak). At slow the VCO at rest (an .ac at its operating point, not oscillating) puts 387 fF on
   vtune, oscillating 339 fF (5, 10 and 20 mV at 200 and 500 MHz agreed within 0.4%).
2. vn_isf_kick, vn_isf_ref: the same transient with N_KICKS triangular charge kicks of KICK_Q (2 ps wide) from
   outn into outp (a differential kick), spaced (KICK_PERIODS + 1/N_KICKS) periods so that they walk the
   cycle, and the reference with the kick amplitude at 0 (same breakpoints, so the same time steps).
   Each kick's phase shift is the jump of the mean time shift of matched zero crossings (rising and
   falling, kick run minus reference) between the windows after each kick (KICK_SETTLE_S of settling for
   the amplitude's AM-to-PM drift) and the one before it; its phase x = 2 pi (t_kick - t_rise) / T from
   the reference's own rising crossings. The differential ISF is Gamma(x) = dphi q_max / q with
   q_max = C_d A_d: A_d the reference's differential amplitude, C_d = q / dv_d the mean incremental
   differential capacitance, dv_d the kick's own step in v_d right after it (kick minus reference).
   The ISF's rms and dc are periodic trapezoid integrals over the sorted phases.
3. vn_noise (.op, .noise): the cycle's states at N_PHASES phases, each forced: outp, outn and vbtail by
   voltage sources at the state run's values, every node of vco_core (the tail node) and every bank plate
   by a voltage source at its value through L_HOLD, a DC path only (open above DC, so the nodes are free
   for the noise); each operating point is then the forced state itself, which Newton reaches directly
   (with the nodes fed by DC current sources of the forcing currents instead, as before, every operating
   point fell back to gmin stepping), and vn_noise checks that it holds the forced voltages (NODE_TOL_V). The
   coil is not in these decks (it would short the forcing sources): it is linear and stationary, and gets
   its own .noise with its ports held at vdd. Output: the differential short-circuit noise current into
   the tank, i_d = (i(vfp) - i(vfn)) / 2 (the kick's own form), through CCVS.
   .noise at F_LF and at f_osc gives each device's white part (every entry but flicker, at f_osc) and its
   flicker (the flicker entries at F_LF times F_LF: K in A^2). vn_probe: an .ac at F_LF with an AC voltage
   source in series with the gate of each device of vco_core (PROBE_CELL: the pair and the tail) in
   turn, and one on vbtail, at each phase, gives the sign of that device's transfer (a gate-referred
   probe: the sign of its gm is in it). The other devices' flicker (banks, varactor; 1e-9 of the pair's
   at the tank) is bounded by <|Gamma| sqrt(K)>^2 (returned as "c3_bound"), not signed.
   Every value the decks print for the tool goes to a file of the run (ops.txt, probe.txt).
   Operating points: each deck's is ngspice's own Newton solution, in a strict model/blocks.py Runner (a
   singular matrix or a gmin or source stepping fallback fails the run): the transients' after a start run
   (run_started; the ISF kick run from the reference's start run, so that both reach one operating point),
   vn_noise's and vn_probe's directly (every forced node held).

Run time at slow on two processes: 214 s (`python3 tools/vco_noise.py slow DIR --band 27 --vtune 0.537
--fine 8` at commit b72f1cf; 184 s at commit 0811431, before the supply and load runs): the two ISF
runs 113 and 116 s side by side, each 12 ns transient 17 to 19 s, the noise and probe decks 8 and 24 s.

Combination (S_phi one-sided, rad^2/Hz; L(f) = S_phi / 2):
    white, cyclostationary devices:  c2 = < Gamma(x)^2 S_w(x) > / (4 pi^2 q_max^2)
    flicker, each device k:          c3 = sum_k < Gamma(x) a_k(x) >^2 / (4 pi^2 q_max^2),
                                     a_k(x) = sign_k(x) sqrt(K_k(x))
    pair and tail flicker, also:     c3_push = sum_k kpush^2 K_vg,k, kpush the pushed sensitivity
                                     (kvbtail for the tail, kpair for a pair device: vn_pair_hi and
                                     vn_pair_lo offset one pair gate by +-VB_STEP), K_vg,k the device's
                                     gate-referred flicker (K into the tank over the squared gate transfer,
                                     least squares over the phases); the class keeps the larger of c3, c3_push
    stationary sources (coil, buf):  c2 = sum_n |Gamma_n|^2 S_w(|n| f_osc) / (4 pi^2 q_max^2) over the ISF's
                                     Fourier coefficients (n = 0 at F_LF), the rest of Gamma_rms^2 at the
                                     highest harmonic run; c3 = Gamma_dc^2 K / (4 pi^2 q_max^2)
    S_phi(f) = c2 / f^2 + c3 / f^3 per class;
for a white stationary source this is Hajimiri's L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2).

Assumptions (the estimate rests on them):
- linear time-variant phase response: the ISF from kicks of KICK_Q (linear in q there), measured after
  KICK_SETTLE_S; amplitude noise and the common-mode part of each current are left out (the ISF is the
  differential one);
- quasi-static noise: each device's noise at a phase is that of its frozen bias point at that phase
  (forced operating point); the white part is read at f_osc and used for every harmonic band of a
  cyclostationary source; the flicker is one slow fluctuation per device, fully correlated over the
  cycle, whose sign over the cycle is that of the gate-referred transfer at F_LF;
- devices of one class are uncorrelated with each other (powers add);
- the ISF carries a current into the tank; a frozen operating point has no dv/dt, so the forced-state
  transfer misses every change of the tank's capacitance that a low-frequency fluctuation makes (a pair
  device's conduction time and so its gate capacitance, the swing and so the varactor's). The push runs
  have them: at slow, 105 C kvbtail was -28 MHz/V pushed against +6.6 MHz/V through the ISF, and one pair
  gate -31 MHz/V against +0.8 (the note "VCO noise: the low-frequency sensitivities are not the ISF's").
  So each pair and tail device's flicker also goes through its pushed sensitivity (c3_push, above; the
  second pair device taken as the first's mirror image); the banks' and the varactor's are not pushed
  (their flicker at the tank is 1e-9 of the pair's);
- the buffer (buf, the tank's load) is stationary: its noise comes through coupling capacitors from its
  self-biased DC point (caps open in the forced operating point), the same at every phase; it is
  returned as an extra class "vco.buf";
- bias-cell noise on vbtail and filter noise on vtune are not here (ideal sources hold them): the model
  carries them through kvbtail_hz_per_v and the loop's kvco.
"""
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _p in (ROOT / "model", ROOT / "tools"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))
import blocks  # noqa: E402
import edges  # noqa: E402

BlockError = blocks.BlockError

CLASSES = ("vco.pair", "vco.tail", "vco.varactor", "vco.banks", "vco.coil")
EXTRA_CLASSES = ("vco.buf",)
MAX_SIDE_BY_SIDE = 2

STEPS_PER_CYCLE = 200
SETTLE_S = 8e-9            # start-up, amplitude and bank plates settled (plates: 1.6 ns time constant)
STATE_WINDOW_S = 4e-9      # measured part of the state and push runs
VB_STEP = 10e-3            # V, the tail gate offset of the push runs (and vdda's of the supply runs)
VT_SINE_HZ = 500e6         # the vtune sine of the load run: two whole periods in the state window
VT_SINE_AMP = 10e-3        # V, its amplitude (5 to 20 mV gave the same load to 0.1%)
N_KICKS = 24
KICK_PERIODS = 12
KICK_Q = 2e-15             # C, one kick
KICK_HALF = 1e-12          # s, half the triangle's base (peak current KICK_Q / KICK_HALF)
KICK_SETTLE_S = 2.5e-9
KICK_GUARD_S = 20e-12      # the window before a kick ends this long before it
N_PHASES = 32
F_LF = 1e5                 # Hz, where flicker is read (its transfer flat there)
N_HARM = 8                 # stationary sources: harmonics of f_osc run
NODE_TOL_V = 1e-3          # the held operating point against the forced state
# H: the forced-state decks hold the tail node and the bank plates at DC through this (a DC path only:
# at F_LF its admittance, 1.6e-15 S, is under 3e-6 of a 1 fF node's; ngspice's inductors are noiseless)
L_HOLD = 1e9
MAX_GAP = 2.5              # the largest gap between the kicks' phases, in units of 2 pi / N_KICKS
MIN_WINDOW_EDGES = 2       # zero crossings of each direction in a window, at least

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NOISY_CELLS = {"vco_core": None, "varactor": "vco.varactor", "cbank_coarse": "vco.banks",
               "cbank_fine": "vco.banks"}


# ------------------------------------------------------------------------------------------ netlists

def subckt_body(text, name):
    """(ports, body lines) of `.subckt NAME` in TEXT, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", joined)
    if len(found) != 1:
        raise BlockError(f"{len(found)} definitions of .subckt {name}, need exactly one")
    ports = [p for p in found[0][0].split() if "=" not in p]
    body = [ln.strip() for ln in found[0][1].splitlines()
            if ln.strip() and not ln.strip().startswith("*") and not ln.strip().startswith(".")]
    return ports, body


def element_nodes(line):
    """(name, nodes, model) of an X line of a MOS or a cap_cmim, else (name, None, None)."""
    tok = line.split()
    name = tok[0]
    if name[0] in "xX":
        for k, t in enumerate(tok[1:], 1):
            if "=" in t:
                break
            if t in MOS_MODELS + ("cap_cmim", "rppd"):
                return name, tok[1:k], t
    return name, None, None


def line_nets(line):
    """The net names of an element line (X: before its model; R, C, L, V, I: the first two)."""
    tok = line.split()
    if tok[0][0] in "xX":
        nets = []
        for t in tok[1:]:
            if "=" in t:
                break
            nets.append(t)
        return nets[:-1]
    return tok[1:3]


def exposed_cell(text, cell, probe=True):
    """A copy of CELL named CELL__nz with every internal node as an extra port and, where PROBE, each
    MOS gate on its own extra port (for a series probe source). Returns (subckt text, ports of the copy,
    internal nodes, the MOS devices as {name: (d, g, s, b)}, cap_cmim plates as a set of nodes)."""
    ports, body = subckt_body(text, cell)
    internal, mos, plates = [], {}, set()
    out = []
    for line in body:
        name, nodes, model = element_nodes(line)
        for n in line_nets(line):
            if n not in ports and n not in internal and n != "0":
                internal.append(n)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise BlockError(f"{cell}: MOS {name} has {len(nodes)} nodes, need 4")
            mos[name.lower()] = tuple(nodes)
            if probe:
                tok = line.split()
                tok[2] = f"pg__{name.lower()}"
                line = " ".join(tok)
        elif model == "cap_cmim":
            plates.update(nodes)
        out.append(line)
    gate_ports = [f"pg__{m}" for m in mos] if probe else []
    new_ports = ports + internal + gate_ports
    sub = "\n".join([f".subckt {cell}__nz {' '.join(new_ports)}", *out, f".ends {cell}__nz"])
    return sub, new_ports, internal, mos, {p for p in plates if p in internal}


def vco_level(vco_text):
    """The body of spice/vco.spice's .subckt vco: (ports, [(instance, cell, nets)], other lines)."""
    ports, body = subckt_body(vco_text, "vco")
    insts, others = [], []
    for line in body:
        tok = line.split()
        if tok[0][0] in "xX":
            nets = [t for t in tok[1:] if "=" not in t]
            insts.append((tok[0].lower(), nets[-1], nets[:-1]))
        else:
            others.append(line)
    return ports, insts, others


def vco_top_nets(ports):
    """Top-level nets of the vco's ports (band[k] -> bk, fine[k] -> fk, vss -> 0)."""
    nets = {}
    for p in ports:
        m = re.fullmatch(r"(band|fine)\[(\d+)\]", p)
        nets[p] = f"{p[0]}{m.group(2)}" if m else ("0" if p == "vss" else p)
    return nets


def bit_sources(vdd, band, fine, nband, nfine):
    if not (0 <= band < 2 ** nband and 0 <= fine < 2 ** nfine):
        raise BlockError(f"band {band} / fine {fine} do not fit {nband} / {nfine} bits")
    lines = [f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(nband)]
    return lines + [f"vf{k} f{k} 0 {vdd if (fine >> k) & 1 else 0}" for k in range(nfine)]


class Plan:
    """The decks of one measurement: the VCO as the loop holds it at (band, fine, vtune)."""

    def __init__(self, header, netlist, vdd, temp_c, band, fine, vtune, nband, nfine):
        self.header, self.netlist = str(header), str(netlist)
        self.cells = blocks.read_text(netlist)
        self.vdd, self.temp = float(vdd), float(temp_c)
        self.band, self.fine, self.vtune = int(band), int(fine), float(vtune)
        self.nband, self.nfine = int(nband), int(nfine)
        self.vco_text = (ROOT / "spice/vco.spice").read_text()
        self.vports, self.insts, self.vothers = vco_level(self.vco_text)
        if blocks.bus_width(self.vports, "band") != self.nband or blocks.bus_width(self.vports, "fine") != self.nfine:
            raise BlockError(f"spice/vco.spice's banks are not {self.nband} + {self.nfine} bits wide")
        self.top = vco_top_nets(self.vports)
        self._expose()

    # the forced-state view of the cells
    def _expose(self):
        self.subckts, self.xlines, self.forced, self.probes, self.classes = [], [], [], {}, {}
        cells_seen = set()
        for inst, cell, nets in self.insts:
            if cell == "coil":
                self.coil = (inst, nets)
                continue
            if cell not in NOISY_CELLS:
                raise BlockError(f"spice/vco.spice instance {inst} of {cell}: not a VCO cell this tool knows")
            sub, new_ports, internal, mos, plates = exposed_cell(self.cells, cell)
            if cell not in cells_seen:
                self.subckts.append(sub)
                cells_seen.add(cell)
            ports = blocks.subckt_ports(self.cells, cell)
            if len(nets) != len(ports):
                raise BlockError(f"{inst}: {len(nets)} nets for the {len(ports)} ports of {cell}")
            local = {p: self.top.get(n, n) for p, n in zip(ports, nets)}
            for n in internal:
                local[n] = f"{inst}__{n}"
            gates = []
            for dev, (d, g, s, b) in mos.items():
                node = f"{inst}__pg__{dev}"
                gates.append(node)
                self.probes[f"{inst}.{dev}"] = (f"vpr__{inst}__{dev}", node, local[g])
                self.classes[f"{inst}.{dev}"] = self._device_class(cell, d, s, ports)
            self.xlines.append(f"{inst} {' '.join(local[p] for p in ports + internal)} {' '.join(gates)} {cell}__nz")
            force = internal if cell == "vco_core" else sorted(plates, key=internal.index)
            for n in force:
                self.forced.append((f"{inst}__{n}", f"xvco.{inst}.{n}"))
        if not hasattr(self, "coil"):
            raise BlockError("spice/vco.spice has no coil instance")

    @staticmethod
    def _device_class(cell, d, s, ports):
        if cell == "vco_core":
            return "vco.pair" if {d, s} & {ports[0], ports[1]} else "vco.tail"
        return NOISY_CELLS[cell]

    def vco_flat(self, gate_offsets):
        """spice/vco.spice's level written out at the top with the exposed cells, each MOS gate through its
        probe source at the DC offset GATE_OFFSETS gives it ({"inst.dev": volts}, 0 elsewhere): with no
        offset, the same circuit as the vco instance."""
        unknown = set(gate_offsets) - set(self.probes)
        if unknown:
            raise BlockError(f"no gate probes for {sorted(unknown)}")
        nets = {p: self.top[p] for p in self.vports}
        lines = [*self.subckts, *self.xlines]
        lines += [f"{name} {node} {gate} dc {gate_offsets.get(dev, 0.0):.6g}"
                  for dev, (name, node, gate) in self.probes.items()]
        for line in self.vothers:
            tok = line.split()
            tok[1:3] = [nets.get(t, t) for t in tok[1:3]]
            lines.append(" ".join(tok))
        inst, cnets = self.coil
        lines.append(f"{inst} {' '.join(nets.get(n, n) for n in cnets)} coil")
        return lines

    def loop_lines(self, vb_offset=0.0, gate_offsets=None, vdda_offset=0.0, vtune_sine=0.0):
        """The VCO as the loop holds it (model/blocks.py's VCO deck), with a DC offset in series with the
        tail gate; with GATE_OFFSETS, its level written out (vco_flat) with those offsets on MOS gates;
        VDDA_OFFSET on the supply of the VCO and the bias cell (vdda in the loop; the buffer's is vddd);
        VTUNE_SINE (V) a sine of VT_SINE_HZ on vtune. v(ivt) is the current i(vt) (1 V/A)."""
        bias = blocks.instance("xbias", "bias", blocks.subckt_ports(self.cells, "bias"),
                               {**blocks.bias_nets(), "vbtail": "vbtail_b", "vdd": "vddb"})
        nets = {p: self.top[p] for p in self.vports}
        vco = [blocks.instance("xvco", "vco", self.vports, nets)] if gate_offsets is None else self.vco_flat(gate_offsets)
        return [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{ROOT / "spice/vco.spice"}"',
                f"vddv vdd 0 {self.vdd + vdda_offset:.6g}", f"vddb vddb 0 {self.vdd + vdda_offset:.6g}",
                f"vddbuf vddbuf 0 {self.vdd}",
                "xtielo zero vddb 0 sg13g2_tielo", bias,
                f"vpush vbtail vbtail_b dc {vb_offset:.6g}",
                f"vt vtune 0 dc {self.vtune:.6f}" + (f" sin({self.vtune:.6f} {vtune_sine:.6g} {VT_SINE_HZ:.6e} 0 0 0)"
                                                     if vtune_sine else ""),
                "hvt ivt 0 vt 1",
                *bit_sources(self.vdd, self.band, self.fine, self.nband, self.nfine),
                *vco,
                "xbuf outp outn 0 clk clkb vddbuf 0 buf",
                "xlc clk 0 cap_cmim w=3.6u l=3.6u", "xlcb clkb 0 cap_cmim w=3.6u l=3.6u",
                "ikick outn outp pulse(0 2m 0.1n 20p 20p 100p)"]

    def control(self):
        return ["set num_threads=1", f"option temp={self.temp:g}"]

    def tran_deck(self, title, stop, step, extra=(), save=("outp", "outn"), vb_offset=0.0, gate_offsets=None,
                  vdda_offset=0.0, vtune_sine=0.0):
        waves = " ".join(f"v({n})" for n in save)
        return "\n".join([f"* {title}", *self.loop_lines(vb_offset, gate_offsets, vdda_offset, vtune_sine), *extra,
                           ".options method=trap",
                          ".control", *self.control(), "set wr_singlescale", "set wr_vecnames",
                          "save " + " ".join(save), f"tran {step:.6g} {stop:.6e} 0 {step:.6g}",
                          f"wrdata wave.txt {waves}", "quit", ".endc", ".end"]) + "\n"

    def state_nodes(self):
        return ["outp", "outn", "vbtail"] + [t for _, t in self.forced]

    def forced_deck(self, states, f_osc, probes=None):
        """The cycle's states held, one operating point a phase: outp, outn and vbtail by voltage sources at
        the state run's values, every other forced node (the tail node, the bank plates) by a voltage source
        at its value through L_HOLD (hx_K), a DC path only: the operating point is the forced state itself
        (every forced node held, so Newton reaches it without ngspice's fallbacks), and above DC those nodes
        are free for the noise and the probe.
        Printed values go to files (ops.txt, probe.txt), not to the log, where ngspice's own notes on
        stderr can land inside a number.
        vn_noise (PROBES None): at each phase .op (printing the held nodes' voltages), then .noise at F_LF
        and F_OSC (noise_M.raw); then the coil's .noise.
        vn_probe (PROBES a list of devices "inst.dev"): at each phase, for each device, its gate's series
        source at AC 1 and an .ac at F_LF, printing the real part of the differential current."""
        lines = [f"* forced states of the VCO's cycle, {len(states)} phases", f'.include "{self.header}"',
                 f'.include "{self.netlist}"', *self.subckts,
                 f"vddv vdd 0 {self.vdd}", f"vddbuf vddbuf 0 {self.vdd}", f"vt vtune 0 dc {self.vtune:.6f}",
                 *bit_sources(self.vdd, self.band, self.fine, self.nband, self.nfine),
                 f"vfp outp 0 dc {states[0]['outp']:.9g}", f"vfn outn 0 dc {states[0]['outn']:.9g}",
                 f"vbt vbtail 0 dc {states[0]['vbtail']:.9g} ac 0",
                 f"* the other forced nodes held at DC through {L_HOLD:g} H (open above DC)"]
        for k, (net, tnode) in enumerate(self.forced):
            lines += [f"vx{k} hx{k} 0 dc {states[0][tnode]:.9g}", f"lx{k} hx{k} {net} {L_HOLD:g}"]
        lines += self.xlines
        # every gate reaches its device through its probe source (AC 0 unless probed)
        lines += [f"{name} {node} {gate} dc 0 ac 0" for name, node, gate in self.probes.values()]
        nets = {p: self.top[p] for p in self.vports}
        for line in self.vothers:
            tok = line.split()
            tok[1:3] = [nets.get(t, t) for t in tok[1:3]]
            lines.append(" ".join(tok))
        lines += ["xbuf outp outn 0 clk clkb vddbuf 0 buf",
                  "xlc clk 0 cap_cmim w=3.6u l=3.6u", "xlcb clkb 0 cap_cmim w=3.6u l=3.6u",
                  "hp np 0 vfp 0.5", "hn nn 0 vfn 0.5", "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k"]
        noise = probes is None
        if noise:
            cports = blocks.subckt_ports(self.cells, "coil")
            cnets = dict(zip(cports, self.coil[1]))
            vnets = {"outp": "cp", "outn": "cn", "vdd": "vdd", "vss": "0"}
            lines += [f"xcl {' '.join(vnets.get(cnets[p], 'cl_' + cnets[p]) for p in cports)} coil",
                      f"vcp cp 0 dc {self.vdd}", f"vcn cn 0 dc {self.vdd}", "hcp ncp 0 vcp 0.5", "hcn ncn 0 vcn 0.5"]
        ctl = [".control", *self.control()]
        if noise:
            ctl += ["set sqrnoise", "set filetype=ascii"]
        for m, st in enumerate(states):
            ctl += [f"alter vfp dc={st['outp']:.9g}", f"alter vfn dc={st['outn']:.9g}",
                    f"alter vbt dc={st['vbtail']:.9g}"]
            ctl += [f"alter vx{k} dc={st[tnode]:.9g}" for k, (_, tnode) in enumerate(self.forced)]
            if noise:
                ctl += ["op", f"echo @@phase {m} {'>' if m == 0 else '>>'} ops.txt",
                        "print " + " ".join(f"v({net})" for net, _ in self.forced) + " >> ops.txt",
                        "destroy all", f"noise v(np,nn) vdum lin 2 {F_LF:.6g} {f_osc:.9g} 1", "setplot noise1",
                        f"write noise_{m}.raw all", "destroy all"]
            else:
                for j, dev in enumerate(probes):
                    name = "vbt" if dev == "vbtail" else self.probes[dev][0]
                    ctl += [f"alter {name} acmag=1", f"ac lin 1 {F_LF:.6g} {F_LF:.6g}",
                            "let hre = real(v(np)-v(nn))",
                            f"echo @@probe {m}:{dev} {'>' if m == 0 and j == 0 else '>>'} probe.txt",
                            "print hre >> probe.txt", f"alter {name} acmag=0", "destroy all"]
        if noise:
            ctl += [f"noise v(ncp,ncn) vdum lin 2 {F_LF:.6g} {f_osc:.9g} 1", "setplot noise1",
                    "write coil_lf.raw all", "destroy all",
                    f"noise v(ncp,ncn) vdum lin {N_HARM} {f_osc:.9g} {N_HARM * f_osc:.9g} 1", "setplot noise1",
                    "write coil_h.raw all"]
        ctl += ["quit", ".endc", ".end"]
        return "\n".join(lines + ctl) + "\n"


# ------------------------------------------------------------------------------------------ readers

def read_wave(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: (time, {name: values}) for NAMES, in
    that order; a missing file, other columns, a garbled or non-finite value or a time that does not
    rise raises BlockError."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BlockError(f"{path} is empty")
    head = lines[0].split()
    want = ["time"] + [f"v({n})" for n in names]
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise BlockError(f"{path}: columns {head[:6]}..., expected {want[:6]}...")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        raise BlockError(f"{path}: garbled values ({err})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(want):
        raise BlockError(f"{path}: {data.shape} values, need rows of {len(want)}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: time does not rise")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}


def zero_crossings(t, vd, direction):
    try:
        return edges.crossings(t, vd, 0.0, direction)
    except edges.MeasureError as err:
        raise BlockError(str(err)) from err


def frequency(t, vd, t0, t1, min_cycles=8):
    """Frequency from the rising zero crossings of VD within [t0, t1]."""
    r = zero_crossings(t, vd, "rise")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < min_cycles + 1:
        raise BlockError(f"{r.size} rising crossings in {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns, need {min_cycles + 1}")
    return (r.size - 1) / (r[-1] - r[0])


def amplitude(t, vd, t0, t1):
    """Mean half peak-to-peak of VD over the whole cycles between rising crossings in [t0, t1]."""
    r = zero_crossings(t, vd, "rise")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 2:
        raise BlockError("no whole cycle for the amplitude")
    amps = []
    for a, b in zip(r[:-1], r[1:]):
        m = (t >= a) & (t <= b)
        amps.append(0.5 * (vd[m].max() - vd[m].min()))
    return float(np.mean(amps))


def cycle_states(t, waves, n_phases, t1):
    """The node voltages at N_PHASES equal phase steps over the last whole cycle before T1 (phase 0 at a
    rising zero crossing of v(outp) - v(outn)): a list of {node: volts}."""
    vd = waves["outp"] - waves["outn"]
    r = zero_crossings(t, vd, "rise")
    r = r[r <= t1]
    if r.size < 2:
        raise BlockError("no whole cycle for the states")
    a, b = r[-2], r[-1]
    at = a + (b - a) * np.arange(n_phases) / n_phases
    return [{n: float(np.interp(x, t, w)) for n, w in waves.items()} for x in at]


def read_printed(path):
    """The text of a file that a deck's print commands wrote; a missing one raises BlockError."""
    return blocks.read_text(path)


def split_marked(text, marker):
    """Sections of ngspice's printed output after each line `MARKER k`: {k: section text}."""
    parts = re.split(rf"(?m)^\s*{re.escape(marker)}\s+(\S+)\s*$", text)
    return {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}


def printed(section, name):
    """The value printed as `NAME = number` in SECTION, exactly once (model/blocks.py's reader)."""
    return blocks.print_values(section, [name])[name]


def read_raw_ascii(path):
    """An ngspice ascii raw file of one real plot: (plotname, [variable names], values [points, vars])."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        plot = next(ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Plotname:"))
        nvar = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Variables:")))
        npts = int(next(ln.split(":", 1)[1] for ln in lines if ln.startswith("No. Points:")))
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as err:
        raise BlockError(f"{path}: not an ascii raw file ({err})") from None
    names = []
    for ln in lines[iv + 1:iv + 1 + nvar]:
        parts = ln.split("\t")
        if len(parts) < 4:
            raise BlockError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[2])
    tokens = " ".join(lines[ival + 1:]).split()
    values = []
    try:
        k = 0
        for _ in range(npts):
            k += 1                      # the point's index
            values.append([float(tokens[k + j]) for j in range(nvar)])
            k += nvar
    except (IndexError, ValueError) as err:
        raise BlockError(f"{path}: garbled values ({err})") from None
    data = np.array(values)
    if data.shape != (npts, nvar) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: values of shape {data.shape}, need ({npts}, {nvar}), finite")
    return plot, names, data


# ------------------------------------------------------------------------------------------ ISF

def pushing(f_hi, f_lo, step):
    """df/dV (Hz/V), the central difference of the frequencies F_HI at +STEP and F_LO at -STEP."""
    if not (step > 0 and math.isfinite(f_hi) and math.isfinite(f_lo) and f_hi > 0 and f_lo > 0):
        raise BlockError(f"pushing: frequencies {f_hi!r}, {f_lo!r} at +-{step!r} V are not a measurement")
    return (f_hi - f_lo) / (2 * step)


def vtune_load(t, i_sine, t_base, i_base, amp, f_sine, t0, t1):
    """The mean capacitance (F) that the oscillating VCO puts on vtune: the part of the current into
    vtune in phase with the sine of AMP at F_SINE on vtune (I_SINE of the run with it, less I_BASE of the
    same deck without it), over omega AMP, Hann-weighted over [T0, T1], which must hold whole periods of
    F_SINE: model/blocks.py's windowed_load, the block measurement's own reader (a flat lock-in let the
    tank's harmonic current on vtune scatter the reading by up to 5% between runs,
    notes/model-filter-node-loads.md). i(vt) flows out of the circuit into the source: the load's
    current is -i(vt)."""
    return blocks.windowed_load(t, i_sine, t_base, i_base, amp, f_sine, t0, t1)


def kick_times(f_osc, t_first, n_kicks=N_KICKS, periods=KICK_PERIODS):
    """Kick peak times: spaced (PERIODS + 1/N) periods, so that N kicks walk the cycle once."""
    spacing = (periods + 1.0 / n_kicks) / f_osc
    return t_first + spacing * np.arange(n_kicks), spacing


def kick_pwl(times, amp):
    """A PWL of triangles of peak AMP and half-base KICK_HALF at TIMES (AMP 0: the same breakpoints)."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - KICK_HALF:.9e} 0", f"{t:.9e} {amp:.6g}", f"{t + KICK_HALF:.9e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def lagrange(t, v, x):
    """4-point (cubic) interpolation of V(T) at X; time points closer than a millionth of the median step
    to the one before are dropped first (near-coincident breakpoints would blow up the weights)."""
    x = np.atleast_1d(np.asarray(x, float))
    dt = np.diff(t)
    keep = np.concatenate([[True], dt > 1e-6 * np.median(dt)])
    t, v = t[keep], v[keep]
    k = np.clip(np.searchsorted(t, x) - 2, 0, t.size - 4)
    idx = k[:, None] + np.arange(4)[None, :]
    tt, vv = t[idx], v[idx]
    out = np.zeros(x.size)
    for j in range(4):
        w = np.ones(x.size)
        for m in range(4):
            if m != j:
                w *= (x - tt[:, m]) / (tt[:, j] - tt[:, m])
        out += w * vv[:, j]
    return out


def _matched_shift(cr_ref, cr_kick, t0, t1, half_period):
    """Crossing time shifts (kick minus reference) of the reference's crossings within [t0, t1]."""
    ref = cr_ref[(cr_ref >= t0) & (cr_ref <= t1)]
    if ref.size == 0 or cr_kick.size == 0:
        return np.array([])
    j = np.clip(np.searchsorted(cr_kick, ref), 1, cr_kick.size - 1)
    near = np.where(np.abs(cr_kick[j] - ref) < np.abs(cr_kick[j - 1] - ref), cr_kick[j], cr_kick[j - 1])
    d = near - ref
    if np.any(np.abs(d) > half_period / 2):
        raise BlockError("a kicked run's crossing lies more than a quarter period from the reference's")
    return d


def periodic_mean(phase, values):
    """Mean over the cycle of VALUES sampled at PHASE (radians, any order): the periodic trapezoid."""
    x = np.asarray(phase, float) % (2 * np.pi)
    v = np.asarray(values, float)
    o = np.argsort(x)
    x, v = x[o], v[o]
    xe = np.append(x, x[0] + 2 * np.pi)
    ve = np.append(v, v[0])
    return float(np.sum(0.5 * (ve[1:] + ve[:-1]) * np.diff(xe)) / (2 * np.pi))


def isf_stats(phase, gamma):
    """(rms, dc) of an ISF sampled at PHASE: periodic trapezoid integrals."""
    g = np.asarray(gamma, float)
    return math.sqrt(periodic_mean(phase, g ** 2)), periodic_mean(phase, g)


def isf_at(phase, gamma, x):
    """The ISF at phases X: periodic linear interpolation of the samples."""
    xs = np.asarray(phase, float) % (2 * np.pi)
    o = np.argsort(xs)
    return np.interp(np.asarray(x, float) % (2 * np.pi), xs[o], np.asarray(gamma, float)[o], period=2 * np.pi)


def isf_fourier(phase, gamma, nmax, grid=1024):
    """Complex Fourier coefficients Gamma_n, n = 0..NMAX, of the periodic linear interpolant
    (Gamma(x) = sum over n of Gamma_n e^(j n x), n from -inf to inf), and its mean square."""
    x = 2 * np.pi * np.arange(grid) / grid
    g = isf_at(phase, gamma, x)
    c = np.fft.fft(g) / grid
    return c[:nmax + 1], float(np.mean(g ** 2))


def extract_isf(t_ref, vd_ref, t_kick, vd_kick, kicks, spacing, q):
    """The differential ISF from a kicked run and its reference (module docstring, step 2).
    Returns {"phase", "gamma", "dphi", "rms", "dc", "f_osc_hz", "amp_v", "c_diff_f", "q_max_c"}."""
    kicks = np.asarray(kicks, float)
    rise_r = zero_crossings(t_ref, vd_ref, "rise")
    fall_r = zero_crossings(t_ref, vd_ref, "fall")
    rise_k = zero_crossings(t_kick, vd_kick, "rise")
    fall_k = zero_crossings(t_kick, vd_kick, "fall")
    t_end = min(t_ref[-1], t_kick[-1])
    before = kicks[0] - spacing + KICK_SETTLE_S
    period = spacing / (KICK_PERIODS + 1.0 / kicks.size)
    if before < 0 or kicks[-1] + KICK_SETTLE_S + 3 * period > t_end:
        raise BlockError("the runs do not hold the windows before the first kick and after the last")
    f_osc = frequency(t_ref, vd_ref, before, t_end, min_cycles=8)
    ends = np.append(kicks[1:] - KICK_GUARD_S, t_end)
    starts = kicks + KICK_SETTLE_S
    shifts = []
    for t0, t1 in [(before, kicks[0] - KICK_GUARD_S)] + list(zip(starts, ends)):
        d = np.concatenate([_matched_shift(rise_r, rise_k, t0, t1, period),
                            _matched_shift(fall_r, fall_k, t0, t1, period)])
        if d.size < 2 * MIN_WINDOW_EDGES:
            raise BlockError(f"{d.size} zero crossings in the window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns, "
                             f"need {2 * MIN_WINDOW_EDGES}")
        shifts.append(float(np.mean(d)))
    shifts = np.array(shifts)
    dphi = -2 * np.pi * f_osc * np.diff(shifts)
    phase = []
    for tk in kicks:
        k = np.searchsorted(rise_r, tk)
        if k == 0 or k >= rise_r.size:
            raise BlockError("a kick has no reference crossing on each side")
        phase.append(2 * np.pi * (tk - rise_r[k - 1]) / (rise_r[k] - rise_r[k - 1]))
    phase = np.array(phase)
    gaps = np.diff(np.append(np.sort(phase % (2 * np.pi)), np.min(phase % (2 * np.pi)) + 2 * np.pi))
    if np.max(gaps) > MAX_GAP * 2 * np.pi / phase.size:
        raise BlockError(f"the kicks leave a gap of {np.max(gaps):.3f} rad in the cycle (their schedule's "
                         f"frequency is not the run's)")
    # the kick's own step in v_d, the kicked run against the reference delayed by the shift so far
    steps = []
    for tk, d in zip(kicks, shifts[:-1]):
        after, pre = tk + KICK_HALF, tk - KICK_HALF
        dv = (lagrange(t_kick, vd_kick, after)[0] - lagrange(t_ref, vd_ref, after - d)[0]) \
            - (lagrange(t_kick, vd_kick, pre)[0] - lagrange(t_ref, vd_ref, pre - d)[0])
        steps.append(dv)
    step = float(np.mean(steps))
    if not step > 0:
        raise BlockError(f"the kicks' mean step in v_d is {step:.3g} V: not a charge into the tank")
    c_diff = q / step
    amp = amplitude(t_ref, vd_ref, before, t_end)
    q_max = c_diff * amp
    gamma = dphi * q_max / q
    rms, dc = isf_stats(phase, gamma)
    return {"phase": phase.tolist(), "gamma": gamma.tolist(), "dphi": dphi.tolist(), "rms": rms, "dc": dc,
            "f_osc_hz": float(f_osc), "amp_v": amp, "c_diff_f": c_diff, "q_max_c": q_max}


# ------------------------------------------------------------------------------------------ noise

FLICKER_TAGS = ("_flicker", "_1overf", "1/f noise")


def device_path(entry):
    """The instance path of a device's total noise entry: onoise_n.PATH.MODEL (OSDI), onoise_r.PATH
    (a built-in element inside a subcircuit), onoise_NAME (a top-level one)."""
    body = entry[len("onoise_"):]
    parts = body.split(".")
    if len(parts) == 1:
        return body.lower()
    if parts[0] == "n" and len(parts) >= 3:
        return ".".join(parts[1:-1]).lower()
    return ".".join(parts[1:]).lower()


def noise_entries(names):
    """The component entries of a noise plot: {column: (device path, flicker?)}; each device's total,
    the spectrum and the input-referred entries left out."""
    comps = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    srt = sorted(comps)
    totals = set()
    for k, a in enumerate(srt):
        for b in srt[k + 1:]:
            if not b.startswith(a):
                break
            if b.startswith(a + "_"):
                totals.add(a)
                break
    out = {}
    for k, n in enumerate(names):
        if n not in comps or n in totals:
            continue
        owners = [t for t in totals if n.startswith(t + "_")]
        owner = max(owners, key=len) if owners else n
        out[k] = (device_path(owner), any(tag in n for tag in FLICKER_TAGS))
    if not out:
        raise BlockError("the noise plot holds no device entries")
    return out


def read_noise(path, freqs):
    """Per device of a .noise raw file at FREQS (checked): {path: {"white": [S at each f], "k": flicker
    at FREQS[0] times FREQS[0]}}."""
    plot, names, data = read_raw_ascii(path)
    if "Noise Spectral Density" not in plot:
        raise BlockError(f"{path}: plot {plot!r} is not a noise spectrum")
    if names[0] != "frequency" or data.shape[0] != len(freqs) or not np.allclose(data[:, 0], freqs, rtol=1e-6):
        raise BlockError(f"{path}: frequencies {data[:, 0] if data.ndim == 2 else data}, expected {freqs}")
    devs = {}
    for k, (dev, flick) in noise_entries(names).items():
        d = devs.setdefault(dev, {"white": np.zeros(len(freqs)), "k": 0.0})
        if np.any(data[:, k] < 0):
            raise BlockError(f"{path}: negative noise density in {names[k]}")
        if flick:
            d["k"] += float(data[0, k] * freqs[0])
        else:
            d["white"] += data[:, k]
    return devs


def c_norm(q_max):
    return 1.0 / (4 * np.pi ** 2 * q_max ** 2)


def c2_cyclo(gamma_at, s_white, q_max):
    """c2 of a cyclostationary white source: < Gamma(x)^2 S_w(x) > / (4 pi^2 q_max^2), phases uniform."""
    g, s = np.asarray(gamma_at, float), np.asarray(s_white, float)
    return float(np.mean(g ** 2 * s)) * c_norm(q_max)


def c3_cyclo(gamma_at, a_devices, q_max):
    """c3 of flicker sources, one per device (uncorrelated): sum_k < Gamma(x) a_k(x) >^2 / (4 pi^2 q_max^2)."""
    g = np.asarray(gamma_at, float)
    return float(sum(np.mean(g * np.asarray(a, float)) ** 2 for a in a_devices)) * c_norm(q_max)


def c2_stationary(coef, mean_square, s_harm, q_max):
    """c2 of a stationary source whose white density at n f_osc is S_HARM[n] (n = 0: at low offset):
    (|G_0|^2 S_0 + 2 sum_n>=1 |G_n|^2 S_n + the rest of Gamma_rms^2 at the last S) / (4 pi^2 q_max^2)."""
    s = np.asarray(s_harm, float)
    n = min(len(coef), s.size)
    p = np.abs(np.asarray(coef[:n])) ** 2
    power = p[0] * s[0] + 2 * np.sum(p[1:] * s[1:n])
    rest = mean_square - p[0] - 2 * np.sum(p[1:])
    return float(power + max(rest, 0.0) * s[n - 1]) * c_norm(q_max)


def s_phi(c2, c3, f):
    """One-sided phase noise S_phi(f) = c2 / f^2 + c3 / f^3 (rad^2/Hz)."""
    f = np.asarray(f, float)
    return c2 / f ** 2 + c3 / f ** 3


def l_dbc(c2, c3, f):
    """L(f) = S_phi / 2 in dBc/Hz."""
    return 10 * np.log10(s_phi(c2, c3, f) / 2)


def hajimiri_l(gamma_rms, s_i, q_max, f):
    """Hajimiri's L(f) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi f)^2), as a ratio (not dB)."""
    return gamma_rms ** 2 * s_i / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)


# ------------------------------------------------------------------------------------------ measure

BUF_INSTANCES = ("xbuf", "xlc", "xlcb")
PROBE_CELL = "vco_core"        # the devices whose flicker sign is probed (the others are bounded)


def device_class(plan, dev):
    """The class of a device path of the forced decks (None: the noise input's dummy)."""
    top = dev.split(".")[0]
    if dev in plan.classes:
        return plan.classes[dev]
    if top == "xcl":
        return "vco.coil"
    if top in BUF_INSTANCES:
        return "vco.buf"
    if dev == "rdum":
        return None
    for inst, cell, _ in plan.insts:
        if inst == top and cell in NOISY_CELLS and NOISY_CELLS[cell]:
            return NOISY_CELLS[cell]
    raise BlockError(f"noise entry of {dev}: not a device of the VCO's classes")


def combine(isf, states_phase, per_phase, signs, coil_lf, coil_h, q_max, classify):
    """Each class's c2 and c3 (module docstring, Combination).

    ISF: {"phase", "gamma"}; STATES_PHASE: the noise phases (radians, uniform); PER_PHASE: for each
    phase {device: {"white": [S at F_LF, S at f_osc], "k": K}}; SIGNS: {device: [sign at each phase]} for
    the probed devices; COIL_LF ({device: {"white": [S at F_LF, S at f_osc]}}), COIL_H ({device:
    {"white": [S at n f_osc, n = 1..]}}). Returns ({class: {"c2", "c3", "c3_bound"}}, detail)."""
    g = isf_at(isf["phase"], isf["gamma"], states_phase)
    coef, mean_sq = isf_fourier(isf["phase"], isf["gamma"], N_HARM)
    devices = sorted(per_phase[0])
    for ph in per_phase:
        if sorted(ph) != devices:
            raise BlockError("the phases' noise plots hold different devices")
    out = {c: {"c2": 0.0, "c3": 0.0, "c3_bound": 0.0} for c in CLASSES + EXTRA_CLASSES}
    detail = {}
    for dev in devices:
        cls = classify(dev)
        if cls is None or cls == "vco.coil":
            continue
        s_w = np.array([ph[dev]["white"][1] for ph in per_phase])
        k = np.array([ph[dev]["k"] for ph in per_phase])
        if cls == "vco.buf":
            s_lf = float(np.mean([ph[dev]["white"][0] for ph in per_phase]))
            c2 = c2_stationary(coef, mean_sq, [s_lf, float(np.mean(s_w))], q_max)
            c3 = abs(coef[0]) ** 2 * float(np.mean(k)) * c_norm(q_max)
            bound = 0.0
        else:
            c2 = c2_cyclo(g, s_w, q_max)
            if dev in signs:
                c3 = c3_cyclo(g, [np.asarray(signs[dev], float) * np.sqrt(k)], q_max)
                bound = 0.0
            else:
                c3 = float(np.mean(np.abs(g) * np.sqrt(k))) ** 2 * c_norm(q_max)
                bound = c3
        out[cls]["c2"] += c2
        out[cls]["c3"] += c3
        out[cls]["c3_bound"] += bound
        detail[dev] = {"class": cls, "c2": c2, "c3": c3}
    coil_devs = sorted(d for d in coil_h if classify(d) == "vco.coil")
    if not coil_devs or sorted(d for d in coil_lf if classify(d) == "vco.coil") != coil_devs:
        raise BlockError("the coil's noise runs hold no coil devices, or different ones")
    for dev in coil_devs:
        s = [coil_lf[dev]["white"][0]] + list(coil_h[dev]["white"])
        if not np.isclose(coil_lf[dev]["white"][1], coil_h[dev]["white"][0], rtol=1e-6, atol=0):
            raise BlockError(f"the coil's two noise runs differ at f_osc for {dev}")
        c2 = c2_stationary(coef, mean_sq, s, q_max)
        out["vco.coil"]["c2"] += c2
        detail[dev] = {"class": "vco.coil", "c2": c2, "c3": 0.0}
    return out, detail


def gate_referred_k(k_tank, h_gate):
    """A device's gate-referred flicker K_vg (V^2) from its flicker into the tank at each phase, K_tank(x)
    (A^2), and its gate probe's transfer H(x) (A/V): the least-squares K_vg of K_tank = K_vg H^2 (a
    gate-referred flicker the same over the cycle)."""
    k, h = np.asarray(k_tank, float), np.asarray(h_gate, float)
    den = float(np.sum(h ** 4))
    if not den > 0:
        raise BlockError("the gate probe's transfer is zero at every phase")
    return float(np.sum(k * h ** 2) / den)


def kvb_from_isf(isf, phases, h_vb, q_max):
    """d f / d v(vbtail) from the ISF: the tail gate's transfer H(x) to the differential tank current
    (.ac at F_LF at each phase) through the ISF, <Gamma H> / (2 pi q_max): a cross-check of the
    push runs (and of the signs of the ISF and the probes)."""
    g = isf_at(isf["phase"], isf["gamma"], phases)
    return float(np.mean(g * np.asarray(h_vb, float)) / (2 * np.pi * q_max))


def pair_pushed(plan):
    """The pair device whose gate the pair's push runs offset: the first of the pair class."""
    pair = [d for d, c in plan.classes.items() if c == "vco.pair"]
    if len(pair) != 2:
        raise BlockError(f"the pair class holds {pair}, need two devices")
    return pair[0]


def push_flicker(k_phase, h_phase, kpush):
    """A device's flicker through a pushed sensitivity: (K_vg, c3 = kpush^2 K_vg) from its flicker into
    the tank K(x) and its gate transfer H(x) at each phase."""
    k_vg = gate_referred_k(k_phase, h_phase)
    return k_vg, kpush ** 2 * k_vg


def evaluate(path, plan, states, f_state, kicks, spacing, probed):
    """The figures from the runs' files (PATH(name, file)): {"isf", "classes", "detail", "f_push", "kvb",
    "kvb_isf"}."""
    tr, wr = read_wave(path("vn_isf_ref", "wave.txt"), ["outp", "outn"])
    tk, wk = read_wave(path("vn_isf_kick", "wave.txt"), ["outp", "outn"])
    isf = extract_isf(tr, wr["outp"] - wr["outn"], tk, wk["outp"] - wk["outn"], kicks, spacing, KICK_Q)
    t_state = SETTLE_S + STATE_WINDOW_S
    f_push = {}
    for name in ("vn_push_hi", "vn_push_lo"):
        tp, wp = read_wave(path(name, "wave.txt"), ["outp", "outn"])
        f_push[name] = frequency(tp, wp["outp"] - wp["outn"], SETTLE_S, t_state)
    kvb = (f_push["vn_push_hi"] - f_push["vn_push_lo"]) / (2 * VB_STEP)
    sec = split_marked(read_printed(path("vn_noise", "ops.txt")), "@@phase")
    for m, st in enumerate(states):
        for net, tnode in plan.forced:
            v = printed(sec.get(str(m), ""), f"v({net})")
            if abs(v - st[tnode]) > NODE_TOL_V:
                raise BlockError(f"phase {m}: {net} at {v:.6f} V freed, {st[tnode]:.6f} V forced")
    freqs = [F_LF, f_state]
    n_ph = len(states)
    per_phase = [read_noise(path("vn_noise", f"noise_{m}.raw"), freqs) for m in range(n_ph)]
    coil_lf = read_noise(path("vn_noise", "coil_lf.raw"), freqs)
    coil_h = read_noise(path("vn_noise", "coil_h.raw"), [n * f_state for n in range(1, N_HARM + 1)])
    psec = split_marked(read_printed(path("vn_probe", "probe.txt")), "@@probe")
    signs = {d: [float(np.sign(printed(psec.get(f"{m}:{d}", ""), "hre"))) for m in range(n_ph)] for d in probed}
    q_max = isf["q_max_c"]
    phases = 2 * np.pi * np.arange(n_ph) / n_ph
    classes, detail = combine(isf, phases, per_phase, signs, coil_lf, coil_h, q_max,
                              lambda d: device_class(plan, d))
    h_vb = [printed(psec.get(f"{m}:vbtail", ""), "hre") for m in range(n_ph)]
    kvb_isf = kvb_from_isf(isf, phases, h_vb, q_max)
    # a device's flicker is a fluctuation at its gate; a pushed gate carries it with every path to the
    # frequency (the amplitude, bias-dependent capacitances), which a current into the tank at a frozen
    # state does not: the tail's through kvbtail, the pair's through its own push runs (one device
    # pushed, the other its mirror image); each class keeps the larger of that and its ISF figure
    for name in ("vn_pair_hi", "vn_pair_lo"):
        tp, wp = read_wave(path(name, "wave.txt"), ["outp", "outn"])
        f_push[name] = frequency(tp, wp["outp"] - wp["outn"], SETTLE_S, t_state)
    kpair = (f_push["vn_pair_hi"] - f_push["vn_pair_lo"]) / (2 * VB_STEP)
    push = {}
    for dev in probed:
        cls = plan.classes[dev]
        kp = {"vco.tail": kvb, "vco.pair": kpair}.get(cls)
        if kp is None:
            continue
        h = [printed(psec.get(f"{m}:{dev}", ""), "hre") for m in range(n_ph)]
        k_vg, c3 = push_flicker([ph[dev]["k"] for ph in per_phase], h, kp)
        push[dev] = {"class": cls, "k_vg_v2": k_vg, "kpush_hz_per_v": kp, "c3_push": c3, "c3_isf": detail[dev]["c3"]}
    for cls in ("vco.tail", "vco.pair"):
        c = classes[cls]
        c["c3_isf"] = c["c3"]
        c["c3_push"] = sum(p["c3_push"] for p in push.values() if p["class"] == cls)
        c["c3"] = max(c["c3_isf"], c["c3_push"])
    return {"isf": isf, "classes": classes, "detail": detail, "f_push": f_push, "kvb": kvb, "kvb_isf": kvb_isf,
            "kpair": kpair, "push": push}


def _check_args(vdd, temp_c, band, fine, vtune, nband, nfine):
    for name, v in (("vdd", vdd), ("temp_c", temp_c), ("vtune", vtune)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise BlockError(f"{name} = {v!r} is not a number")
    for name, v in (("band", band), ("fine", fine), ("nband", nband), ("nfine", nfine)):
        if not isinstance(v, (int, np.integer)):
            raise BlockError(f"{name} = {v!r} is not a whole number")
    if not 0 < vtune < vdd:
        raise BlockError(f"vtune {vtune} V lies outside 0..vdd")


def as_file(runner, value, name):
    """HEADER or NETLIST as a file: a path to one, or (a text of several lines) written into the
    runner's folder as NAME."""
    if isinstance(value, str) and "\n" in value:
        path = Path(runner.rundir) / name
        path.write_text(value)
        return path.resolve()
    path = Path(value).resolve()
    if not path.is_file():
        raise BlockError(f"no file {path}")
    return path


def measure(runner, header, netlist, vdd, temp_c, band, fine, vtune, nband, nfine):
    """The VCO's phase noise by class at (BAND, FINE, VTUNE): the interface's dict (module docstring).
    HEADER and NETLIST: paths to $SIGNOFF_HEADER and $SIGNOFF_NETLIST's files (or their texts).
    Runs go through RUNNER, at most MAX_SIDE_BY_SIDE of them queued or running at once."""
    started = time.time()
    _check_args(vdd, temp_c, band, fine, vtune, nband, nfine)
    if not getattr(runner, "strict", False):
        raise BlockError("the VCO noise decks need a strict Runner (an operating point fallback fails a deck)")
    header, netlist = (as_file(runner, x, name) for x, name in ((header, "vn_header.spice"), (netlist, "vn_cells.spice")))
    plan = Plan(header, netlist, vdd, temp_c, band, fine, vtune, nband, nfine)
    active = []

    def submit(name, text, outputs=(), **how):
        """runner.submit with at most MAX_SIDE_BY_SIDE of this function's runs queued or running: the
        oldest is waited for first. HOW: the Runner's start_text or start (a strict Runner runs each
        deck after its start run unless start=False)."""
        while len([f for f in active if not f.done()]) >= MAX_SIDE_BY_SIDE:
            next(f for f in active if not f.done()).result()
        fut = runner.submit(name, text, outputs, **how)
        active.append(fut)
        return fut

    f_guess = 3.6e9
    step0 = step = 1 / (STEPS_PER_CYCLE * f_guess)
    t_state = SETTLE_S + STATE_WINDOW_S
    nodes = plan.state_nodes()
    # 1. state and pushes (two side by side), then the kicks' schedule from the state's frequency
    runs = {}
    state = submit("vn_state", plan.tran_deck("VCO noise: state", t_state, step, save=nodes + ["ivt"]), ("wave.txt",))
    push_hi = submit("vn_push_hi", plan.tran_deck("VCO noise: tail gate +", t_state, step, vb_offset=VB_STEP),
                            ("wave.txt",))
    state.result()
    t, w = read_wave(runner.path("vn_state", "wave.txt"), nodes + ["ivt"])
    i_base = w.pop("ivt")
    vd = w["outp"] - w["outn"]
    f_state = frequency(t, vd, SETTLE_S, t_state)
    step = 1 / (STEPS_PER_CYCLE * f_state)
    kicks, spacing = kick_times(f_state, SETTLE_S)
    t_isf = kicks[-1] + spacing
    amp = KICK_Q / KICK_HALF
    # the kick run and its reference start from one start run's deck (the reference's), so that both reach
    # the same operating point and take the same time steps until the first kick
    ref_text = plan.tran_deck("VCO noise: ISF reference", t_isf, step, extra=[f"iisf outn outp {kick_pwl(kicks, 0.0)}"])
    kick = submit("vn_isf_kick", plan.tran_deck("VCO noise: ISF kicks", t_isf, step,
                                                extra=[f"iisf outn outp {kick_pwl(kicks, amp)}"]), ("wave.txt",),
                  start_text=ref_text)
    ref = submit("vn_isf_ref", ref_text, ("wave.txt",))
    # 3. the cycle's forced states, from the state run (queued behind the ISF runs): every forced node
    # held, so each operating point is Newton's own (no start run)
    states = cycle_states(t, w, N_PHASES, t_state)
    push_lo = submit("vn_push_lo", plan.tran_deck("VCO noise: tail gate -", t_state, step0,
                                                         vb_offset=-VB_STEP), ("wave.txt",))
    noise_files = [f"noise_{m}.raw" for m in range(N_PHASES)] + ["coil_lf.raw", "coil_h.raw", "ops.txt"]
    noise = submit("vn_noise", plan.forced_deck(states, f_state), noise_files, start=False)
    probed = [d for d, c in plan.classes.items() if d.split(".")[0] in
              [i for i, cell, _ in plan.insts if cell == PROBE_CELL]]
    probe = submit("vn_probe", plan.forced_deck(states, f_state, probes=probed + ["vbtail"]), ("probe.txt",), start=False)
    # the pair's own pushing: one pair device's gate offset by +-VB_STEP (the other is its mirror image)
    pushed = pair_pushed(plan)
    pair_runs = [submit(name, plan.tran_deck(f"VCO noise: {pushed} gate {sign:+g}", t_state, step0,
                                             gate_offsets={pushed: sign * VB_STEP}), ("wave.txt",))
                 for name, sign in (("vn_pair_hi", 1.0), ("vn_pair_lo", -1.0))]
    # the supply's pushing: vdda (the VCO's and the bias cell's supply) offset by +-VB_STEP; the mean load
    # on vtune: the state run's deck with a sine on vtune, against the state run itself
    supply_runs = [submit(name, plan.tran_deck(f"VCO noise: vdda {sign:+g}", t_state, step0, vdda_offset=sign * VB_STEP),
                          ("wave.txt",)) for name, sign in (("vn_vdda_hi", 1.0), ("vn_vdda_lo", -1.0))]
    load_run = submit("vn_vtune_load", plan.tran_deck("VCO noise: vtune load", t_state, step0, save=["outp", "outn", "ivt"],
                                                      vtune_sine=VT_SINE_AMP), ("wave.txt",))
    # readings
    for fut in (kick, ref, push_hi, push_lo, *pair_runs, *supply_runs, load_run):
        fut.result()
    noise.result(), probe.result()
    ev = evaluate(runner.path, plan, states, f_state, kicks, spacing, probed)
    f_vdda = {}
    for name in ("vn_vdda_hi", "vn_vdda_lo"):
        tp, wp = read_wave(runner.path(name, "wave.txt"), ["outp", "outn"])
        f_vdda[name] = frequency(tp, wp["outp"] - wp["outn"], SETTLE_S, t_state)
    ev["kvdda"] = pushing(f_vdda["vn_vdda_hi"], f_vdda["vn_vdda_lo"], VB_STEP)
    ev["f_push"].update(f_vdda)
    tl, wl = read_wave(runner.path("vn_vtune_load", "wave.txt"), ["outp", "outn", "ivt"])
    ev["c_vtune"] = vtune_load(tl, wl["ivt"], t, i_base, VT_SINE_AMP, VT_SINE_HZ, SETTLE_S, t_state)
    op = {"band": int(band), "fine": int(fine), "vtune": float(vtune), "temp_c": float(temp_c), "vdd": float(vdd)}
    runs = {k: runner.seconds.get(k) for k in runner.seconds if k.startswith("vn_")}
    return result_dict(ev, f_state, op, time.time() - started, runs)


def result_dict(ev, f_state, op, seconds, runs):
    """The interface's dict (and the extra figures) from evaluate()'s readings."""
    isf, classes = ev["isf"], ev["classes"]
    order = np.argsort(isf["phase"])              # phases ascending (radians from a rising zero crossing)
    return {"f_osc_hz": isf["f_osc_hz"],
            "isf": {"phase": [isf["phase"][k] for k in order], "gamma": [isf["gamma"][k] for k in order],
                    "rms": isf["rms"], "dc": isf["dc"]},
            "sources": {c: {"c2": classes[c]["c2"], "c3": classes[c]["c3"]} for c in CLASSES + EXTRA_CLASSES},
            "kvbtail_hz_per_v": float(ev["kvb"]),
            "kvdda_hz_per_v": float(ev["kvdda"]), "vtune_load_f": float(ev["c_vtune"]),
            "seconds": round(seconds, 1),
            "q_max_c": isf["q_max_c"], "amp_v": isf["amp_v"], "c_diff_f": isf["c_diff_f"], "f_state_hz": f_state,
            "c3_bound": {c: classes[c]["c3_bound"] for c in CLASSES + EXTRA_CLASSES},
            "push_hz": ev["f_push"], "kvbtail_isf_hz_per_v": ev["kvb_isf"], "devices": ev["detail"],
            "kpair_hz_per_v": ev["kpair"],
            "flicker_push": {**{c: {"c3_isf": classes[c]["c3_isf"], "c3_push": classes[c]["c3_push"]}
                                for c in ("vco.pair", "vco.tail")}, "devices": ev["push"]},
            "operating_point": op, "run_seconds": runs}


# ------------------------------------------------------------------------------------------ command line

OFFSETS_HZ = (1e5, 1e6, 1e7)


def report(result):
    """The figures of a result as text lines: f_osc, the ISF, q_max, kvbtail, each class's c2, c3 and
    L(f) at OFFSETS_HZ, and the total."""
    lines = [f"f_osc_hz = {result['f_osc_hz']:.6e}",
             f"isf_rms = {result['isf']['rms']:.4f}", f"isf_dc = {result['isf']['dc']:+.4f}",
             f"isf_kicks = {len(result['isf']['gamma'])}",
             f"q_max_c = {result['q_max_c']:.4e}  (amplitude {result['amp_v']:.4f} V differential, "
             f"C_d {result['c_diff_f'] * 1e12:.4f} pF)",
             f"kvbtail_hz_per_v = {result['kvbtail_hz_per_v']:.4e}  (through the ISF: "
             f"{result['kvbtail_isf_hz_per_v']:.4e})",
             f"kpair_hz_per_v = {result['kpair_hz_per_v']:.4e}  (one pair device's gate pushed)",
             f"kvdda_hz_per_v = {result['kvdda_hz_per_v']:.4e}  (vdda of the VCO and the bias cell pushed)",
             f"vtune_load_f = {result['vtune_load_f']:.4e}  (the oscillating VCO's mean load on vtune)",
             *(f"{c} flicker c3: through the ISF {result['flicker_push'][c]['c3_isf']:.4e}, pushed "
               f"{result['flicker_push'][c]['c3_push']:.4e} (the larger kept)" for c in ("vco.pair", "vco.tail")),
             f"seconds = {result['seconds']:.1f}"]
    head = "class          c2 (rad2 Hz)   c3 (rad2 Hz2)  " + "  ".join(f"L({f / 1e6:g} MHz)" for f in OFFSETS_HZ)
    lines.append(head)
    c2t = c3t = 0.0
    for name, src in result["sources"].items():
        c2t += src["c2"]
        c3t += src["c3"]
        ls = "  ".join(f"{l_dbc(src['c2'], src['c3'], f):11.2f}" if src["c2"] + src["c3"] > 0 else f"{'-inf':>11}"
                       for f in OFFSETS_HZ)
        lines.append(f"{name:14s} {src['c2']:.4e}     {src['c3']:.4e}      {ls}")
    ls = "  ".join(f"{l_dbc(c2t, c3t, f):11.2f}" for f in OFFSETS_HZ)
    lines.append(f"{'total':14s} {c2t:.4e}     {c3t:.4e}      {ls}")
    return lines


def main(argv=None):
    """python3 tools/vco_noise.py CORNER RUNDIR [--params PARAMS.json] [--band B --vtune V] [--fine F]
    [--jobs J]: the operating point from PARAMS (pick_preset at N = 24.0, 3.6 GHz) or as given (fine
    default the middle code); without either, model/blocks.py's measure() at the corner's temperature
    alone (RUNDIR/blocks) gives the params first. Writes RUNDIR/vco_noise.json and prints the figures."""
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--params")
    ap.add_argument("--band", type=int)
    ap.add_argument("--vtune", type=float)
    ap.add_argument("--fine", type=int)
    ap.add_argument("--jobs", type=int, default=MAX_SIDE_BY_SIDE)
    ap.add_argument("--temp", type=float, help="temperature other than the corner's (sim.prepare's temp)")
    args = ap.parse_args(argv)
    import sim
    import pll_model as pm
    rundir = Path(args.rundir)
    sim.prepare(args.corner, rundir, temp=args.temp)
    vdd = float(sim.corner(args.corner)["vdd"])
    header, cells = rundir / "header.spice", rundir / "cells.spice"
    temp = blocks.header_temp(header.read_text())
    ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    nband, nfine = blocks.bus_width(ports, "band"), blocks.bus_width(ports, "fine")
    if args.band is not None or args.vtune is not None:
        if args.band is None or args.vtune is None:
            raise SystemExit("--band and --vtune go together")
        pre = {"band": args.band, "vtune": args.vtune, "fine": 2 ** (nfine - 1) if args.fine is None else args.fine}
    else:
        if args.params:
            params = json.loads(Path(args.params).read_text())
        else:
            params = blocks.measure(header, cells, rundir / "blocks", args.corner, vdd, other_temps=False,
                                    div=False, jobs=args.jobs)
            (rundir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        pre = pm.pick_preset(params, 24.0, temp_c=temp)
        if args.fine is not None:
            pre["fine"] = args.fine
    with blocks.Runner(rundir / "runs", args.jobs, strict=True) as runner:
        result = measure(runner, header, cells, vdd, temp, pre["band"], pre["fine"], pre["vtune"], nband, nfine)
    (rundir / "vco_noise.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    print(f"corner {args.corner}, {temp:g} C, band {pre['band']}, fine {pre['fine']}, vtune {pre['vtune']:.4f} V")
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
