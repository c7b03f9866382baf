"""The output clock's jitter, a model estimate (from .noise and simulated sensitivities): each noise
source measured at the slow corner, carried to the output through the loop's transfer functions at
one operating point, summed and integrated.

    op = operating_point(params)                       the loop at N = 24.0 (3.6 GHz)
    result = combine(params, vco, loop, op=op)         vco, loop: the dicts of tools/vco_noise.py and
                                                       tools/loop_noise.py (their measure())
    result = estimate(params, header, netlist, rundir, vdd)   both measurements, then combine()

Units: SI. Phase noise is the one-sided S_phi(f) of the output clock in rad^2/Hz (L(f) = S_phi / 2,
dBc/Hz = 10 log10(S_phi / 2)); current noise A^2/Hz, voltage noise V^2/Hz; every spectrum one-sided.

The operating point (operating_point)
    pll_model.pick_preset(params, 24.0) gives the band, fine (its middle code) and vtune where that
    band reaches N f_ref = 3.6 GHz, the middle of the output range; the pump code is that band's in the
    logic's band-to-icp reset table (logic_twin.ICP_TABLE). pll_model.linear_view gives there the
    local VCO gain kvco = df/dvtune (Hz/V) and the pump's DC current (i_up + i_dn) / 2 at vtune; Icp,
    the detector-and-pump gain, is that times the model bench's in-lock slope ratio (the measured
    charge table's slope averaged over the pin offsets of the loop in lock with the modulator running,
    model/bench.py lock_slope, at N = 24.3; bench.jitter_figures passes it); the filter's values are
    the corner's measured R1, C1, C2, R3, C3.

The loop (model/loop_design.py)
    G(s) = (Icp / 2 pi) Z(s) Kv / (N s),   Kv = 2 pi kvco,   Z(s) the lpf network's vtune / Icp,
    with the filter as the loop loads it (loaded_op, loop_design.with_loads): C1 + c_in, C3 + c_vtune,
    c_in the idle pump's output and its wire, c_vtune the oscillating VCO's mean load on vtune
    (tools/vco_noise.py) plus the window monitor's input and vtune's wire (tools/loop_noise.py); the
    operating point's fc, pm and bw are recomputed there (the cell's own kept as *_cell),
    HP(f) = |1 / (1 + G(j 2 pi f))|^2      (a source at the VCO: high-passed by the loop),
    LP(f) = |G / (1 + G)|^2 = |H / N|^2    (a source at the detector: low-passed).

Each source to the output's S_phi(f)
    VCO devices (vco.pair, vco.tail, vco.varactor, vco.banks, vco.coil), free running:
        S_phi_vco = c2 / f^2 + c3 / f^3  (tools/vco_noise.py: c2 from the white sources through the
        impulse sensitivity's rms, c3 from flicker through its dc),   S_phi_out = S_phi_vco HP.
    The bias cell on vbtail (vbtail_bias): the tail line's pushing kvbtail (Hz/V, simulated) turns
        its voltage noise S_v into frequency noise kvbtail^2 S_v (Hz^2/Hz):
        S_phi_vco = kvbtail^2 S_v / f^2,   S_phi_out = S_phi_vco HP.
    The filter's resistors on vtune (lpf), the pump idle on its input:
        S_phi_out = kvco^2 S_v / f^2 HP.
    The supply (supply_vdda): the VCO's and the bias cell's supply vdda pushed (kvdda, Hz/V, simulated:
        frequency against vdda at the operating point) at the IP's stated supply noise density
        SUPPLY_NOISE_V_RTHZ, white:   S_phi_out = kvdda^2 SUPPLY_NOISE_V_RTHZ^2 / f^2 HP.
    The pump's current (pump_cp: the pump's devices, pump_bias: the bias cell's devices that feed
        it), S_phi_out = S_i (2 pi N / Icp)^2 LP (a current i at the pump is a detector phase of
        2 pi i / Icp rad, N times that at the output), S_i weighted by the source's class (gate_weight):
        S_i = duty W_on + duty^2 (B_on + F_on) + (1 - duty) S_off.
        W_on, B_on, F_on: the on-state noise (up and dn both on) by class, as tools/loop_noise.py
        splits it device by device from each device's own white spectrum at the pump's output:
        W_on the white noise of the devices whose noise is white beyond f_ref / 2 (the output
        devices, the switches: they conduct only in the detector's window, so the window's share
        duty of a white noise reaches the loop band), B_on the white noise of the devices band-limited
        far below the reference rate (the mirror diodes and units behind the pump's decaps, the bias
        cell: near 12 MHz at slow; frozen over the window, such a noise passes through the window's
        mean, duty, as an amplitude: duty^2 in power), F_on every device's flicker (slow: duty^2 too).
        S_off: the idle state's noise (both switches off), weighted by its share (1 - duty); its
        band-limited part would take (1 - duty)^2, so that is an upper bound (under 2e-5 of the on
        state's at 1 MHz at slow).
    The divider's and the detector's own devices (div, pfd): a white time error of sigma rms a
        reference cycle, sampled at f_ref: one-sided S_te = 2 sigma^2 / f_ref (s^2/Hz, f < f_ref/2),
        S_phi_out = (2 pi f_out)^2 S_te LP.
    The modulator (mash, modulator_psd): the MASH 1-1-1's share, taken from the model's own in-lock
        run on the measured detector-and-pump charge table (params' pump.charge_table, model/blocks.py's
        item 2b; a params dict without one, or with a garbled one, fails the estimate): pll_model's
        LoopModel (the same model the bench's cold start and frac_spur run, whose detector and pump
        deliver the table's charge) at the registers' reset ratio N = 24 + 314573 / 2^20, from its
        preset at that N (pll_model.pick_preset: band, fine mid, the vtune where the band reaches
        N f_ref, on every filter node; the pump code the band's in the logic's band-to-icp reset table),
        as the bench's duty, lock_slope, fine step and spur runs take it; MOD_SETTLE reference periods
        (16384, 109 us) to settle, then the output time error TE (pll_model's: the output's edge time
        minus an ideal clock's at N f_ref) at each of the next MOD_CYCLES reference edges (2^20, 7.0 ms;
        the record starts at reference edge MOD_SETTLE + 1). The run is noiseless but for the
        modulator, so that TE is the MASH's share with all that the loop does to it: the detector's
        curve, its bend near zero, the nominal pump's up/down mismatch, the filter and the VCO's
        curve. Its one-sided PSD by welch_psd (periodic Hann, MOD_SEGMENT = 2^16 samples, half a
        segment overlap, each segment's mean removed; 2.29 kHz bins, 31 segments), on the offset grid
        by on_grid (mirrored above f_ref / 2: the record holds nothing beyond it), and
            S_phi_out = (2 pi f_out)^2 S_TE,
        f_out the operating point's, so that the share is the TE's rms over the band; it is already the
        closed loop's output, so no transfer function is applied. The run with its settling took 2.3 s
        of one core at slow (`benches/loop.py model --corner slow`, commit e468c72; numba compiled) and
        3.7 s on the synthetic parameters of tests/test_model.py.
        The pump's mismatch samples (tools/loop_noise.py's pump_mismatch: the static phase error row's
        seeds, each sample's currents, up alone and down alone, at the operating point's vtune and at
        the drift window's two ends, beside the nominal circuit's) take one run each, the same run
        with that sample's pump (sample_scales, modulator_runs): the pump's up and down currents at
        the run's code, at every output voltage, scaled by the sample's I_up and I_dn over the
        nominal's at the level where the sample's |delta| is largest (delta = (I_up - I_dn) / Icp,
        Icp their mean; so the worst of the samples and levels, pump_mismatch.worst, is one of the
        runs), the table's residual r kept (pll_model's ChargeTable: the table less the nominal
        pump's own pulses), so that the detector's curve stays the table's and the pump's DC currents
        are the sample's. The modulator's share (the mash source and jitter_mash_ps) is the largest of
        the nominal run's and the samples' runs' (mash.bound names the run; mash.runs holds each run's
        share, its scale, the pump's mismatch at the run's vtune, delta_run, and its mean pair error):
        every sample of the row has its own run, so the share bounds the row's samples at the run's
        operating point, whatever the sign of their mismatch. It needs every sample: the share is not
        monotonic in the mismatch, since a sample's mismatch moves the lock point along the
        detector's bend (on the slow corner's saved measurements of the present circuits: the
        nominal 2.826 ps, the samples 2.807 to 2.915 ps, the largest that of seed 3, +1.2 % at the
        run's vtune; the largest |delta|, seed 10's -3.3 % at the window's upper end, 2.829 ps). The
        runs go side by side in the estimate's JOBS processes (estimate(); blocks.block_jobs() by
        default, as its measurements): the eleven runs at slow took 21 s in two processes on a
        machine shared with other simulations (2.5 to 4.7 s a run there). On a straight
        table through zero with a matched pump, a sample's run follows the linear fold theory: the
        pump's charge a cycle I (delta t_ov - dt + delta |dt| / 2) folds the MASH's wander at the
        detector e_k into the time error (delta / 2)(|e_k + e0| - mean), e0 = -delta (t_ov + mean |e| /
        2) the mean pair error, which adds in power to the linear loop's share (tests/test_noise.py).
    For comparison, not a source (mash_linear): the MASH's fb time error of the model's own ratio
        sequence (model/mash.py, bit-exact with the logic) through the linear loop at the operating
        point, S_phi_out = (2 pi f_out)^2 S_te LP (The MASH's sequence below): what the modulator's
        share would be with a detector-and-pump transfer that is a straight line of the operating
        point's gain.

The duty (locked_duty)
    duty = (overlap_s + mean |e|) f_ref: overlap_s the detector's overlap of up and dn (params'
    pump.overlap_s, measured), e the detector's phase error fb - ref of each pair in the model's
    locked run (pll_model.LoopModel at the bench's fraction below, from its preset, DUTY_SETTLE
    reference periods, then DUTY_CYCLES reference edges, each with its nearest fb edge:
    pll_model.nearest_phase_error).

The MASH's sequence (mash_time_error, mash_psd: mash_linear, and the tests' linear reference)
    The fraction is the bench's, the registers' reset ratio word N = 24 + 314573 / 2^20 (the ratio of
    the cold start, the drift run and the loop bench; at N = 24.0 the modulator's fraction is zero and
    it adds no noise). The divider's periods from reset are n_k = 24 + dn_{k-2} (mash.divide_ratios);
    the k-th fb edge's error against an ideal divider by the mean ratio is, in VCO cycles,
        x_k = sum_{j<k} n_j - k (24 + frac / 2^W)        (exact: integers, and k frac / 2^W),
    and as a time, te_k = x_k / f_out (a VCO cycle is one output period at the operating point). The
    first MASH_SKIP edges are dropped, then MASH_EDGES edges are kept. Its one-sided PSD by Welch:
    segments of MASH_SEGMENT samples, a periodic Hann window, half a segment overlap, each segment's
    mean removed, S(f_m) = 2 mean(|FFT(w x)|^2) / (f_ref sum w^2) (the DC bin not doubled), fixed and
    free of any randomness. On the offset grid (on_grid): each offset takes the mean of the bins in its
    cell (from the geometric midpoint to its lower neighbour to that to its upper one) where the cell
    holds two bins or more (from about 400 kHz up), else the linear interpolation between the two
    nearest bins (4.58 kHz apart: the grid's lowest offset, 10 kHz, lies above the first two bins,
    which sit in the window's DC lobe).
    The textbook shape it is tested against (tests/test_noise.py): a third-order MASH's divider phase,
    in rad of the VCO (2 pi a cycle), L(f) = (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4, the
    single-sideband L = S_phi / 2 of the one-sided S_phi = (2 pi)^2 S_x (S_x of x_k in cycles^2/Hz).

Above f_ref / 2 (the plot's 75 to 100 MHz; outside the integral)
    The detector acts once a reference period and its pulses are far shorter than a period: its
    sources are an impulse train into the loop, whose spectrum repeats with f_ref. The white ones
    (div, pfd) stay flat, and the modulator's (and mash_linear's) is mirrored, S_te(f) = S_te(f_ref - f).

The offset grid and the integral
    freq_grid(): 10 kHz to 100 MHz, 100 points a decade (f = 10^(4 + k/100), k = 0..400), and 75 MHz itself.
    The integral runs over the grid's points from 10 kHz to 75 MHz (389 points), S taken as a power
    law between neighbouring points, S = S_k (f / f_k)^a_k with a_k = ln(S_k+1 / S_k) / ln(f_k+1 / f_k),
    integrated exactly on each interval (so exact for a white, 1/f^2 or 1/f^3 spectrum; on an interval
    where S touches zero, the trapezoid in f). Then
        jitter = sqrt(integral of S_phi) / (2 pi f_out) = sqrt(2 integral of L) / (2 pi f_out),
    each source's share is sqrt(integral of its S_phi_out) / (2 pi f_out), and the total's integral is
    the sum of the sources' (so the shares' sum of squares is the total's square); the total curve's
    own integral must agree within 1e-3 (the power law between points is not linear in S).

Assumptions
    * The sources are uncorrelated: their S_phi add. (The bias cell's devices reach the output both
      through vbtail and through the pump's bias; their correlation is not modelled.)
    * For every source but the modulator the loop is linear and continuous in time at the operating
      point: valid for offsets below f_ref / 2, with the bandwidth (about 1.5 MHz) a hundredth of
      f_ref. The modulator's share is the model's edge-by-edge run, at N = 24.3 on the band and code
      its preset takes there (the other sources at N = 24.0 on the operating point's).
    * The pump's on-state noise, measured with up and dn both on, stands for the whole conducting
      share duty, also for the mean |e| during which only one of them conducts.
    * The pump's classes are the two ends of the window's action: a white noise over the window (d)
      and one frozen over it (d^2). A band-limited device with one pole at f_c also folds its noise
      near the window's harmonics into the band, about (pi^2 / 3)(f_c / f_ref)^2 of its d^2 (2% at
      12 MHz, the pump's mirrors at slow; 9% at the class's limit, a single pole at f_ref / 6, where
      its noise at f_ref / 2 is a tenth of its white level); a device with a higher corner counts as a
      window device, an upper bound. The window is taken as one width every period; its
      cycle-to-cycle change with the MASH's wander adds about var(d) / d^2 pi f_c / f_ref to a
      frozen source's d^2 (2% at slow). The window's edges are taken as sharp.
    * The modulator's share is that of the bench's fraction on the charge table as measured: the
      transfer of the detector and pump cycle by cycle, each cycle's charge a function of that
      pair's offset alone (pll_model's ChargeTable), at the corner's temperature and the table's
      code rows (another code scaled as ChargeTable.residual does); what the pump keeps from one
      cycle to the next is not in it.
    * A mismatch sample is carried as its DC currents' ratios to the nominal circuit's at one level,
      applied over the pump's whole output range, with the nominal table's residual: the sample's
      own detector curve is not measured. The ratios change little between the levels (under 0.07 %
      at slow), the pump's mismatch itself more (the nominal's from +1.2 % to -1.1 % over the drift
      window at slow): every run holds vtune where the loop locks at N = 24.3 from its preset, with
      the model's pump's mismatch there, so the share bounds the samples at that point, not wherever
      the loop could hold vtune in the window.
    * The supply term is the VCO's and the bias cell's DC pushing by vdda at a white density stated
      as the IP's requirement; the pump's and the divider's supply sensitivities are not in it.
    * The filter's node loads are small-signal capacitances at the loop's frequencies (F_LOAD of
      tools/loop_noise.py; the VCO's from a vtune sine in oscillation), taken as frequency-flat.
    * The VCO's phase noise is measured at its oscillation frequency f_osc (tools/vco_noise.py, at
      the operating point's band, fine and vtune), within F_OSC_TOL of f_out; it is used as measured.
    * Reference noise is excluded (the row's definition).
"""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_design as ld  # noqa: E402
import mash  # noqa: E402
import pll_model as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ESTIMATE = "model estimate (from .noise and simulated sensitivities)"
N_OP = 24.0                          # the operating point: 3.6 GHz, the middle of the output range
BAND_HZ = (10e3, 75e6)               # the row's integration band
GRID_DECADES = (4, 8)                # the offset grid: 10 kHz .. 100 MHz
GRID_PER_DECADE = 100
MASH_NINT, MASH_FRAC, MASH_W = 24, 314573, 20      # the registers' reset ratio word
MASH_SKIP = 4096                     # fb edges dropped after the modulator's reset
MASH_EDGES = 2 ** 23                 # fb edges kept: 56 ms of the divider at 150 MHz
MASH_SEGMENT = 2 ** 15               # Welch segment: 4.58 kHz bins, 511 segments averaged
DUTY_SETTLE = 6000                   # 40 us from the preset before the duty's record
DUTY_CYCLES = 2 ** 14                # reference periods of the duty's record
MOD_SETTLE = 2 ** 14                 # 109 us from the preset before the modulator's record
MOD_CYCLES = 2 ** 20                 # reference edges of the modulator's record: 7.0 ms
MOD_SEGMENT = 2 ** 16                # its Welch segment: 2.29 kHz bins, 31 segments averaged
F_OSC_TOL = 0.05                     # the VCO's noise run within 5% of f_out
VCO_SOURCES = ("vco.pair", "vco.tail", "vco.varactor", "vco.banks", "vco.coil")
LOOP_SPECTRA = {"pump_on": ("cp", "bias"), "pump_off": ("cp", "bias"), "lpf_vtune": ("lpf",), "vbtail": ("bias",)}
PUMP_CLASSES = ("window", "band", "flicker")   # the on state's parts (tools/loop_noise.py's device classes)
CLASS_SUM_TOL = 0.1                  # the classes' sum against the on state's total, at every offset
TIME_JITTER_MAX_S = 100e-12          # a per-cycle time jitter beyond this is not in seconds
C_LOAD_MAX = 100e-12                 # a node load beyond this is not a capacitance in farads
# The IP's requirement on its analog supply: vdda's noise density, white from 10 kHz to 75 MHz (the
# datasheet's operating conditions); the estimate carries the VCO's pushing by vdda at this density.
SUPPLY_NOISE_V_RTHZ = 20e-9


class NoiseError(ValueError):
    """A noise input that is missing or garbled, or an estimate that can't be made."""


# ------------------------------------------------------------------------------ grid and integral

def freq_grid():
    """The offset grid (Hz): 10^(4 + k/100) for k = 0..400, and BAND_HZ[1] (75 MHz) inserted."""
    k = np.arange(GRID_PER_DECADE * (GRID_DECADES[1] - GRID_DECADES[0]) + 1)
    f = 10.0 ** (GRID_DECADES[0] + k / GRID_PER_DECADE)
    return np.unique(np.concatenate([f, [BAND_HZ[0], BAND_HZ[1]]]))


def integrate(f, s, f_lo=BAND_HZ[0], f_hi=BAND_HZ[1]):
    """Integral of s over f_lo..f_hi, s taken as a power law between neighbouring grid points (exact for
    a white, 1/f^2 or 1/f^3 spectrum; linear in f on an interval where s touches zero); f_lo and f_hi
    must be grid points."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError("integrate: f and s must be 1-D arrays of one length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("integrate: the grid is not positive and ascending")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("integrate: the spectrum is not finite and non-negative")
    lo = np.nonzero(np.isclose(f, f_lo, rtol=1e-12, atol=0))[0]
    hi = np.nonzero(np.isclose(f, f_hi, rtol=1e-12, atol=0))[0]
    if lo.size != 1 or hi.size != 1 or hi[0] <= lo[0]:
        raise NoiseError(f"integrate: {f_lo:g} and {f_hi:g} Hz must be points of the grid, in that order")
    sel = slice(lo[0], hi[0] + 1)
    f0, f1, s0, s1 = f[sel][:-1], f[sel][1:], s[sel][:-1], s[sel][1:]
    r = np.log(f1 / f0)
    pos = (s0 > 0) & (s1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        b = np.where(pos, np.log(np.where(pos, s1 / s0, 1.0)) / r + 1, 0.0)     # exponent a + 1 of s ~ f^a
        law = np.where(np.abs(b * r) < 1e-12, s0 * f0 * r, s0 * f0 * np.expm1(b * r) / np.where(b == 0, 1.0, b))
    piece = np.where(pos, law, 0.5 * (s0 + s1) * (f1 - f0))
    return float(np.sum(piece))


def jitter_s(f, s_phi, f_out, f_lo=BAND_HZ[0], f_hi=BAND_HZ[1]):
    """rms jitter (s) of a one-sided S_phi (rad^2/Hz) over f_lo..f_hi: sqrt(integral) / (2 pi f_out)."""
    if not (math.isfinite(f_out) and f_out > 0):
        raise NoiseError(f"jitter: f_out = {f_out!r} is not a positive frequency")
    return math.sqrt(integrate(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f_out)


# ------------------------------------------------------------------------------- the loop at one point

def operating_point(params, icp_table=None, n_ratio=N_OP, gain_ratio=1.0):
    """The loop at N = n_ratio: band, fine, vtune (pick_preset), pump code (the table's for the band),
    kvco and Icp (linear_view), the lpf cell's values and its fc, pm, bw (the cell alone: loaded_op
    adds the loads measured at this point); f_out = N f_ref. GAIN_RATIO: the detector-and-pump gain
    as a multiple of the DC currents (i_up + i_dn)/2 (the model bench's in-lock slope ratio): icp_a is
    the DC mean times it (icp_dc_a the DC mean), and fc, pm and bw are the loop's with it."""
    p = pm.as_params(params)
    ratio = float(gain_ratio)
    if not (math.isfinite(ratio) and ratio > 0):
        raise NoiseError(f"operating point: gain_ratio = {gain_ratio!r} is not a positive number")
    if icp_table is None:
        import logic_twin
        icp_table = logic_twin.ICP_TABLE
    pre = pm.pick_preset(p, n_ratio)
    code = int(icp_table[pre["band"]])
    vals = p.filter.values()
    lv = pm.linear_view(p, pre["band"], pre["vtune"], code, n_ratio, values=vals)   # the cell alone
    icp_a = lv["icp_a"] * ratio
    fc, pm_deg = ld.crossover_and_margin(icp_a, lv["kvco_hz_per_v"], n_ratio, vals)
    bw = ld.closed_loop_bw(icp_a, lv["kvco_hz_per_v"], n_ratio, vals)
    return {"n": float(n_ratio), "fref_hz": p.fref, "f_out_hz": float(n_ratio) * p.fref, "temp_c": float(p.temp_c),
            "band": pre["band"], "fine": pre["fine"], "vtune_v": pre["vtune"], "icp": code,
            "kvco_hz_per_v": lv["kvco_hz_per_v"], "icp_a": icp_a, "icp_dc_a": lv["icp_a"], "gain_ratio": ratio,
            "filter": list(vals), "fc_hz": fc, "pm_deg": pm_deg, "bw_hz": bw}


def gate_weight(kind, duty):
    """The share of a pump source's on-state noise that reaches the loop band through the detector's
    window of share DUTY (module docstring): "window" (white, of a device that conducts only in the
    window) DUTY; "band" (white, band-limited far below the reference rate) and "flicker" DUTY^2."""
    if kind == "window":
        return duty
    if kind in ("band", "flicker"):
        return duty ** 2
    raise NoiseError(f"no pump source class {kind!r} (window, band, flicker)")


def loaded_op(op, c_in, c_vtune):
    """OP with the filter as the loop loads it (loop_design.with_loads: C_IN on the pump's node, C_VTUNE
    on vtune) and fc, pm and bw recomputed there; the cell's own values and figures kept as filter_cell,
    fc_hz_cell, pm_deg_cell, bw_hz_cell."""
    vals = ld.with_loads(op["filter"], c_in, c_vtune)
    fc, pm_deg = ld.crossover_and_margin(op["icp_a"], op["kvco_hz_per_v"], op["n"], vals)
    bw = ld.closed_loop_bw(op["icp_a"], op["kvco_hz_per_v"], op["n"], vals)
    return dict(op, filter=list(vals), c_in_load_f=float(c_in), c_vtune_load_f=float(c_vtune),
                filter_cell=list(op["filter"]), fc_hz_cell=op["fc_hz"], pm_deg_cell=op["pm_deg"],
                bw_hz_cell=op["bw_hz"], fc_hz=fc, pm_deg=pm_deg, bw_hz=bw)


def transfer(op, f):
    """(G, HP, LP) on the offsets f: G(j 2 pi f), |1/(1+G)|^2 and |G/(1+G)|^2 at the operating point."""
    g = ld.open_loop(np.asarray(f, float), op["icp_a"], op["kvco_hz_per_v"], op["n"], tuple(op["filter"]))
    return g, np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


# ---------------------------------------------------------------------------------------- the MASH

def mash_time_error(nint=MASH_NINT, frac=MASH_FRAC, w=MASH_W, n=MASH_EDGES, skip=MASH_SKIP):
    """x_k (VCO cycles): fb edge k's error against an ideal divider by nint + frac/2^w, for the n
    edges after the first skip (edge 0 is the modulator's reset)."""
    total = int(n) + int(skip)
    ratios = mash.divide_ratios(nint, frac, w, total)
    k = np.arange(1, total + 1, dtype=np.int64)
    x = np.cumsum(ratios - int(nint)) - (k * int(frac)) / float(2 ** int(w))
    return x[int(skip):]


def welch_psd(x, fs, nseg=MASH_SEGMENT):
    """One-sided PSD of x sampled at fs (units^2/Hz): periodic Hann segments of nseg samples, half a
    segment apart, each segment's mean removed; bins 0..fs/2, DC not doubled."""
    x = np.asarray(x, float)
    nseg = int(nseg)
    if x.ndim != 1 or nseg < 16 or x.size < 2 * nseg or not np.all(np.isfinite(x)):
        raise NoiseError("welch_psd: needs a finite 1-D record of at least two segments")
    hop = nseg // 2
    starts = np.arange(0, x.size - nseg + 1, hop)
    win = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(nseg) / nseg)
    acc = np.zeros(nseg // 2 + 1)
    for s in starts:
        seg = x[s:s + nseg]
        acc += np.abs(np.fft.rfft((seg - seg.mean()) * win)) ** 2
    psd = acc / starts.size / (fs * np.sum(win ** 2))
    psd[1:] *= 2
    return np.fft.rfftfreq(nseg, 1 / fs), psd


def on_grid(fb, sb, f, fs):
    """A sampled source's one-sided PSD (bins fb, evenly spaced over 0..fs/2) on the offsets f: at each
    offset the mean of the bins in its cell (between the geometric midpoints to its neighbours) where
    the cell holds two bins or more, else linear between the two nearest bins; mirrored above fs/2
    (S(f) = S(fs - f)). Offsets must lie in (0, fs)."""
    f = np.asarray(f, float)
    fb = np.asarray(fb, float)
    sb = np.asarray(sb, float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("on_grid: the offsets are not ascending")
    if np.any(f <= 0) or np.any(f >= fs):
        raise NoiseError("on_grid: an offset outside (0, f_ref)")
    mid = np.sqrt(f[1:] * f[:-1])
    lo = np.concatenate([[f[0] ** 2 / mid[0]], mid])
    hi = np.concatenate([mid, [f[-1] ** 2 / mid[-1]]])
    out = np.empty(f.size)
    csum = np.concatenate([[0.0], np.cumsum(sb)])
    for k in range(f.size):
        a, b = lo[k], hi[k]
        if f[k] > fs / 2:                              # mirrored: the cell seen from fs
            a, b = fs - hi[k], fs - lo[k]
        i0 = int(np.searchsorted(fb, a, side="left"))
        i1 = int(np.searchsorted(fb, b, side="left"))
        if i1 - i0 >= 2:
            out[k] = (csum[i1] - csum[i0]) / (i1 - i0)
        else:
            out[k] = np.interp(f[k] if f[k] <= fs / 2 else fs - f[k], fb, sb)
    return out


def mash_psd(fref, f_out, f=None, nint=MASH_NINT, frac=MASH_FRAC, w=MASH_W, n=MASH_EDGES, x=None):
    """S_te (s^2/Hz, one-sided) of the MASH's fb time error on the offsets f (default FREQ), te = x / f_out;
    also the Welch bins and the PSD of x in cycles^2/Hz. X: mash_time_error()'s sequence if already made."""
    x = mash_time_error(nint, frac, w, n) if x is None else np.asarray(x, float)
    fb, sx = welch_psd(x, fref)
    f = freq_grid() if f is None else np.asarray(f, float)
    return {"s_te": on_grid(fb, sx, f, fref) / f_out ** 2, "bins_hz": fb, "s_cycles": sx,
            "nint": int(nint), "frac": int(frac), "w": int(w), "edges": int(n), "skip": MASH_SKIP,
            "segment": MASH_SEGMENT, "window": "periodic Hann, half a segment overlap, segment mean removed",
            "bin_hz": float(fref / MASH_SEGMENT)}


def locked_te(params, icp_table=None, nint=MASH_NINT, frac=MASH_FRAC, w=MASH_W, settle=MOD_SETTLE,
              ncyc=MOD_CYCLES, scale=(1.0, 1.0)):
    """The model's in-lock output time error on the measured charge table (module docstring, the
    modulator): LoopModel at N = nint + frac/2^w from its preset (pick_preset; the pump code
    icp_table[band]), SETTLE reference periods, then TE at each of the next NCYC reference edges.
    SCALE = (s_up, s_dn): the pump's up and down currents at that code, at every output voltage, are
    s_up and s_dn times params' (a mismatch sample's pump), the charge table's residual r kept as the
    params' own pump gives it. Returns (preset, code, te (s), e (s: the pair errors fb - ref of the
    record's reference edges 2 to NCYC + 1, pll_model.nearest_phase_error), seconds of the run). A
    params dict without a charge table, a garbled one, a scale that is not two positive numbers, or a
    run that is not locked (a pair error beyond a quarter period) raises NoiseError."""
    try:
        p = pm.as_params(params)
    except ValueError as err:
        raise NoiseError(f"modulator: {err}") from err
    if p.pump.table is None:
        raise NoiseError("modulator: params has no pump.charge_table (model/blocks.py item 2b, the detector-and-pump "
                         "transfer): the modulator's share is the model's run on it")
    s_up, s_dn = _scale(scale)
    if icp_table is None:
        import logic_twin
        icp_table = logic_twin.ICP_TABLE
    t0 = time.time()
    try:
        pre = pm.pick_preset(p, nint + frac / 2 ** w)
        code = int(icp_table[pre["band"]])
        m = pm.LoopModel(p, nint, frac, w, vtune0=pre["vtune"], first_ref_s=1 / p.fref)
        m.set_codes(pre["band"], pre["fine"], code, 0, 0)
        # the pump's currents at this code (the residual m.qr stays the one set_codes took from the table)
        m.iup = np.ascontiguousarray(m.iup * s_up)
        m.idn = np.ascontiguousarray(m.idn * s_dn)
        m.run(int(settle))
        # two periods more, so that the last edge's pair is in the record
        r = m.run(int(ncyc) + 2, record_fb=2 * int(ncyc) + 16)
    except ValueError as err:
        raise NoiseError(f"modulator: {err}") from err
    te, pe = r["te_s"][:int(ncyc)], r["phase_error_s"][:int(ncyc)]
    # the record's first edge may pair with an fb edge before it: the pairs of edges 2 .. NCYC + 1
    e = pm.nearest_phase_error(r["ref_time_s"], r["fb_times_s"], 1 / p.fref)[1:int(ncyc) + 1]
    if not (np.all(np.isfinite(te)) and np.all(np.isfinite(pe))):
        raise NoiseError("modulator: the model's run gave a time error that is not finite")
    if np.max(np.abs(pe)) > 0.25 / p.fref or not np.all(np.isfinite(e)):
        raise NoiseError(f"modulator: the model's run is not locked (pair error up to {np.max(np.abs(pe)) * 1e12:.0f} ps)")
    return pre, code, te, e, time.time() - t0


def _scale(scale):
    try:
        s_up, s_dn = scale
    except (TypeError, ValueError):
        raise NoiseError(f"modulator: scale = {scale!r} is not the pair (s_up, s_dn)") from None
    for name, v in (("s_up", s_up), ("s_dn", s_dn)):
        _number(v, f"modulator: scale {name}", positive=True)
    return float(s_up), float(s_dn)


def modulator_psd(params, f=None, icp_table=None, nint=MASH_NINT, frac=MASH_FRAC, w=MASH_W, settle=MOD_SETTLE,
                  ncyc=MOD_CYCLES, nseg=MOD_SEGMENT, scale=(1.0, 1.0)):
    """S_te (s^2/Hz, one-sided, on the offsets f, default freq_grid()) of the model's in-lock output
    time error (locked_te, with the pump's SCALE) by welch_psd and on_grid, with the run's preset, code,
    scale, the pump's mismatch at the preset's vtune (delta_run, (i_up - i_dn) over their mean, scaled),
    the mean and mean magnitude of the pair errors (e_mean_s, e_abs_mean_s), record and seconds."""
    pre, code, te, e, sec = locked_te(params, icp_table, nint, frac, w, settle, ncyc, scale)
    p = pm.as_params(params)
    s_up, s_dn = _scale(scale)
    i_up, i_dn = p.pump.currents(code, pre["vtune"])
    i_up, i_dn = i_up * s_up, i_dn * s_dn
    fb, s = welch_psd(te, p.fref, nseg)
    f = freq_grid() if f is None else np.asarray(f, float)
    return {"s_te": on_grid(fb, s, f, p.fref), "bins_hz": fb, "s_bins": s, "te_rms_s": float(np.std(te)),
            "n": nint + frac / 2 ** w, "nint": int(nint), "frac": int(frac), "w": int(w),
            "band": pre["band"], "fine": pre["fine"], "vtune_v": pre["vtune"], "icp": code,
            "scale": [s_up, s_dn], "delta_run": (i_up - i_dn) / ((i_up + i_dn) / 2),
            "e_mean_s": float(np.mean(e)), "e_abs_mean_s": float(np.mean(np.abs(e))),
            "settle": int(settle), "cycles": int(ncyc), "segment": int(nseg),
            "window": "periodic Hann, half a segment overlap, segment mean removed",
            "bin_hz": float(p.fref / nseg), "seconds": sec}


def sample_scales(mismatch):
    """The pump of each mismatch sample's run, {name: {seed, level_v, delta, scale}}, from MISMATCH
    (check_loop's levels_v, nominal and samples, or the loop dict's pump_mismatch): each sample at the
    level where its |delta| is largest (delta = (I_up - I_dn) / Icp, mismatch_share; the first such
    level on a tie), named "seed K at V V" as combine's deltas, with scale = (I_up / I_up,nominal,
    I_dn / I_dn,nominal) at that level. A missing, non-finite or non-positive current, or a sample
    without one set of currents a level, raises NoiseError."""
    levels, nominal = mismatch["levels_v"], mismatch["nominal"]
    out = {}
    for seed, per in mismatch["samples"].items():
        if len(per) != len(levels) or len(nominal) != len(levels):
            raise NoiseError(f"mismatch sample {seed}: need one set of currents at each of the {len(levels)} levels")
        for c in list(per) + list(nominal):
            for key in ("i_up", "i_dn"):
                _number(_key(c, key, f"mismatch sample {seed}"), f"mismatch sample {seed}: {key}", positive=True)
        deltas = [mismatch_share(c)[0] for c in per]
        j = max(range(len(levels)), key=lambda k: (abs(deltas[k]), -k))
        out[f"seed {seed} at {levels[j]:.3f} V"] = {
            "seed": str(seed), "level_v": levels[j], "delta": deltas[j],
            "scale": (per[j]["i_up"] / nominal[j]["i_up"], per[j]["i_dn"] / nominal[j]["i_dn"])}
    return out


def _run(args):
    params, f, icp_table, kw = args
    return modulator_psd(params, f, icp_table, **kw)


def modulator_runs(params, scales, f=None, icp_table=None, jobs=1, nominal=True, **kw):
    """modulator_psd() of the nominal pump ("nominal"; not with NOMINAL false) and of each sample of
    SCALES (sample_scales' {name: {scale, ...}}, under its name), at most JOBS side by side (this
    process every JOBS-th run from the first, JOBS - 1 processes started by spawn the others; JOBS = 1:
    this one alone); KW: modulator_psd's settle, ncyc, nseg. Returns ({name: result}, wall seconds)."""
    import concurrent.futures
    import multiprocessing
    f = freq_grid() if f is None else np.asarray(f, float)
    jobs = int(jobs)
    if jobs < 1:
        raise NoiseError(f"modulator: jobs = {jobs!r}: need at least 1")
    names = (["nominal"] if nominal else []) + list(scales)
    work = [(params, f, icp_table, dict(kw, scale=(1.0, 1.0) if name == "nominal" else tuple(scales[name]["scale"])))
            for name in names]
    t0 = time.time()
    if jobs == 1 or len(work) <= 1:
        done = [_run(a) for a in work]
    else:
        # this process makes runs 0, JOBS, 2 JOBS, ... (the nominal first) while JOBS - 1 worker processes,
        # started meanwhile, make the others; each run is the same wherever it is made
        done = [None] * len(work)
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs - 1, len(work) - 1),
                                                    mp_context=multiprocessing.get_context("spawn")) as pool:
            futures = {k: pool.submit(_run, a) for k, a in enumerate(work) if k % jobs}
            try:
                for k in range(0, len(work), jobs):
                    done[k] = _run(work[k])
                for k, fut in futures.items():
                    done[k] = fut.result()
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)     # the workers' runs not begun are dropped
                raise
    return dict(zip(names, done)), time.time() - t0


def modulator_line(mod, budget_ps, linear_ps):
    """The printed comment line of the modulator's share (MOD: the estimate's "mash" entry, with the
    nominal run's record and each run's share in runs; BUDGET_PS: the share, the largest run's)."""
    runs = ", ".join(
        f"{name} {r['ps']:.4g} ps" if name == "nominal" else
        f"{name} (delta {100 * r['delta']:+.2f} %, currents x {r['scale'][0]:.4f} up, x {r['scale'][1]:.4f} down) "
        f"{r['ps']:.4g} ps" for name, r in mod["runs"].items())
    return (f"# jitter, modulator: the model in lock on the measured charge table at N = {mod['n']:.7f} (band "
            f"{mod['band']}, fine {mod['fine']}, icp {mod['icp']}, from its preset at vtune {mod['vtune_v']:.4f} V), "
            f"{mod['settle']} reference periods to settle, then the output's time error at {mod['cycles']} reference "
            f"edges (edges {mod['settle'] + 1} to {mod['settle'] + mod['cycles']}), Welch {mod['segment']}-sample "
            f"periodic Hann segments, half overlap: {budget_ps:.4g} ps over 10 kHz..75 MHz, the largest of the "
            f"nominal pump's run (its up/down mismatch at that vtune {100 * mod['runs']['nominal']['delta_run']:+.2f} %) "
            f"and each mismatch sample's (the pump's currents scaled by the sample's over the nominal's at the "
            f"sample's level, the table's residual kept): {runs}; the largest {mod['bound']} (the same MASH through "
            f"the linear loop at the operating point: {linear_ps:.4g} ps); the nominal run {mod['seconds']:.1f} s, "
            + (f"the {len(mod['runs'])} runs made before" if mod["runs_wall_s"] is None else
               f"the {len(mod['runs'])} runs {mod['runs_wall_s']:.1f} s in {mod['jobs']} process(es)"))


def mismatch_share(c):
    """(I_up - I_dn) / Icp and I_both / Icp of one pump sample's currents {i_up, i_dn, i_both} (A), Icp
    their mean (i_up + i_dn) / 2."""
    icp = (c["i_up"] + c["i_dn"]) / 2
    return (c["i_up"] - c["i_dn"]) / icp, c["i_both"] / icp


# ----------------------------------------------------------------------------------------- the duty

def locked_duty(params, icp_table=None, nint=MASH_NINT, frac=MASH_FRAC, w=MASH_W, settle=DUTY_SETTLE, ncyc=DUTY_CYCLES):
    """duty = (overlap_s + mean |e|) f_ref, e the detector's pair error in the model's locked run at
    N = nint + frac/2^w from its preset (the table's pump code for the band)."""
    p = pm.as_params(params)
    if icp_table is None:
        import logic_twin
        icp_table = logic_twin.ICP_TABLE
    n = nint + frac / 2 ** w
    try:
        pre, code, e = pm.locked_pair_errors(p, icp_table, nint, frac, w, settle, ncyc)
    except ValueError as err:
        raise NoiseError(f"duty: {err}") from err
    if np.max(np.abs(e)) > 0.25 / p.fref:
        raise NoiseError(f"duty: the model's run is not locked (|e| up to {np.max(np.abs(e)) * 1e12:.0f} ps)")
    return duty_from(p.pump.overlap, float(np.mean(np.abs(e))), p.fref) | {
        "n": n, "band": pre["band"], "icp": code, "e_rms_s": float(np.sqrt(np.mean(e ** 2))),
        "e_mean_s": float(np.mean(e)), "cycles": int(ncyc), "settle": int(settle)}


def duty_from(overlap_s, mean_abs_e_s, fref):
    """{duty, overlap_s, mean_abs_e_s}: duty = (overlap_s + mean_abs_e_s) f_ref, within (0, 1)."""
    for name, v in (("overlap_s", overlap_s), ("mean_abs_e_s", mean_abs_e_s), ("fref", fref)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise NoiseError(f"duty: {name} = {v!r} is not a finite non-negative number")
    d = (overlap_s + mean_abs_e_s) * fref
    if not 0 < d < 1:
        raise NoiseError(f"duty: {d!r} is not a share of the reference period")
    return {"duty": d, "overlap_s": float(overlap_s), "mean_abs_e_s": float(mean_abs_e_s)}


# ------------------------------------------------------------------------------ checking the inputs

def _number(v, what, positive=False, nonzero=False):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise NoiseError(f"{what} = {v!r} is not a finite number")
    if positive and not v > 0:
        raise NoiseError(f"{what} = {v!r} is not positive")
    if nonzero and v == 0:
        raise NoiseError(f"{what} is zero")
    return float(v)


def _key(d, key, where):
    if not isinstance(d, dict):
        raise NoiseError(f"{where} is not a dict")
    if key not in d:
        raise NoiseError(f"{where} has no {key!r}")
    return d[key]


def _spectrum(v, n, what, may_be_zero=False):
    try:
        a = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not numeric") from None
    if a.ndim != 1 or a.size != n:
        raise NoiseError(f"{what} has {a.size if a.ndim == 1 else a.shape} values, expected {n} (the offset grid)")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{what} has a value that is not finite")
    if np.any(a < 0):
        raise NoiseError(f"{what} has a negative power")
    if not may_be_zero and not np.any(a > 0):
        raise NoiseError(f"{what} is zero everywhere")
    return a


def check_vco(vco, f_out):
    """The dict of tools/vco_noise.py's measure(); raises NoiseError on a missing or garbled entry."""
    where = "vco noise"
    f_osc = _number(_key(vco, "f_osc_hz", where), f"{where}: f_osc_hz", positive=True)
    if abs(f_osc / f_out - 1) > F_OSC_TOL:
        raise NoiseError(f"{where}: f_osc_hz = {f_osc:.6g} is not within {F_OSC_TOL:.0%} of f_out {f_out:.6g}")
    isf = _key(vco, "isf", where)
    for k in ("phase", "gamma"):
        _key(isf, k, f"{where}: isf")
    phase, gamma = np.asarray(isf["phase"], float), np.asarray(isf["gamma"], float)
    if phase.ndim != 1 or phase.shape != gamma.shape or phase.size < 4 or not np.all(np.isfinite(gamma)):
        raise NoiseError(f"{where}: isf phase and gamma are not two finite lists of one length")
    _number(_key(isf, "rms", f"{where}: isf"), f"{where}: isf.rms", positive=True)
    _number(_key(isf, "dc", f"{where}: isf"), f"{where}: isf.dc")
    sources = _key(vco, "sources", where)
    if not isinstance(sources, dict):
        raise NoiseError(f"{where}: sources is not a dict")
    for name in VCO_SOURCES:
        _key(sources, name, f"{where}: sources")
    out = {}
    for name, c in sources.items():
        c2 = _number(_key(c, "c2", f"{where}: {name}"), f"{where}: {name}.c2", positive=True)
        c3 = _number(_key(c, "c3", f"{where}: {name}"), f"{where}: {name}.c3")
        if c3 < 0:
            raise NoiseError(f"{where}: {name}.c3 = {c3!r} is negative (a power)")
        out[name] = (c2, c3)
    kvb = _number(_key(vco, "kvbtail_hz_per_v", where), f"{where}: kvbtail_hz_per_v", nonzero=True)
    kvdda = _number(_key(vco, "kvdda_hz_per_v", where), f"{where}: kvdda_hz_per_v", nonzero=True)
    c_vt = _capacitance(_key(vco, "vtune_load_f", where), f"{where}: vtune_load_f")
    _number(_key(vco, "seconds", where), f"{where}: seconds")
    return {"f_osc_hz": f_osc, "sources": out, "kvbtail_hz_per_v": kvb, "kvdda_hz_per_v": kvdda,
            "vtune_load_f": c_vt, "isf_rms": float(isf["rms"]), "isf_dc": float(isf["dc"])}


def _capacitance(v, what):
    c = _number(v, what, positive=True)
    if c >= C_LOAD_MAX:
        raise NoiseError(f"{what} = {c!r} is over {C_LOAD_MAX:g} F (not in farads?)")
    return c


def _levels(per, n, what):
    if not isinstance(per, list) or len(per) != n:
        raise NoiseError(f"{what}: need one set of currents at each of the {n} levels")
    return [_currents(c, f"{what}[{k}]") for k, c in enumerate(per)]


def _currents(c, what):
    if not isinstance(c, dict) or sorted(c) != ["i_both", "i_dn", "i_up"]:
        raise NoiseError(f"{what}: need i_up, i_dn and i_both")
    out = {k: _number(c[k], f"{what}.{k}") for k in c}
    if not (out["i_up"] > 0 and out["i_dn"] > 0):
        raise NoiseError(f"{what}: up and down currents must be positive magnitudes")
    return out


def check_loop(loop, freq):
    """The dict of tools/loop_noise.py's measure() on the offsets freq; raises NoiseError on a missing
    or garbled entry."""
    where = "loop noise"
    f = _spectrum(_key(loop, "freq_hz", where), len(freq), f"{where}: freq_hz")
    if not np.allclose(f, freq, rtol=1e-9, atol=0):
        raise NoiseError(f"{where}: freq_hz is not the offset grid it was given")
    out = {}
    for part, names in LOOP_SPECTRA.items():
        d = _key(loop, part, where)
        for name in names:
            out[(part, name)] = _spectrum(_key(d, name, f"{where}: {part}"), len(freq), f"{where}: {part}.{name}")
    classes = _key(loop, "pump_on_classes", where)
    for name in ("cp", "bias"):
        parts = _key(classes, name, f"{where}: pump_on_classes")
        if not isinstance(parts, dict) or sorted(parts) != sorted(PUMP_CLASSES):
            raise NoiseError(f"{where}: pump_on_classes.{name} must hold exactly {PUMP_CLASSES}")
        total = np.zeros(len(freq))
        for kind in PUMP_CLASSES:
            a = _spectrum(parts[kind], len(freq), f"{where}: pump_on_classes.{name}.{kind}", may_be_zero=True)
            out[("class", name, kind)] = a
            total = total + a
        on = out[("pump_on", name)]
        if np.any(np.abs(total / on - 1) > CLASS_SUM_TOL):
            raise NoiseError(f"{where}: pump_on_classes.{name} does not add up to pump_on.{name} "
                             f"(within {CLASS_SUM_TOL:.0%} at every offset)")
    jit = {}
    for name in ("div_jitter_s", "pfd_jitter_s"):
        v = _number(_key(loop, name, where), f"{where}: {name}", positive=True)
        if v > TIME_JITTER_MAX_S:
            raise NoiseError(f"{where}: {name} = {v!r} is over {TIME_JITTER_MAX_S:g} s a cycle (not in seconds?)")
        jit[name] = v
    for name in ("vtune_load_f", "cpout_load_f"):
        jit[name] = _capacitance(_key(loop, name, where), f"{where}: {name}")
    mm = _key(loop, "pump_mismatch", where)
    samples = _key(mm, "samples", f"{where}: pump_mismatch")
    if not isinstance(samples, dict) or not samples:
        raise NoiseError(f"{where}: pump_mismatch has no samples")
    levels = _key(mm, "levels_v", f"{where}: pump_mismatch")
    if not isinstance(levels, list) or not levels:
        raise NoiseError(f"{where}: pump_mismatch.levels_v is not a list of voltages")
    levels = [_number(v, f"{where}: pump_mismatch.levels_v", positive=True) for v in levels]
    n = len(levels)
    jit["mismatch"] = {"levels_v": levels,
                       "nominal": _levels(_key(mm, "nominal", f"{where}: pump_mismatch"), n, f"{where}: pump_mismatch.nominal"),
                       "samples": {str(k): _levels(v, n, f"{where}: pump_mismatch.samples.{k}") for k, v in samples.items()}}
    _number(_key(loop, "seconds", where), f"{where}: seconds")
    return out, jit


# ------------------------------------------------------------------------------------ the combination

def source_name(name):
    """A source's name in the figures: vco.pair -> vco_pair."""
    return name.replace(".", "_")


def combine(params, vco, loop, *, icp_table=None, op=None, duty=None, mash_noise=None, mismatch_noise=None,
            linear_noise=None, freq=None, jobs=1):
    """Every source to the output's S_phi on the offset grid, the total, the jitter and the budget
    (see the module docstring). op, duty, mash_noise, mismatch_noise, linear_noise: operating_point(),
    locked_duty(), modulator_psd() (the model in lock on the charge table with the nominal pump),
    {name: modulator_psd()} for each of the loop's mismatch samples as sample_scales() names and
    scales them (the same run with that sample's pump) and mash_psd() (the same MASH through the
    linear loop, mash_linear: reported, not a source) results, computed when not given (the
    modulator's runs at most JOBS side by side, modulator_runs). The modulator's share is the largest
    of the nominal run's and the samples' runs' (mash.bound names it). Returns a json-serialisable
    dict."""
    p = pm.as_params(params)
    op = operating_point(p, icp_table) if op is None else op
    f = freq_grid() if freq is None else np.asarray(freq, float)
    v = check_vco(vco, op["f_out_hz"])
    spectra, jit = check_loop(loop, f)
    op = loaded_op(op, jit["cpout_load_f"], v["vtune_load_f"] + jit["vtune_load_f"])
    duty = locked_duty(p, icp_table) if duty is None else duty
    d = duty_from(duty["overlap_s"], duty["mean_abs_e_s"], op["fref_hz"])["duty"]
    mm = jit["mismatch"]
    scales = sample_scales(mm)
    wall = None
    if mash_noise is None or mismatch_noise is None:
        todo = scales if mismatch_noise is None else {}
        made, wall = modulator_runs(params, todo, f, icp_table, jobs, nominal=mash_noise is None)
        mash_noise = made.pop("nominal") if mash_noise is None else mash_noise
        mismatch_noise = made if mismatch_noise is None else mismatch_noise
    if not isinstance(mismatch_noise, dict) or sorted(mismatch_noise) != sorted(scales):
        got = sorted(mismatch_noise) if isinstance(mismatch_noise, dict) else mismatch_noise
        raise NoiseError(f"modulator: the mismatch runs {got!r} are not the loop's samples {sorted(scales)}")
    runs = {"nominal": mash_noise, **{k: mismatch_noise[k] for k in scales}}
    shares, s_run = {}, {}
    for name, run in runs.items():
        want = (1.0, 1.0) if name == "nominal" else scales[name]["scale"]
        got = _scale(_key(run, "scale", f"modulator run {name}"))
        if not np.allclose(got, want, rtol=1e-12, atol=0):
            raise NoiseError(f"modulator run {name}: made with the pump scaled by {got}, not {tuple(want)}")
        s_run[name] = _spectrum(_key(run, "s_te", f"modulator run {name}"), f.size, f"modulator run {name}: S_te")
        shares[name] = jitter_s(f, (2 * math.pi * op["f_out_hz"]) ** 2 * s_run[name], op["f_out_hz"]) * 1e12
    bound = max(shares, key=shares.get)                 # the first of equal ones: the nominal, then by sample
    s_mod = s_run[bound]
    linear_noise = mash_psd(op["fref_hz"], op["f_out_hz"], f) if linear_noise is None else linear_noise
    s_lin = _spectrum(_key(linear_noise, "s_te", "linear MASH"), f.size, "linear MASH S_te")
    deltas = {f"seed {k} at {v:.3f} V": mismatch_share(c)[0] for k, per in mm["samples"].items()
              for v, c in zip(mm["levels_v"], per)}
    worst = max(deltas, key=lambda k: (abs(deltas[k]), k))
    _, hp, lp = transfer(op, f)
    w_out = 2 * math.pi * op["f_out_hz"]
    pump_gain = (2 * math.pi * op["n"] / op["icp_a"]) ** 2
    weight = {kind: gate_weight(kind, d) for kind in PUMP_CLASSES}
    src, parts = {}, {}
    for name, (c2, c3) in v["sources"].items():
        src[source_name(name)] = (c2 / f ** 2 + c3 / f ** 3) * hp
    src["vbtail_bias"] = v["kvbtail_hz_per_v"] ** 2 * spectra[("vbtail", "bias")] / f ** 2 * hp
    src["lpf"] = op["kvco_hz_per_v"] ** 2 * spectra[("lpf_vtune", "lpf")] / f ** 2 * hp
    for name in ("cp", "bias"):
        for kind in PUMP_CLASSES:
            parts[f"{name}.{kind}"] = weight[kind] * spectra[("class", name, kind)] * pump_gain * lp
        parts[f"{name}.off"] = (1 - d) * spectra[("pump_off", name)] * pump_gain * lp
        src[f"pump_{name}"] = np.sum([parts[f"{name}.{k}"] for k in PUMP_CLASSES + ("off",)], axis=0)
    for name, key in (("div", "div_jitter_s"), ("pfd", "pfd_jitter_s")):
        src[name] = w_out ** 2 * np.full(f.size, 2 * jit[key] ** 2 / op["fref_hz"]) * lp
    src["mash"] = w_out ** 2 * s_mod                     # the closed loop's output already
    src["supply_vdda"] = v["kvdda_hz_per_v"] ** 2 * SUPPLY_NOISE_V_RTHZ ** 2 / f ** 2 * hp
    linear = w_out ** 2 * s_lin * lp
    total = np.sum(list(src.values()), axis=0)
    budget = {k: jitter_s(f, s, op["f_out_hz"]) * 1e12 for k, s in src.items()}
    jit_ps = math.sqrt(sum(v ** 2 for v in budget.values()))
    direct = jitter_s(f, total, op["f_out_hz"]) * 1e12
    if not abs(direct / jit_ps - 1) < 1e-3:
        raise NoiseError(f"the total's own integral ({direct:.6g} ps) is not the sources' ({jit_ps:.6g} ps)")
    return {"estimate": ESTIMATE, "corner": params.get("corner") if isinstance(params, dict) else None,
            "temp_c": op["temp_c"], "band_hz": list(BAND_HZ), "f_out_hz": op["f_out_hz"],
            "grid": f"10 kHz to 100 MHz, {GRID_PER_DECADE} points a decade, and 75 MHz; "
                    "integrated over 10 kHz..75 MHz as a power law between neighbouring points",
            "op": op, "duty": dict(duty, duty=d),
            "pump_weights": weight,
            "pump_parts_ps": {k: jitter_s(f, s, op["f_out_hz"]) * 1e12 for k, s in parts.items()},
            "mash": {**{k: mash_noise[k] for k in ("n", "nint", "frac", "w", "band", "fine", "vtune_v", "icp", "settle",
                                                   "cycles", "segment", "window", "bin_hz", "te_rms_s", "seconds")
                        if k in mash_noise},
                     "what": "the largest of the modulator's in-lock runs' shares: the nominal pump's and each "
                             "mismatch sample's (its up and down currents over the nominal's at its level, the "
                             "charge table's residual kept)",
                     "bound": bound, "ps": shares[bound], "nominal_ps": shares["nominal"],
                     "runs": {name: {"ps": shares[name],
                                     **({} if name == "nominal" else
                                        {k: scales[name][k] for k in ("seed", "level_v", "delta")}),
                                     **{k: run[k] for k in ("scale", "delta_run", "e_mean_s", "e_abs_mean_s", "seconds")
                                        if k in run}}
                              for name, run in runs.items()},
                     "runs_wall_s": wall, "jobs": None if wall is None else int(jobs)},
            "mash_linear": {"ps": jitter_s(f, linear, op["f_out_hz"]) * 1e12,
                            "what": "the MASH's fb time error through the linear loop at the operating point "
                                    "(not a source)",
                            **{k: linear_noise[k] for k in ("nint", "frac", "w", "edges", "skip", "segment", "bin_hz")
                               if k in linear_noise}},
            "pump_mismatch": {"what": "each sample's (I_up - I_dn) / Icp, switches alone (carried: the "
                                      "modulator's runs, mash.runs, one a sample)", "worst": worst, "deltas": deltas,
                              "nominal": {f"{v:.3f} V": mismatch_share(c)[0]
                                          for v, c in zip(mm["levels_v"], mm["nominal"])}},
            "supply": {"density_v_rthz": SUPPLY_NOISE_V_RTHZ, "kvdda_hz_per_v": v["kvdda_hz_per_v"]},
            "vco": {k: v[k] for k in ("f_osc_hz", "kvbtail_hz_per_v", "kvdda_hz_per_v", "vtune_load_f", "isf_rms", "isf_dc")},
            "loop": {k: val for k, val in jit.items()}, "freq_hz": f.tolist(), "hp": hp.tolist(), "lp": lp.tolist(),
            "sources": {k: s.tolist() for k, s in src.items()}, "total": total.tolist(),
            "jitter_rms_ps": jit_ps, "budget_ps": budget}


# -------------------------------------------------------------------------------- the measurement

def _modules():
    """tools/vco_noise.py and tools/loop_noise.py; a missing one raises NoiseError naming it."""
    sys.path.insert(0, str(ROOT / "tools"))
    out = []
    for name in ("vco_noise", "loop_noise"):
        try:
            out.append(__import__(name))
        except ImportError as err:
            raise NoiseError(f"the jitter estimate needs tools/{name}.py, which can't be imported ({err})") from None
    return out


def vco_widths():
    """(band bits, fine bits) of spice/vco.spice's ports, as model/blocks.py reads them."""
    import blocks
    ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    return blocks.bus_width(ports, "band"), blocks.bus_width(ports, "fine")


def drift_window(params):
    """(vtlo, vthi) of the corner's bias cell (params' bias section): the drift window's ends."""
    p = pm.as_params(params)
    return (float(p.vtlo), float(p.vthi))


def measure_sources(params, header, netlist, rundir, vdd, jobs=None, icp_table=None):
    """The two measurements at the operating point (tools/vco_noise.py and tools/loop_noise.py, side by
    side through one model/blocks.py Runner in RUNDIR/noise, at most JOBS ngspice processes, default
    blocks.block_jobs()). They need only the corner's own VCO curves, pump, filter and bias cell (the
    operating point is pick_preset's on them), so bench `model` starts them as soon as those are in.
    Returns {"vco", "loop", "op", "seconds"}."""
    import blocks
    vco_noise, loop_noise = _modules()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    op = operating_point(params, icp_table)
    f = freq_grid()
    nband, nfine = vco_widths()
    seconds = {}
    t0 = time.time()
    # strict: each deck reaches its operating point without ngspice's fallbacks (a singular matrix or gmin
    # or source stepping fails the estimate), as the two tools start each deck
    with blocks.Runner(Path(rundir) / "noise", blocks.block_jobs() if jobs is None else jobs, strict=True) as runner:
        with ThreadPoolExecutor(max_workers=2) as pool:
            fv = pool.submit(vco_noise.measure, runner, header, netlist, vdd, op["temp_c"], op["band"], op["fine"],
                             op["vtune_v"], nband, nfine)
            fl = pool.submit(loop_noise.measure, runner, header, netlist, vdd, op["temp_c"], op["icp"], op["vtune_v"],
                             f.tolist(), window=drift_window(params))
            try:
                vco, loop = fv.result(), fl.result()
            except BaseException:
                runner.close()                      # ends the other measurement's runs
                raise
        seconds["runs"] = dict(runner.seconds)
    seconds["measurements"] = time.time() - t0
    return {"vco": vco, "loop": loop, "op": op, "seconds": seconds}


def estimate(params, header, netlist, rundir, vdd, jobs=None, icp_table=None, measured=None, gain_ratio=1.0):
    """measure_sources() (or its result, MEASURED, made earlier on the same corner's measurements:
    its operating point must be the one that PARAMS give), then combine() at operating_point() with
    GAIN_RATIO (the detector-and-pump gain over the DC currents), the modulator's runs at most JOBS
    side by side (default blocks.block_jobs()). Returns the result dict."""
    if measured is None:
        measured = measure_sources(params, header, netlist, rundir, vdd, jobs, icp_table)
    op = operating_point(params, icp_table, gain_ratio=gain_ratio)
    was = measured["op"]
    if any(op[k] != was[k] for k in ("band", "fine", "icp", "vtune_v", "temp_c")):
        raise NoiseError(f"the noise was measured at {dict((k, was[k]) for k in ('band', 'fine', 'icp', 'vtune_v'))}, "
                         f"but the operating point is {dict((k, op[k]) for k in ('band', 'fine', 'icp', 'vtune_v'))}")
    vco, loop, seconds = measured["vco"], measured["loop"], dict(measured["seconds"])
    import blocks
    t = time.time()
    result = combine(params, vco, loop, icp_table=icp_table, op=op, freq=freq_grid(),
                     jobs=blocks.block_jobs() if jobs is None else jobs)
    seconds["combine"] = time.time() - t          # the modulator's runs (modulator_runs) among it
    seconds["modulator_run"] = result["mash"]["seconds"]
    seconds["modulator_runs"] = result["mash"].get("runs_wall_s")
    result["seconds"] = {"vco_noise": vco.get("seconds"), "loop_noise": loop.get("seconds"), **seconds}
    return result
