"""The model bench: the loop's figures at one corner from the block parameters measured there.

    params, figures = run_model_bench(header, netlist, rundir, corner, vdd)
    python3 model/bench.py PARAMS.json [RUNDIR]      the model's part alone, from a saved params dict
    python3 model/bench.py PARAMS.json RUNDIR --noise NOISE_MEASURED.json
                                                     and the jitter estimate combined again from the
                                                     noise measurements a model bench saved (no simulation)

run_model_bench measures the blocks (model/blocks.py's measure(), ngspice runs of the corner's netlist)
and runs the model (model/pll_model.py) with the logic's cycle twin (model/logic_twin.py) on them.
Figures (the model's, each from the params of this corner):

  bw_mhz, pm_deg     one value per coarse band that covers the output range 3.51..3.69 GHz at the
                     corner's temperature, then the same at each other temperature end of params'
                     temp_ends (typical: -40 and 105 C; slow: -40 C; fast: 105 C), from the pump,
                     filter and bias cell measured at that temperature and the VCO's curves there
                     (blocks.at_temperature), all under the same two names so that the rows judge
                     every one. The output range is split among the measured bands by the
                     preset rule (pll_model.pick_preset: the band that reaches the frequency nearest
                     the middle of the drift window); for each band, the closed-loop -3 dB bandwidth
                     and the phase margin of pll_model.linear_view (model/loop_design.py's transfer
                     functions) at the middle of its part of the range, at the vtune where the band
                     reaches it, with the local VCO gain there and that band's pump code from the
                     band-to-icp table (the logic's ICP_TABLE), N = f / f_ref. Bands in ascending order.
                     The detector-and-pump gain is the charge table's slope averaged over the pin
                     offsets of the loop in lock with the modulator running (lock_slope), as its ratio
                     to the DC currents (i_up + i_dn)/2 at the corner's temperature, times the DC
                     currents of each band's code at that band's vtune and temperature (the table is
                     measured at the corner's temperature only, so the other ends take its ratio).
                     Then, under the same two names, the loop at N = 24.0 (frac 0, 3.600 GHz, which the
                     registers accept): with a zero fraction the modulator adds no spread and the loop
                     locks where the charge table's charge a cycle is zero, so its gain there is the
                     table's local slope at that zero (charge_zero: the zero by bisection over the
                     table's offsets, the pump output at the lock's vtune; the slope over +-SLOPE_H),
                     not the in-lock mean at 24.3 (frac0_view): on the band pll_model.pick_preset takes
                     at 24.0 at its vtune there, with that band's pump code, at the corner's temperature
                     and at each other end (the slope's ratio to the corner's DC currents times the DC
                     currents there), in ascending temperature; then, after the band search over N
                     below, on the band the search chose at N = 24.0 (at its vtune in lock) at each of
                     its temperatures with blocks measured there, where that band is not the preset's.
                     Each of these values has a comment line (frac0_line) giving its place in the lists.
  div_headroom_pct   100 (div.fmax_hz / f_vco_max - 1), f_vco_max the highest VCO frequency measured at
                     the corner (every measured band, temperature and vtune, fine at mid) plus the
                     fine table's largest offset (vco.fine_hz, the fine bank's highest code).
  cold_lock_us       from the end of reset (every filter node at 0 V, the logic at its reset state)
                     through the sequencer's preset, the band search and the acquisition, to the first
                     reference edge after which the logic's lock output is high: the longest of the cold
                     starts of the band search over N below (SPREAD_N's 121 values of N at the corner's
                     temperature and at -40 and 105 C, every path of the search among them, band 0's
                     verify window included) and of the cold start at the corner's temperature and
                     N = 24 + 314573/2^20 (the registers' reset ratio); a run there without lock makes it
                     inf (cold_lock_worst). Printed as comment lines: the N, temperature and search path
                     of the longest, each temperature's longest and the longest with band 0 verified
                     there, and the cold start at the reset ratio (cold_lock_lines).
  frac_spur_dbc      (stretch) the worst fractional spur: for N = 24 + x and 23 + (1 - x), x = 2^-10 ..
                     1/8 (odd words), the loop locked from its preset at the corner's temperature, the
                     largest line of the output's TE spectrum (218 us at the reference edges, 20 kHz to
                     75 MHz), as a phase-modulation sideband in dBc (te_spur_dbc).
  jitter_rms_ps      at the slow corner alone (the row's corner; NOISE_CORNER), after the block
                     measurements and the figures above: a model estimate (from .noise and simulated
                     sensitivities) of the output's rms jitter from 10 kHz to 75 MHz, reference noise
                     excluded (jitter_figures, model/noise.py): the VCO's impulse sensitivity and its
                     devices' noise (tools/vco_noise.py) and the pump's, bias cell's, filter's,
                     divider's and detector's noise (tools/loop_noise.py), simulated by ngspice at the
                     operating point that pll_model.pick_preset gives for N = 24.0 (3.6 GHz) with that
                     band's pump code, and the VCO's pushing by vdda at the supply noise density the
                     IP requires (noise.SUPPLY_NOISE_V_RTHZ), each carried to the output through the
                     loop's transfer functions there (the filter loaded as in the loop); and the
                     MASH 1-1-1's share (jitter_mash_ps) from the model's own edge-by-edge run in
                     lock on the measured charge table at N = 24 + 314573/2^20 (noise.modulator_psd:
                     from its preset at that N, 16384 reference periods to settle, then the output's
                     time error at 2^20 reference edges, Welch), which carries the detector's bend
                     and the pump's mismatch as the model has them: the largest of that run with the
                     nominal pump and with each of the pump's mismatch samples (noise.modulator_runs,
                     side by side in UVULA_BLOCK_JOBS processes). Also printed, one line a source:
                     jitter_SOURCE_ps, each source's share (their squares sum to the total's), and
                     a comment line on the modulator's runs, each run's share (noise.modulator_line). RUNDIR/noise.json
                     holds the spectra by source and the total, RUNDIR/noise_measured.json the two
                     measurements as made (main's --noise combines them again). At the other corners
                     nothing of the jitter is run or printed.
  drift_lol_flags    rising edges of the logic's loss-of-lock flag, and falls of its lock flag, summed over
                     two ramps over 100 ms each (15 million reference cycles), -40 -> 105 C and
                     105 -> -40 C (DRIFT_DIRECTIONS), each after its own cold start at its start
                     temperature has locked; the drift tracker steps the fine bank from vtmon's hi/lo
                     (vtune against vthi/vtlo).
  drift_time_error_ps  the larger of the two ramps' largest output time error through the ramp and its
                     fine-bank steps:
                     max |TE - TE_0| over every edge of the ramp, TE_0 the mean TE over the
                     STEP_PRE_CYCLES reference edges before the ramp starts (TE: pll_model's output
                     time error against an ideal clock at N f_ref; only its changes count, since the
                     ideal clock is aligned in phase alone). The log also gives, for each fine step, the
                     largest |TE - TE_before| over the STEP_POST_CYCLES edges from the step on (TE_before:
                     the mean over the STEP_PRE_CYCLES edges before it), and the response to one fine
                     step forced in lock at the corner's temperature (fine_step_response).
                     Printed for each ramp: the fine codes it visited, its steps, vtune's range and its
                     worst time error. A ramp in which the tracker reaches an end of the fine bank (code
                     0 or the top code: fine_bank, from the params' fine table and middle code, which
                     must be the logic's reset code) or sets a sticky end flag (sat_hi, sat_lo) fails
                     the bench: the corner, direction, code and ramp cycle are printed and raised once
                     the log is written.

Blocks over temperature: in the cold starts and the ramps, the pump's currents, vmid, vthi, vtlo and
the detector's overlap are those measured at the corner's temperature and at each temperature end
(params' temp_ends), linear in temperature between them and held beyond (temperature_tables,
_blocks_at, updated every TEMP_EVERY cycles); the VCO's curves follow the temperature as pll_model
takes them; the filter, its node loads (C3 with the varactors and the monitor's input, C1 with the
pump's output) and the charge table's residual stay the corner's for the whole run.

Preset: the model's preset ties the filter's input to vmid through the measured path (params'
preset section, model/blocks.py's item 4b: vmid's source resistance and the pump's preset switch,
pll_model's module docstring), that of the start's temperature; a params dict without one fails the
cold start. Printed for the corner's cold start and each ramp's: the path, the preset's time constant,
the logic's preset hold (the twin's T_PRESET) and vtune - vmid at the first band-search trial's start
and at its counting window's start.

The band search over N (no row): cold starts with the logic's twin for N = 23.4 to 24.6 in 121 steps
(SPREAD_N) at the corner's temperature and at -40 and 105 C: the chosen band's vtune - vmid in lock
(min, max), the share of N whose vtune is above vthi or below vtlo (at that temperature), the runs
without lock, the bands chosen, and the linear view's bw and pm (in-lock gain ratio) on each chosen
band at its vtune there (with the pump, filter and bias cell measured at that temperature where they
were); with the seconds each temperature took (5.7 to 7.6 s a temperature at the three corners, on
the params of the CI run of commit 358b854 with the preset path measured on its netlists, two runs a
corner; the two ramps took 39.3 to 46.2 s together there, the whole model bench 60 to 79 s of one core).

Detector and pump: the model's detector and pump deliver the charge of the corner's charge table
(model/blocks.py's item 2b, measured by this bench: the pump bench's offset decks at 21 pin offsets
from -1.2 to +1.2 ns, denser near zero, at icp 3 and 4, the pump output started at vmid; pll_model's
module docstring has the equation), in the cold start, the drift ramp, the fine step and the spur runs
alike; a params dict without one fails the bench. Its 47 runs: a start run, an operating point and 21
offset decks a code, one delay run. With 17 offset decks a code (39 runs) they took 331 s of one core at typical (the offset decks 9.5 s each on
average, at most 13.4 s; the start runs 2.9 and 3.2 s, the operating points 0.6 and 0.8 s, the delay
run 1.5 s) in `python3 benches/loop.py model --corner typical --dir DIR` at commit feb9ce0 with
UVULA_BLOCK_JOBS=2; run beside the bench's other runs, they took the block measurements' wall time
from 661 s (the same command at commit e01b9fc) to 728 s. At fast (the same command and commit) they
took 348 s (10.0 s an offset deck) and ended last, 494 s into the block measurements against 324 s for
every other run: where the other runs leave no process idle, the table adds its own time over the
processes (about 87 s at BLOCK_JOBS = 4). RUNDIR/params.json holds the params dict measured. Printed before the figures, as comment
lines: for each table code the table's slope near lock (|dt| <= 100 ps) and far from it (300 to
1000 ps, each side), in fC/ps and uA/rad, the pump's DC currents and the charge at zero offset; the
slope averaged over the pin offsets of the loop in lock with the modulator running (lock_slope); and
for each band the linear loop's bandwidth and margin (model/loop_design.py) with the DC currents
(i_up + i_dn)/2, with the near-lock slope and with that in-lock mean in their place; the rows take the
in-lock mean.

The model and the logic run in one numba loop: each reference period the loop model advances to the
next reference edge, the twin's numba core (logic_twin.twin_step) takes that period's fb edge count and
hi/lo, and its outputs set band, fine, icp, preset and pd for the next period, so the twin sees every
cycle's inputs at compiled speed. Run times of each part go to RUNDIR/model_log.json (and the jitter
estimate's to RUNDIR/noise.json).
"""
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from numba import njit

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_design as ld  # noqa: E402
import pll_model as pm  # noqa: E402
import pump_measure  # noqa: E402
from pll_model import (SF_T, SF_TE, SF_X2, SF_TEMP, SI_NFB, SI_JBAND, SI_FINE, SI_PRESET,  # noqa: E402
                       SI_PD, CF_VTHI, CF_VTLO, CF_TEMPRATE, CF_VMID, CF_OVERLAP, _period)

F_LOW, F_HIGH = 3.51e9, 3.69e9
F_STEP = 0.5e6                 # frequency grid over the output range for the band split
NINT, FRAC, W = 24, 314573, 20
COLD_MAX_CYCLES = 15000        # 100 us: a cold start that has not locked by then fails
DRIFT_T0, DRIFT_T1 = -40.0, 105.0
DRIFT_CYCLES = 15_000_000      # 100 ms at 150 MHz
DRIFT_SETTLE_CYCLES = 3000     # after the lock flag, before the ramp starts
STEP_PRE_CYCLES = 150          # 1 us of TE before a fine step
STEP_POST_CYCLES = 1000        # 6.7 us after it (the tracker holds 1024 cycles between steps)
TRACE_EVERY = 10000            # drift trace decimation


def _twin():
    import logic_twin as lt
    return lt


# ------------------------------------------------------------------------------- loop dynamics

def band_split(params, temp_c=None, f_low=F_LOW, f_high=F_HIGH, step=F_STEP):
    """{band: [f ...]}: the output range split among the bands by the preset rule."""
    p = pm.as_params(params)
    freqs = np.arange(f_low, f_high + step / 2, step)
    bands, _ = pm.preset_bands(p, freqs, temp_c)
    if np.any(bands < 0):
        raise ValueError(f"no measured band reaches {freqs[bands < 0][0] / 1e9:.4f} GHz at the corner")
    parts = {}
    for b, f in zip(bands, freqs):
        parts.setdefault(int(b), []).append(float(f))
    return dict(sorted(parts.items()))


def loop_dynamics(params, icp_table, temp_c=None, values=None, gain_ratio=1.0):
    """Per covering band (ascending): band, f_hz (middle of its part), vtune, icp code, and
    linear_view's kvco, icp current, fc, pm, bw; plus the span of bw and pm over its part. GAIN_RATIO
    scales the detector-and-pump gain from linear_view's DC currents (i_up + i_dn)/2 (icp_a is then the
    scaled gain, icp_dc_a the DC mean): model_figures gives lock_slope's ratio."""
    p = pm.as_params(params)
    temp = p.temp_c if temp_c is None else float(temp_c)
    ratio = float(gain_ratio)
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"loop_dynamics: gain_ratio = {gain_ratio!r} is not a positive number")
    rows = []
    for band, freqs in band_split(p, temp).items():
        fmid = 0.5 * (freqs[0] + freqs[-1])
        code = int(icp_table[band])

        def view(f):
            v = p.vco.vtune_for(band, p.vco.fine_mid, f, temp)
            lv = pm.linear_view(p, band, v, code, f / p.fref, temp, values=values)
            if ratio != 1.0:
                vals = tuple(values) if values is not None else ld.with_loads(p.filter.values(), *p.loads.at(v))
                i = lv["icp_a"] * ratio
                fc, pmd = ld.crossover_and_margin(i, lv["kvco_hz_per_v"], f / p.fref, vals)
                lv = dict(lv, icp_dc_a=lv["icp_a"], icp_a=i, fc_hz=fc, pm_deg=pmd,
                          bw_hz=ld.closed_loop_bw(i, lv["kvco_hz_per_v"], f / p.fref, vals))
            return v, lv

        v, lv = view(fmid)
        ends = [view(f)[1] for f in (freqs[0], freqs[-1])]
        rows.append({"band": band, "f_hz": fmid, "f_part_hz": (freqs[0], freqs[-1]), "vtune": v, "icp": code,
                     **lv, "bw_span_hz": (min(e["bw_hz"] for e in ends + [lv]), max(e["bw_hz"] for e in ends + [lv])),
                     "pm_min_deg": min(e["pm_deg"] for e in ends + [lv])})
    return rows


def recommend_icp_table(corner_params, f3db=1.5e6, values=None, codes=None):
    """The band-to-icp table that keeps the bandwidth nearest f3db: for each band, the measured pump code
    that minimises the largest |ln(bw / f3db)| over the corners in which that band covers part of the
    output range (bw at the middle of the band's part, as in loop_dynamics, with the pump's DC currents
    as the gain: the rows' in-lock ratio is not applied here); a band that no corner uses
    takes the code of the nearest band that one does. corner_params: a list of params dicts; codes:
    the candidate codes (default every integer code measured).
    Returns (table of 32 codes, {band: {code: worst |ln(bw/f3db)|}})."""
    ps = [pm.as_params(c) for c in corner_params]
    if codes is None:
        codes = sorted({int(c) for p in ps for c in p.pump.codes if float(c).is_integer()})
    if not codes:
        raise ValueError("no integer pump code was measured")
    worst = {}
    for p in ps:
        for band, freqs in band_split(p).items():
            fmid = 0.5 * (freqs[0] + freqs[-1])
            v = p.vco.vtune_for(band, p.vco.fine_mid, fmid, p.temp_c)
            for code in codes:
                if not p.pump.codes[0] <= code <= p.pump.codes[-1]:
                    continue
                bw = pm.linear_view(p, band, v, code, fmid / p.fref, values=values)["bw_hz"]
                d = worst.setdefault(band, {})
                d[code] = max(d.get(code, 0.0), abs(math.log(bw / f3db)))
    if not worst:
        raise ValueError("no band covers the output range")
    table = []
    for band in range(32):
        near = min(worst, key=lambda b: (abs(b - band), b))
        table.append(min(worst[near], key=lambda c: (worst[near][c], c)))
    return table, worst


def div_headroom_pct(params):
    p = pm.as_params(params)
    if p.div_fmax is None:
        raise ValueError("params: no divider measurement (div.fmax_hz)")
    f_top = p.vco.f_max_measured() + float(np.max(p.vco.fine_off))
    return 100.0 * (p.div_fmax / f_top - 1.0), f_top


# ------------------------------------------------------------------------- model with the logic

TEMP_EVERY = 1000              # cycles between updates of the blocks' temperature tables in a run (0.01 K)


@njit(cache=True)
def _blocks_at(temp, tt, up_t, dn_t, bias_t, up, dn, cfg):
    """The pump's current tables (16 codes, vout) and vmid, vthi, vtlo and the detector's overlap at TEMP,
    linear in temperature between the measured ones tt (ascending; held beyond the ends), into up, dn
    and cfg."""
    n = tt.size
    k = 0
    a = 0.0
    if n > 1:
        while k < n - 2 and temp > tt[k + 1]:
            k += 1
        a = (temp - tt[k]) / (tt[k + 1] - tt[k])
        if a < 0.0:
            a = 0.0
        if a > 1.0:
            a = 1.0
    k1 = k + 1 if n > 1 else k
    for c in range(up.shape[0]):
        for j in range(up.shape[1]):
            up[c, j] = (1 - a) * up_t[k, c, j] + a * up_t[k1, c, j]
            dn[c, j] = (1 - a) * dn_t[k, c, j] + a * dn_t[k1, c, j]
    cfg[CF_VMID] = (1 - a) * bias_t[k, 0] + a * bias_t[k1, 0]
    cfg[CF_VTHI] = (1 - a) * bias_t[k, 1] + a * bias_t[k1, 1]
    cfg[CF_VTLO] = (1 - a) * bias_t[k, 2] + a * bias_t[k1, 2]
    cfg[CF_OVERLAP] = (1 - a) * bias_t[k, 3] + a * bias_t[k1, 3]


def temperature_tables(params):
    """The blocks measured at each temperature (the corner's and params' temp_ends, ascending):
    (tt, up_t (T, 16, vout), dn_t, bias_t (T, 4: vmid, vthi, vtlo, overlap_s), ok (16,)): a code counts
    as measured (ok) only where every temperature measured it; every temperature's pump must share the
    corner's vout grid. A params dict without temp_ends gives the corner's alone."""
    p = pm.as_params(params)
    raw = p.raw
    import blocks
    temps = sorted([p.temp_c] + [float(k) for k in raw.get("temp_ends", {})])
    ps = [p if t == p.temp_c else pm.as_params(blocks.at_temperature(raw, t)) for t in temps]
    nv = p.pump.vout.size
    up_t, dn_t = np.zeros((len(temps), 16, nv)), np.zeros((len(temps), 16, nv))
    bias_t = np.zeros((len(temps), 4))
    ok = np.ones(16, np.int64)
    for i, q in enumerate(ps):
        if q.pump.vout.shape != p.pump.vout.shape or not np.allclose(q.pump.vout, p.pump.vout, rtol=0, atol=1e-12):
            raise ValueError(f"params: the pump at {temps[i]:g} C is measured on another vout grid than the corner's")
        up, dn, ok_i = _pump_tables(q)
        up_t[i], dn_t[i] = up, dn
        ok &= ok_i
        bias_t[i] = (q.vmid, q.vthi, q.vtlo, q.pump.overlap)
    return np.array(temps), up_t, dn_t, bias_t, ok


def blocks_at(params, temp_c):
    """(up, dn, cfg entries {vmid, vthi, vtlo, overlap}) at TEMP_C from temperature_tables (as a run takes them)."""
    tt, up_t, dn_t, bias_t, _ = temperature_tables(params)
    up, dn, cfg = np.zeros(up_t.shape[1:]), np.zeros(dn_t.shape[1:]), np.zeros(pm.N_CF)
    _blocks_at(float(temp_c), tt, up_t, dn_t, bias_t, up, dn, cfg)
    return up, dn, {"vmid": cfg[CF_VMID], "vthi": cfg[CF_VTHI], "vtlo": cfg[CF_VTLO], "overlap": cfg[CF_OVERLAP]}


def _make_closed():
    lt = _twin()
    twin_step = lt.twin_step
    I_BAND_Q, I_FINE_Q, I_ICP_Q = lt.IDX["band_q"], lt.IDX["fine_q"], lt.IDX["icp_q"]
    I_PRESET_Q, I_PD_Q, I_LOCK_Q, I_LOL, I_ST = lt.IDX["preset_q"], lt.IDX["pd_q"], lt.IDX["lock_q"], lt.IDX["lol"], lt.IDX["st"]
    I_CAL_FAIL = lt.IDX["cal_fail"]
    I_SAT_HI, I_SAT_LO = lt.IDX["sat_hi"], lt.IDX["sat_lo"]

    @njit(cache=False)
    def cycle(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab, idn_tab, icp_ok, ts, x, xo, c, fbt, ext, icp,
              knots, fine_tab, qdt, qr_tab, pxs):
        """One reference period of the loop model, then one tick of the twin; applies its outputs.
        Returns the icp code now in force, -1 if the twin asks for a pump code that was not measured,
        -2 if it asks for a fine code beyond the measured table."""
        nfb0 = si[SI_NFB]
        _period(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab[icp], idn_tab[icp], x, xo, c, fbt, 0, ext,
                knots, fine_tab, qdt, qr_tab[icp], pxs)
        vt = sf[SF_X2]
        hi = 1 if vt > cfg[CF_VTHI] else 0
        lo = 1 if vt < cfg[CF_VTLO] else 0
        twin_step(ts, si[SI_NFB] - nfb0, hi, lo)
        si[SI_JBAND] = ts[I_BAND_Q]
        si[SI_FINE] = ts[I_FINE_Q]
        if ts[I_FINE_Q] < 0 or ts[I_FINE_Q] >= fine_tab.size:
            return -2
        si[SI_PRESET] = ts[I_PRESET_Q]
        si[SI_PD] = ts[I_PD_Q]
        icp = ts[I_ICP_Q]
        if icp_ok[icp] == 0:
            return -1
        return icp

    @njit(cache=False)
    def cold(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab, idn_tab, icp_ok, ts, icp, ncyc,
             o_t, o_vt, o_te, o_band, o_fine, o_icp, o_preset, o_lock, o_st, stop_after_lock, knots, fine_tab,
             qdt, qr_tab, pxs, tt, up_t, dn_t, bias_t):
        """Run until the lock output has been high for stop_after_lock cycles, or ncyc cycles. The pump's
        tables (iup_tab, idn_tab: written here), vmid, vthi, vtlo and the overlap follow the run's
        temperature (_blocks_at from tt, up_t, dn_t, bias_t, every TEMP_EVERY cycles).
        Returns (cycles run, index of the first cycle with lock high or -1, icp or cycle's code for a bad one)."""
        x = np.empty(3)
        xo = np.empty(3)
        c = np.empty((coef.shape[2], 4))
        fbt = np.empty(0)
        ext = np.empty(2)
        first = -1
        for k in range(ncyc):
            if k % TEMP_EVERY == 0:
                _blocks_at(sf[SF_TEMP], tt, up_t, dn_t, bias_t, iup_tab, idn_tab, cfg)
            icp = cycle(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab, idn_tab, icp_ok, ts, x, xo, c,
                        fbt, ext, icp, knots, fine_tab, qdt, qr_tab, pxs)
            o_t[k] = sf[SF_T]
            o_vt[k] = sf[SF_X2]
            o_te[k] = sf[SF_TE]
            o_band[k] = ts[I_BAND_Q]
            o_fine[k] = ts[I_FINE_Q]
            o_icp[k] = ts[I_ICP_Q]
            o_preset[k] = ts[I_PRESET_Q]
            o_lock[k] = ts[I_LOCK_Q]
            o_st[k] = ts[I_ST]
            if icp < 0:
                return k + 1, first, icp
            if first < 0 and ts[I_LOCK_Q] == 1:
                first = k
            if first >= 0 and k - first >= stop_after_lock:
                return k + 1, first, icp
            if ts[I_CAL_FAIL] == 1 and first < 0 and k > 100:
                return k + 1, first, icp
        return ncyc, first, icp

    @njit(cache=False)
    def drift(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab, idn_tab, icp_ok, ts, icp, ncyc,
              npre, npost, every, st_cycle, st_fine, st_dev, tr_temp, tr_vt, tr_fine, tr_te, stats, te0, fine_top, knots,
              fine_tab, qdt, qr_tab, pxs, tt, up_t, dn_t, bias_t):
        """The ramp: ncyc cycles at the temperature rate in cfg. Per fine step: its cycle, new code and
        largest |TE - mean TE of the npre cycles before| over npost cycles. stats: [steps recorded, lol
        rises, lock falls, vtune min, vtune max, TE min, TE max, bad icp, steps seen, trace length,
        largest |TE - te0| over the ramp, first cycle at which the fine code is 0 or fine_top (-1: none),
        that code, first cycle at which a sticky end flag is set (-1: none), that flag (+1 sat_hi, -1
        sat_lo), lowest and highest fine code]; te0 the mean TE before the ramp. The pump's tables,
        vmid, vthi, vtlo and the overlap follow the ramp's temperature as in cold."""
        x = np.empty(3)
        xo = np.empty(3)
        c = np.empty((coef.shape[2], 4))
        fbt = np.empty(0)
        ext = np.empty(2)
        ring = np.zeros(npre)
        nring = 0
        fine_prev = ts[I_FINE_Q]
        lol_prev = ts[I_LOL]
        lock_prev = ts[I_LOCK_Q]
        nstep = 0
        seen = 0
        open_left = 0
        te_ref = 0.0
        dev = 0.0
        vmin = 1e9
        vmax = -1e9
        temin = 1e9
        temax = -1e9
        lol_rises = 0
        lock_falls = 0
        ntr = 0
        dev_all = 0.0
        end_cycle = -1
        end_code = -1
        sat_cycle = -1
        sat_flag = 0
        fmin = fine_prev
        fmax = fine_prev
        if fine_prev == 0 or fine_prev == fine_top:
            end_cycle = 0
            end_code = fine_prev
        for k in range(ncyc):
            if k % TEMP_EVERY == 0:
                _blocks_at(sf[SF_TEMP], tt, up_t, dn_t, bias_t, iup_tab, idn_tab, cfg)
            icp = cycle(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup_tab, idn_tab, icp_ok, ts, x, xo, c,
                        fbt, ext, icp, knots, fine_tab, qdt, qr_tab, pxs)
            if icp < 0:
                stats[7] = icp
                break
            te = sf[SF_TE]
            vt = sf[SF_X2]
            vmin = min(vmin, vt)
            vmax = max(vmax, vt)
            temin = min(temin, ext[0])
            temax = max(temax, ext[1])
            dev_all = max(dev_all, abs(ext[0] - te0), abs(ext[1] - te0))
            f_now = ts[I_FINE_Q]
            fmin = min(fmin, f_now)
            fmax = max(fmax, f_now)
            if end_cycle < 0 and (f_now == 0 or f_now == fine_top):
                end_cycle = k
                end_code = f_now
            if sat_cycle < 0 and (ts[I_SAT_HI] == 1 or ts[I_SAT_LO] == 1):
                sat_cycle = k
                sat_flag = 1 if ts[I_SAT_HI] == 1 else -1
            if ts[I_LOL] == 1 and lol_prev == 0:
                lol_rises += 1
            if ts[I_LOCK_Q] == 0 and lock_prev == 1:
                lock_falls += 1
            lol_prev = ts[I_LOL]
            lock_prev = ts[I_LOCK_Q]
            if f_now != fine_prev:
                # a step takes effect in the next period: close an open window, open a new one
                if open_left > 0 and nstep > 0:
                    st_dev[nstep - 1] = dev
                seen += 1
                if nstep < st_cycle.size:
                    m = 0.0
                    n = min(nring, npre)
                    for q in range(n):
                        m += ring[q]
                    te_ref = m / max(n, 1)
                    st_cycle[nstep] = k
                    st_fine[nstep] = f_now
                    dev = 0.0
                    nstep += 1
                    open_left = npost
                fine_prev = f_now
            elif open_left > 0:
                d = max(abs(ext[0] - te_ref), abs(ext[1] - te_ref))
                if d > dev:
                    dev = d
                open_left -= 1
                if open_left == 0:
                    st_dev[nstep - 1] = dev
            ring[nring % npre] = te
            nring += 1
            if k % every == 0 and ntr < tr_temp.size:
                tr_temp[ntr] = sf[SF_TEMP]
                tr_vt[ntr] = vt
                tr_fine[ntr] = f_now
                tr_te[ntr] = te
                ntr += 1
        if open_left > 0 and nstep > 0:
            st_dev[nstep - 1] = dev
        stats[0] = nstep
        stats[1] = lol_rises
        stats[2] = lock_falls
        stats[3] = vmin
        stats[4] = vmax
        stats[5] = temin
        stats[6] = temax
        stats[8] = seen
        stats[9] = ntr
        stats[10] = dev_all
        stats[11] = end_cycle
        stats[12] = end_code
        stats[13] = sat_cycle
        stats[14] = sat_flag
        stats[15] = fmin
        stats[16] = fmax
        return icp

    return cold, drift


_CLOSED = None


def closed_loop():
    global _CLOSED
    if _CLOSED is None:
        _CLOSED = _make_closed()
    return _CLOSED


def _pump_tables(p):
    nv = p.pump.vout.size
    up, dn, ok = np.zeros((16, nv)), np.zeros((16, nv)), np.zeros(16, np.int64)
    for code in range(16):
        if p.pump.codes[0] <= code <= p.pump.codes[-1]:
            up[code], dn[code] = p.pump.tables(code)
            ok[code] = 1
    return up, dn, ok


def _charge_tables(p, ok):
    """(grid, r at each code 0..15 on it): the charge table's residual (pll_model.ChargeTable) at every
    measured code, zeros elsewhere; an empty grid and rows without a table."""
    t = p.pump.table
    if t is None:
        return np.zeros(0), np.zeros((16, 0))
    qr = np.zeros((16, t.grid.size))
    for code in range(16):
        if ok[code]:
            qr[code] = t.residual(code)
    return np.ascontiguousarray(t.grid), qr


def fine_bank(params):
    """(codes, middle code, top code) of the fine bank, from the params (vco.fine_hz's length and
    vco.fine_mid); the logic's twin must start the bank at the same middle code (its reset state) and its
    drift tracker must stop at the same top code (its saturation code), else ValueError."""
    p = pm.as_params(params)
    lt = _twin()
    n, mid = int(p.vco.fine_off.size), int(p.vco.fine_mid)
    twin_mid = int(lt.new_state()[lt.IDX["fine"]])
    if twin_mid != mid:
        raise ValueError(f"the fine bank: the params' middle code {mid} ({n} codes) is not the logic's reset code {twin_mid}")
    return n, mid, n - 1


def _ratio(n_ratio):
    """(nint, frac) of a ratio N on the registers' W-bit fraction (frac rounded)."""
    nint = int(math.floor(n_ratio))
    frac = int(round((n_ratio - nint) * 2 ** W))
    if frac == 2 ** W:
        nint, frac = nint + 1, 0
    return nint, frac


def _start(p, temp_c, vtune0, regs, nint=NINT, frac=FRAC):
    lt = _twin()
    m = pm.LoopModel(p, nint, frac, W, vtune0=vtune0, first_ref_s=1 / p.fref, temp_c=temp_c)
    # the preset's path as measured at the start's temperature where it was (a temperature end's)
    end = p.raw.get("temp_ends", {}).get(f"{float(temp_c):g}") if temp_c is not None else None
    if end is not None and float(temp_c) != p.temp_c:
        if "preset" in end:
            m.set_preset_path(end["preset"])
        elif p.preset is not None:
            raise ValueError(f"params: temp_ends {float(temp_c):g} has no preset section, the corner has one")
    regs = dict(regs or {})
    if (nint, frac) != (NINT, FRAC):
        regs.update(nint=nint, frac=frac)
    t = lt.CtrlTwin(regs or None)
    ts = t.s
    if t.fine >= p.vco.fine_off.size:
        raise ValueError(f"the logic's reset fine code {t.fine} is beyond the measured table ({p.vco.fine_off.size} codes)")
    m.set_codes(t.band, t.fine, 3, t.preset, t.pd)
    tt, up_t, dn_t, bias_t, ok = temperature_tables(p)
    up, dn = np.zeros(up_t.shape[1:]), np.zeros(dn_t.shape[1:])
    _blocks_at(float(m.sf[SF_TEMP]), tt, up_t, dn_t, bias_t, up, dn, m.cfg)
    if not ok[t.icp]:
        raise ValueError(f"the logic's reset icp code {t.icp} was not measured")
    return m, ts, t.icp, up, dn, ok, _charge_tables(p, ok), (tt, up_t, dn_t, bias_t)


def cold_start(params, temp_c=None, vtune0=0.0, regs=None, max_cycles=COLD_MAX_CYCLES, after_lock=0, nint=NINT,
               frac=FRAC):
    """From the end of reset to the lock flag, with the logic's twin, at N = nint + frac/2^W (the twin's
    ratio register set to it). Returns a dict: lock_us (NaN if no lock within max_cycles), per-cycle
    arrays, the model and twin states to go on from, and the preset's figures (preset_figures)."""
    p = pm.as_params(params)
    m, ts, icp, up, dn, ok, (qdt, qr), temp_tabs = _start(p, temp_c, vtune0, regs, nint, frac)
    cold, _ = closed_loop()
    n = int(max_cycles)
    o = {k: np.zeros(n) for k in ("t", "vt", "te")}
    o.update({k: np.zeros(n, np.int64) for k in ("band", "fine", "icp", "preset", "lock", "st")})
    f = m.filter                  # the filter as the loop loads it for this run (pll_model.LoopModel)
    nrun, first, icp = cold(m.sf, m.si, m.cfg, f.lam, f.V, f.Vinv, f.b, m.pre, p.vco.coef, p.vco.temps, p.pump.vout,
                            up, dn, ok, ts, icp, n, o["t"], o["vt"], o["te"], o["band"], o["fine"], o["icp"],
                            o["preset"], o["lock"], o["st"], int(after_lock), p.vco.vt, p.vco.fine_off, qdt, qr, m.pxs,
                            *temp_tabs)
    if icp == -2:
        raise ValueError(f"the logic asked for fine code {o['fine'][nrun - 1]}, beyond the measured table "
                         f"({p.vco.fine_off.size} codes)")
    if icp < 0:
        raise ValueError(f"the logic asked for pump code {o['icp'][nrun - 1]}, which was not measured")
    o = {k: v[:nrun] for k, v in o.items()}
    lock_us = float(o["t"][first] * 1e6) if first >= 0 else math.nan
    lt = _twin()
    st = o["st"]
    searches = int(np.count_nonzero((st[1:] == lt.SEARCH) & (st[:-1] != lt.SEARCH))) + int(st.size > 0 and st[0] == lt.SEARCH)
    return {"lock_us": lock_us, "first_lock_cycle": first, "cycles": nrun, "trace": o, "model": m, "twin": ts,
            "icp": icp, "tables": (up, dn, ok), "charge_tables": (qdt, qr), "temperature_tables": temp_tabs,
            "band": int(o["band"][-1]),
            "cal_fail": int(ts[lt.IDX["cal_fail"]]), "n": nint + frac / 2 ** W,
            "verify": int(ts[lt.IDX["verify"]]), "searches": searches,
            "preset": preset_figures(p, m, o)}


def search_preset(params, temp_c=None):
    """The loop's start as the logic leaves it after its band search: a cold start (cold_start, at the
    corner's temperature unless TEMP_C, N = NINT + FRAC/2^W) through the logic's twin to its lock flag;
    the band, fine code and pump code that the twin's registers then hold, and the tuning voltage where
    that band at that fine code reaches N f_ref (Vco.vtune_for). Returns {"band", "fine", "icp",
    "vtune", "lock_us"}. Fails when the search fails (cal_fail), the loop does not lock within the cold
    start's cycles, or that band does not reach N f_ref within the measured tuning range."""
    p = pm.as_params(params)
    temp = p.temp_c if temp_c is None else float(temp_c)
    r = cold_start(p, temp_c=temp)
    lt = _twin()
    ts = r["twin"]
    if r["cal_fail"]:
        raise ValueError(f"the band search failed at {temp:g} C (cal_fail), band {r['band']}")
    if not math.isfinite(r["lock_us"]):
        raise ValueError(f"the cold start at {temp:g} C did not lock within {r['cycles']} cycles")
    band, fine, icp = int(ts[lt.IDX["band_q"]]), int(ts[lt.IDX["fine_q"]]), int(ts[lt.IDX["icp_q"]])
    target = r["n"] * p.fref
    vtune = p.vco.vtune_for(band, fine, target, temp)
    if vtune is None:
        raise ValueError(f"band {band} at fine {fine} does not reach {target / 1e9:.6f} GHz at {temp:g} C within "
                         "the measured tuning range")
    return {"band": band, "fine": fine, "icp": icp, "vtune": float(vtune), "lock_us": r["lock_us"]}


def preset_figures(params, model, trace):
    """The preset of a cold start: its time constant (LoopModel.preset_tau_s, Filter.preset_tau), the
    logic's preset hold (the twin's T_PRESET), and vtune - vmid at the reference edge at which the
    sequencer enters the band search (the first cycle whose state is SEARCH: the first trial's start)
    and SB_S cycles later (its counting window's start); NaN where the run never reaches the search."""
    p = pm.as_params(params)
    lt = _twin()
    st = np.asarray(trace["st"])
    k = np.nonzero(st == lt.SEARCH)[0]
    k0 = int(k[0]) if k.size else -1
    vt = np.asarray(trace["vt"])
    kw = k0 + lt.SB_S
    vmid = float(model.cfg[CF_VMID])              # vmid at the run's temperature (_blocks_at)
    return {"tau_s": float(model.preset_tau_s), "r_ohm": float(model.preset_r_ohm), "vmid_v": vmid,
            "hold_cycles": int(lt.T_PRESET), "search_cycle": k0,
            "err_search_v": float(vt[k0] - vmid) if k0 >= 0 else math.nan,
            "err_window_v": float(vt[kw] - vmid) if 0 <= k0 and kw < vt.size else math.nan}


def preset_line(corner, pf, where=""):
    return (f"# preset{where} ({corner}): path {pf['r_ohm']:.0f} ohm (vmid's source and the switch), time constant "
            f"{pf['tau_s'] * 1e6:.3f} us = {pf['tau_s'] * 150e6:.0f} reference cycles; the logic's preset hold "
            f"{pf['hold_cycles']} cycles; vtune - vmid {pf['err_search_v'] * 1e3:+.2f} mV at the first band-search "
            f"trial's start (cycle {pf['search_cycle']}), {pf['err_window_v'] * 1e3:+.2f} mV at its counting window's "
            f"start")


DRIFT_DIRECTIONS = ((DRIFT_T0, DRIFT_T1), (DRIFT_T1, DRIFT_T0))


def drift_run(params, regs=None, ncyc=DRIFT_CYCLES, t0=DRIFT_T0, t1=DRIFT_T1):
    """Cold start at t0 to lock, DRIFT_SETTLE_CYCLES more, then the ramp t0 -> t1 over ncyc cycles (either
    direction). The fine bank's ends (fine_bank: code 0 and the top code) and the logic's sticky end
    flags (sat_hi, sat_lo) are watched: end_cycle/end_code the first cycle of the ramp with the code at
    an end (0 if it starts there), sat_cycle/sat_flag the first with a flag set (-1: none)."""
    p = pm.as_params(params)
    _, _, top = fine_bank(p)
    cs = cold_start(p, temp_c=t0, regs=regs, after_lock=DRIFT_SETTLE_CYCLES)
    if math.isnan(cs["lock_us"]):
        raise ValueError(f"the cold start at {t0} C did not lock in {COLD_MAX_CYCLES} cycles")
    m, ts, icp = cs["model"], cs["twin"], cs["icp"]
    up, dn, ok = cs["tables"]
    qdt, qr = cs["charge_tables"]
    _, drift = closed_loop()
    m.cfg[CF_TEMPRATE] = (t1 - t0) / (ncyc / p.fref)
    cap = 256
    st_cycle, st_fine, st_dev = np.zeros(cap, np.int64), np.zeros(cap, np.int64), np.zeros(cap)
    ntr = ncyc // TRACE_EVERY + 1
    tr = [np.zeros(ntr) for _ in range(4)]
    stats = np.zeros(17)
    te0 = float(np.mean(cs["trace"]["te"][-STEP_PRE_CYCLES:]))
    fine_start = int(ts[_twin().IDX["fine_q"]])
    f = m.filter                  # the filter as the loop loads it for this run (pll_model.LoopModel)
    icp = drift(m.sf, m.si, m.cfg, f.lam, f.V, f.Vinv, f.b, m.pre, p.vco.coef, p.vco.temps, p.pump.vout, up, dn, ok, ts,
                icp, int(ncyc), STEP_PRE_CYCLES, STEP_POST_CYCLES, TRACE_EVERY, st_cycle, st_fine, st_dev, *tr, stats, te0,
                int(top), p.vco.vt, p.vco.fine_off, qdt, qr, m.pxs, *cs["temperature_tables"])
    m.cfg[CF_TEMPRATE] = 0.0
    if stats[7] == -2:
        raise ValueError(f"the logic asked for a fine code beyond the measured table ({top + 1} codes) during the "
                         f"drift run {t0:g} -> {t1:g} C")
    if stats[7]:
        raise ValueError("the logic asked for a pump code that was not measured during the drift run")
    nstep = int(stats[0])
    return {"t0_c": float(t0), "t1_c": float(t1), "cold_lock_us": cs["lock_us"], "band": cs["band"], "steps": nstep,
            "steps_seen": int(stats[8]),
            "step_cycle": st_cycle[:nstep], "step_fine": st_fine[:nstep], "step_dev_s": st_dev[:nstep],
            "lol_rises": int(stats[1]), "lock_falls": int(stats[2]), "vtune_range": (stats[3], stats[4]),
            "te_range_s": (stats[5], stats[6]), "temp_end": float(m.sf[SF_TEMP]), "te_dev_max_s": float(stats[10]),
            "fine_start": fine_start, "fine_range": (int(stats[15]), int(stats[16])), "fine_top": int(top),
            "end_cycle": int(stats[11]), "end_code": int(stats[12]), "sat_cycle": int(stats[13]),
            "sat_flag": int(stats[14]), "preset": cs["preset"], "up_end": up.copy(), "dn_end": dn.copy(),
            "levels_end": {"vmid": float(m.cfg[CF_VMID]), "vthi": float(m.cfg[CF_VTHI]), "vtlo": float(m.cfg[CF_VTLO]),
                           "overlap": float(m.cfg[CF_OVERLAP])},
            "trace": dict(zip(("temp_c", "vtune_v", "fine", "te_s"), (a[:int(stats[9])] for a in tr))),
            "final_lock": int(ts[_twin().IDX["lock_q"]])}


def drift_direction(dr):
    return f"{dr['t0_c']:g} -> {dr['t1_c']:g} C"


def drift_end_failure(dr, corner):
    """The failure text of a ramp whose tracker reached an end of the fine bank (code 0 or the top code)
    or set a sticky end flag, else None."""
    if dr["end_cycle"] < 0 and dr["sat_cycle"] < 0:
        return None
    parts = []
    if dr["end_cycle"] >= 0:
        parts.append(f"fine code {dr['end_code']} (an end of 0..{dr['fine_top']}) at ramp cycle {dr['end_cycle']}")
    if dr["sat_cycle"] >= 0:
        parts.append(f"{'sat_hi' if dr['sat_flag'] > 0 else 'sat_lo'} set at ramp cycle {dr['sat_cycle']}")
    return (f"drift ramp at {corner}, {drift_direction(dr)}: the drift tracker reached the end of the fine bank: "
            + "; ".join(parts))


def drift_line(corner, dr):
    lo, hi = dr["vtune_range"]
    return (f"# drift {drift_direction(dr)} ({corner}): band {dr['band']}, fine {dr['fine_start']} at the start, codes "
            f"{dr['fine_range'][0]}..{dr['fine_range'][1]} of 0..{dr['fine_top']}, {dr['steps_seen']} steps, vtune "
            f"{lo:.4f}..{hi:.4f} V, worst time error {dr['te_dev_max_s'] * 1e12:.2f} ps, lol rises {dr['lol_rises']}, "
            f"lock falls {dr['lock_falls']}, lock at the end {dr['final_lock']}")


def drift_figures(params, corner=None, regs=None, ncyc=DRIFT_CYCLES, directions=DRIFT_DIRECTIONS):
    """Both ramps (DRIFT_DIRECTIONS, each from its own cold start): (figures, runs, failures) with
    drift_time_error_ps the worst of the ramps' and drift_lol_flags their sum; failures the
    drift_end_failure texts (the caller raises them once the rest is written)."""
    runs = [drift_run(params, regs=regs, ncyc=ncyc, t0=t0, t1=t1) for t0, t1 in directions]
    figures = {"drift_lol_flags": float(sum(d["lol_rises"] + d["lock_falls"] for d in runs)),
               "drift_time_error_ps": max(d["te_dev_max_s"] for d in runs) * 1e12}
    failures = [f for f in (drift_end_failure(d, corner) for d in runs) if f]
    return figures, runs, failures


# --------------------------------------------------------------- the band search's vtune over N

SPREAD_N = (23.4, 24.6, 121)   # the output range's ratios, 0.01 apart
SPREAD_READ = 256              # cycles of vtune averaged, ending at the first lock cycle


def vtune_spread(params, regs=None, temp_c=None, n_values=None):
    """Cold starts (the logic's twin, as cold_start) for each N of N_VALUES (default SPREAD_N's 121) at
    TEMP_C: per N the chosen band and vtune - vmid in lock (the mean over the SPREAD_READ cycles up to
    the first cycle of the lock flag, the fine bank at its middle code then); summary: vtune - vmid's
    min and max, and the share of N whose vtune is above vthi or below vtlo; runs without lock are
    counted apart (cal_fail or none within COLD_MAX_CYCLES) and kept out of the min and max. Each row also
    holds the run's lock_us (locked rows), verify (1: the search ended with band 0 counted in its
    sixth window) and searches (the passes through the band search)."""
    p = pm.as_params(params)
    ns = np.linspace(*SPREAD_N) if n_values is None else np.asarray(n_values, float)
    temp = p.temp_c if temp_c is None else float(temp_c)
    levels = blocks_at(p, temp)[2]                # vmid, vthi and vtlo there (as the run takes them)
    rows = []
    for n in ns:
        nint, frac = _ratio(float(n))
        cs = cold_start(p, temp_c=temp_c, regs=regs, nint=nint, frac=frac)
        k = cs["first_lock_cycle"]
        if k < 0:
            rows.append({"n": float(n), "band": cs["band"], "locked": False, "cal_fail": cs["cal_fail"],
                         "dv": math.nan, "verify": cs["verify"], "searches": cs["searches"]})
            continue
        v = float(np.mean(cs["trace"]["vt"][max(0, k - SPREAD_READ + 1):k + 1]))
        rows.append({"n": float(n), "band": cs["band"], "locked": True, "cal_fail": cs["cal_fail"],
                     "dv": v - levels["vmid"], "vtune": v, "lock_us": cs["lock_us"], "verify": cs["verify"],
                     "searches": cs["searches"], "err_search_v": cs["preset"]["err_search_v"]})
    return {"temp_c": temp, "levels": levels, "rows": rows, **spread_summary(rows, levels)}


def spread_summary(rows, levels):
    """min/max of vtune - vmid over the locked rows, the share of all rows above vthi or below vtlo
    (LEVELS: {"vmid", "vthi", "vtlo"}), the rows without lock, the bands chosen."""
    if not rows:
        raise ValueError("vtune_spread: no N values")
    vmid, vthi, vtlo = levels["vmid"], levels["vthi"], levels["vtlo"]
    locked = [r for r in rows if r["locked"]]
    dv = np.array([r["dv"] for r in locked])
    hi = sum(1 for r in locked if r["dv"] + vmid > vthi)
    lo = sum(1 for r in locked if r["dv"] + vmid < vtlo)
    return {"dv_min_v": float(dv.min()) if dv.size else math.nan, "dv_max_v": float(dv.max()) if dv.size else math.nan,
            "share_above": hi / len(rows), "share_below": lo / len(rows), "unlocked": len(rows) - len(locked),
            "bands": sorted({int(r["band"]) for r in locked})}


def spread_line(corner, sp, seconds):
    return (f"# band search over N {SPREAD_N[0]}..{SPREAD_N[1]} ({len(sp['rows'])} values) at {sp['temp_c']:g} C "
            f"({corner}): vtune - vmid {sp['dv_min_v'] * 1e3:+.1f} to {sp['dv_max_v'] * 1e3:+.1f} mV, "
            f"{100 * sp['share_above']:.1f} % of N above vthi, {100 * sp['share_below']:.1f} % below vtlo, "
            f"{sp['unlocked']} without lock; bands {sp['bands']}; {seconds:.1f} s")


def search_path(row):
    """The band search's path of a cold start (a vtune_spread row or {"verify", "searches"})."""
    text = "band 0 verified, six windows" if row["verify"] else "five windows"
    if row["searches"] != 1:
        text += f", {row['searches']} passes through the search"
    return text


def cold_lock_worst(spreads, reset_start=None):
    """cold_lock_us over the band search's N sweeps: SPREADS, vtune_spread results (one a temperature);
    RESET_START, {"n", "temp_c", "lock_us", "verify", "searches"} of the cold start at the reset ratio (NaN
    lock_us: no lock), or None. Returns {"lock_us": the longest of every run, inf if any run did not lock;
    "n", "temp_c", "path": that run's (the first unlocked run's when inf); "unlocked": [(n, temp_c)];
    "per_temp": per spread {"temp_c", "lock_us" (inf if a row did not lock), "n", "path" (the longest
    locked row's), "top_count" (the locked rows within 1 ns of it), "verify_count", "verify_lock_us",
    "verify_n", "count"} (verify_*: the rows whose search verified band 0; NaN and None when none did)}.
    A locked row without a finite lock_us, or no runs at all, raises."""
    cands, unlocked, per = [], [], []
    for sp in spreads:
        temp = float(sp["temp_c"])
        rows = sp["rows"]
        if not rows:
            raise ValueError(f"cold_lock_worst: the spread at {temp:g} C has no N")
        t_cands = []
        for r in rows:
            if not r["locked"]:
                unlocked.append((float(r["n"]), temp))
                continue
            us = float(r["lock_us"])
            if not math.isfinite(us) or us <= 0:
                raise ValueError(f"cold_lock_worst: N = {r['n']:g} at {temp:g} C is locked with lock_us {us!r}")
            t_cands.append((us, float(r["n"]), temp, r))
        cands += t_cands
        ver = [c for c in t_cands if c[3]["verify"]]
        top = max(t_cands, key=lambda c: c[0]) if t_cands else None
        vtop = max(ver, key=lambda c: c[0]) if ver else None
        per.append({"temp_c": temp, "count": len(rows),
                    "lock_us": math.inf if len(t_cands) < len(rows) else top[0],
                    "top_count": sum(1 for c in t_cands if c[0] >= top[0] - 1e-3) if top else 0,
                    "n": top[1] if top else None, "path": search_path(top[3]) if top else None,
                    "verify_count": len(ver), "verify_lock_us": vtop[0] if vtop else math.nan,
                    "verify_n": vtop[1] if vtop else None})
    if reset_start is not None:
        if math.isfinite(reset_start["lock_us"]):
            cands.append((float(reset_start["lock_us"]), float(reset_start["n"]), float(reset_start["temp_c"]),
                          reset_start))
        else:
            unlocked.append((float(reset_start["n"]), float(reset_start["temp_c"])))
    if not cands and not unlocked:
        raise ValueError("cold_lock_worst: no cold starts")
    if unlocked:
        n, temp = unlocked[0]
        return {"lock_us": math.inf, "n": n, "temp_c": temp, "path": "no lock", "unlocked": unlocked, "per_temp": per}
    us, n, temp, r = max(cands, key=lambda c: c[0])
    return {"lock_us": us, "n": n, "temp_c": temp, "path": search_path(r), "unlocked": [], "per_temp": per}


def cold_lock_lines(corner, worst, reset_start):
    """The comment lines of cold_lock_worst's result and of the cold start at the reset ratio."""
    lines = []
    if worst["unlocked"]:
        where = ", ".join(f"N = {n:.4f} at {t:g} C" for n, t in worst["unlocked"][:8])
        lines.append(f"# cold start ({corner}): {len(worst['unlocked'])} runs without lock ({where}"
                     f"{', ...' if len(worst['unlocked']) > 8 else ''}): cold_lock_us inf")
    else:
        lines.append(f"# cold start ({corner}): longest {worst['lock_us']:.4f} us at N = {worst['n']:.4f}, "
                     f"{worst['temp_c']:g} C ({worst['path']}); cold_lock_us takes it")
    for t in worst["per_temp"]:
        ver = (f"band 0 verified at {t['verify_count']} of {t['count']} N, longest {t['verify_lock_us']:.4f} us "
               f"at N = {t['verify_n']:.4f}" if t["verify_count"] else f"band 0 verified at none of {t['count']} N")
        top = (f"longest {t['lock_us']:.4f} us at N = {t['n']:.4f} ({t['path']}; {t['top_count']} of {t['count']} N "
               f"within 1 ns of it)" if math.isfinite(t["lock_us"]) else "not every N locked")
        lines.append(f"# cold start over N {SPREAD_N[0]}..{SPREAD_N[1]} at {t['temp_c']:g} C ({corner}): {top}; {ver}")
    if reset_start is not None:
        lines.append(f"# cold start at N = {reset_start['n']:.6f} (the registers' reset ratio) at "
                     f"{reset_start['temp_c']:g} C ({corner}): {reset_start['lock_us']:.4f} us "
                     f"({search_path(reset_start)})")
    return lines


def spread_linear(params, sp, icp_table, gain_ratio):
    """The linear view (bw, pm: pll_model.linear_view with the in-lock gain ratio, as loop_dynamics) at
    each locked N of a vtune_spread, on the band chosen there at its vtune in lock: rows and the
    lowest and highest bw and pm."""
    p = pm.as_params(params)
    rows = []
    for r in sp["rows"]:
        if not r["locked"]:
            continue
        lv = pm.linear_view(p, r["band"], r["vtune"], int(icp_table[r["band"]]), r["n"], sp["temp_c"])
        vals = ld.with_loads(p.filter.values(), *p.loads.at(r["vtune"]))
        i = lv["icp_a"] * gain_ratio
        fc, pmd = ld.crossover_and_margin(i, lv["kvco_hz_per_v"], r["n"], vals)
        rows.append({"n": r["n"], "band": r["band"], "bw_hz": ld.closed_loop_bw(i, lv["kvco_hz_per_v"], r["n"], vals),
                     "pm_deg": pmd})
    if not rows:
        raise ValueError("spread_linear: no locked N")
    bw = [r["bw_hz"] for r in rows]
    pmd = [r["pm_deg"] for r in rows]
    return {"rows": rows, "bw_hz": (min(bw), max(bw)), "pm_deg": (min(pmd), max(pmd))}


def fine_step_response(params, icp_table, up=True, ncyc=STEP_POST_CYCLES):
    """One fine-bank step (fine_mid -> fine_mid +/- 1) forced in lock at the output's middle at the
    corner's temperature, without the logic: the largest |TE - TE_before| after it (ps)."""
    p = pm.as_params(params)
    n = NINT + FRAC / 2 ** W
    pre = pm.pick_preset(p, n)
    m = pm.LoopModel(p, NINT, FRAC, W, vtune0=pre["vtune"], first_ref_s=1 / p.fref)
    icp = int(icp_table[pre["band"]])
    m.set_codes(pre["band"], pre["fine"], icp, 0, 0)
    m.run(3000)
    before = m.run(STEP_PRE_CYCLES)
    te0 = float(np.mean(before["te_s"]))
    m.set_codes(pre["band"], pre["fine"] + (1 if up else -1), icp, 0, 0)
    after = m.run(ncyc)
    dev = max(np.max(np.abs(after["te_max_s"] - te0)), np.max(np.abs(after["te_min_s"] - te0)))
    fine_to = pre["fine"] + (1 if up else -1)
    return {"band": pre["band"], "fine_step_hz": p.vco.fine_offset(fine_to) - p.vco.fine_offset(pre["fine"]),
            "te_dev_ps": float(dev * 1e12),
            "peak_after_ns": float((after["ref_time_s"][np.argmax(np.abs(after["te_s"] - te0))] - before["ref_time_s"][-1]) * 1e9)}


# Fractions near the integer boundaries of the output range (N = 23.4..24.6 crosses 24): N = 24 + x and
# N = 24 - x for x from 2^-10 to 1/8, with odd words (the registers' rule for the long period).
SPUR_X = (2 ** -10, 2 ** -8, 2 ** -6, 2 ** -4, 2 ** -3)
SPUR_CYCLES = 2 ** 15          # 218 us of TE a fraction: 4.6 kHz bins
SPUR_SETTLE = 6000             # 40 us from the preset before the record
SPUR_FMIN = 20e3               # lowest offset searched


def spur_fractions():
    """(nint, frac) pairs: 24 + x and 23 + (1 - x), frac odd."""
    out = []
    for x in SPUR_X:
        f = int(round(x * 2 ** W)) | 1
        out += [(24, f), (23, (2 ** W - f) | 1)]
    return out


def te_spur_dbc(te_s, f_ref, f_out, f_min=SPUR_FMIN):
    """Largest line in the output's TE sampled at the reference edges, as a phase-modulation sideband:
    TE minus its mean and straight line, a Blackman-Harris window, |X_k| -> amplitude A = 2|X_k|/sum(w)
    of a sine of TE (s), phase amplitude phi = 2 pi f_out A, sideband 20 log10(phi/2) dBc (tools/
    loopmeas.py's estimate); offsets f_min..f_ref/2. Returns (dBc, offset Hz)."""
    te = np.asarray(te_s, float)
    if te.ndim != 1 or te.size < 64 or not np.all(np.isfinite(te)):
        raise ValueError("te_spur_dbc: needs at least 64 finite samples")
    k = np.arange(te.size)
    te = te - np.polyval(np.polyfit(k, te, 1), k)
    n = te.size
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    ph = 2 * np.pi * k / (n - 1)
    win = a[0] - a[1] * np.cos(ph) + a[2] * np.cos(2 * ph) - a[3] * np.cos(3 * ph)
    spec = np.abs(np.fft.rfft(te * win)) * 2 / win.sum()
    freqs = np.fft.rfftfreq(n, 1 / f_ref)
    sel = freqs >= f_min
    j = np.argmax(spec[sel])
    amp = spec[sel][j]
    phi = 2 * np.pi * f_out * amp
    return (20 * math.log10(phi / 2) if phi > 0 else -math.inf), float(freqs[sel][j])


def frac_spur(params, icp_table, fractions=None, ncyc=SPUR_CYCLES):
    """Worst fractional spur (dBc) over fractions near the integer boundaries: for each, the loop from
    its preset, SPUR_SETTLE cycles, then te_spur_dbc of ncyc cycles of TE. Returns (worst, rows)."""
    p = pm.as_params(params)
    rows = []
    for nint, frac in (fractions or spur_fractions()):
        n = nint + frac / 2 ** W
        pre = pm.pick_preset(p, n)
        m = pm.LoopModel(p, nint, frac, W, vtune0=pre["vtune"], first_ref_s=1 / p.fref)
        m.set_codes(pre["band"], pre["fine"], int(icp_table[pre["band"]]), 0, 0)
        m.run(SPUR_SETTLE)
        r = m.run(ncyc)
        dbc, f_off = te_spur_dbc(r["te_s"], p.fref, n * p.fref)
        rows.append({"nint": nint, "frac": frac, "n": n, "band": pre["band"], "spur_dbc": dbc, "offset_hz": f_off,
                     "frac_offset_hz": min(frac, 2 ** W - frac) / 2 ** W * p.fref})
    return max(r["spur_dbc"] for r in rows), rows


# --------------------------------------------------------------------- the detector's measured gain

NEAR_S = 100e-12               # the near-lock slope: the table's points within +-100 ps
FAR_S = (300e-12, 1000e-12)    # the far slope: its points from 300 to 1000 ps, each side
LOCK_SETTLE, LOCK_CYCLES = 4000, 8192   # the in-lock offsets: cycles from the preset, then cycles read
SLOPE_H = 5e-12                # half the span of the local slope at each in-lock offset


def lock_slope(params, icp_table, nint=NINT, frac=FRAC):
    """The detector-and-pump slope that the loop sees in lock with the modulator running: the loop from
    its preset at N = nint + frac/2^W (the charge table in force), LOCK_SETTLE cycles, then the pin
    offset of each of LOCK_CYCLES pairs (the pair's error, sign turned); the mean over them of the table's local slope
    (ChargeTable.charge at the offset +-SLOPE_H, the output at the row's v0, sign turned: A), the share
    of pairs within +-NEAR_S, and the offsets' span. A missing table raises; so does a reference edge
    without its pair (pll_model.locked_pair_errors, which reads each reference edge's pair once)."""
    p = pm.as_params(params)
    t = p.pump.table
    if t is None:
        raise ValueError("params: pump.charge_table is missing")
    n = nint + frac / 2 ** W
    try:
        pre, code, e = pm.locked_pair_errors(p, icp_table, nint, frac, W, LOCK_SETTLE, LOCK_CYCLES)
    except ValueError as err:
        raise ValueError(f"lock_slope: {err}") from err
    dt = -e
    slope = -(t.charge(code, dt + SLOPE_H) - t.charge(code, dt - SLOPE_H)) / (2 * SLOPE_H)
    return {"n": n, "band": pre["band"], "icp": code, "mean_a": float(np.mean(slope)),
            "near_share": float(np.mean(np.abs(dt) <= NEAR_S)), "offset_span_s": (float(dt.min()), float(dt.max())),
            "offset_mean_s": float(np.mean(dt))}


def detector_gain(params, icp_table=None, temp_c=None):
    """The detector-and-pump gain from the charge table (params["pump"]["charge_table"]): per table code,
    the least-squares slope of the charge a cycle against the pin offset (tools/pump_measure.py
    transfer_slope, sign turned: A, i.e. C a second of offset; / 2 pi for A a radian) over the points
    within +-NEAR_S (near lock) and over FAR_S on each side (far), the charge referred to the pump
    output at the row's v0 (ChargeTable.charge at the table's offsets: each point's measured charge
    with its own output voltage's share of the DC currents moved to v0; the raw points' slopes too),
    and the pump's DC currents at v0; and, per covering band (loop_dynamics with ICP_TABLE), the linear loop's
    bandwidth and margin (model/loop_design.py) with the near-lock slope in place of (i_up + i_dn)/2,
    scaled by the table code's near-to-mean-DC ratio at a code without a row, and with the slope
    averaged over the offsets in lock (lock_slope, as its ratio to the DC currents). A missing table
    raises."""
    p = pm.as_params(params)
    t = p.pump.table
    if t is None:
        raise ValueError("params: pump.charge_table is missing (model/blocks.py item 2b, the detector-and-pump "
                         "transfer): the model bench's detector and pump are set by it")
    codes = []
    for k, code in enumerate(t.codes):
        dt = t.dt[k].tolist()
        q = t.charge(float(code), t.dt[k], t.v0[k]).tolist()
        near = -pump_measure.transfer_slope(dt, q, 0.0, NEAR_S)
        neg = -pump_measure.transfer_slope(dt, q, FAR_S[0], FAR_S[1], -1)
        pos = -pump_measure.transfer_slope(dt, q, FAR_S[0], FAR_S[1], +1)
        raw = t.q[k].tolist()
        iu, idn = p.pump.currents(float(code), t.v0[k])
        codes.append({"icp": int(code), "vout_v": t.v0[k], "near_a": near, "far_neg_a": neg,
                      "far_pos_a": pos, "far_a": 0.5 * (neg + pos), "i_up_a": iu, "i_dn_a": idn,
                      "near_over_far": near / (0.5 * (neg + pos)), "q0_c": float(t.charge(code, 0.0)),
                      "raw_near_a": -pump_measure.transfer_slope(dt, raw, 0.0, NEAR_S),
                      "raw_far_neg_a": -pump_measure.transfer_slope(dt, raw, FAR_S[0], FAR_S[1], -1),
                      "raw_far_pos_a": -pump_measure.transfer_slope(dt, raw, FAR_S[0], FAR_S[1], +1),
                      "vout_range_v": (float(t.v[k].min()), float(t.v[k].max()))})
    table = list(_twin().ICP_TABLE if icp_table is None else icp_table)
    lock = lock_slope(p, table)
    at = min(codes, key=lambda c: abs(c["icp"] - lock["icp"]))
    lock["over_dc"] = lock["mean_a"] / (0.5 * (at["i_up_a"] + at["i_dn_a"]))
    bands = []
    for r in loop_dynamics(p, table, temp_c):
        near = min(codes, key=lambda c: abs(c["icp"] - r["icp"]))
        ratio = near["near_a"] / (0.5 * (near["i_up_a"] + near["i_dn_a"]))
        i_eff = r["icp_a"] * ratio if near["icp"] != r["icp"] else near["near_a"]
        vals = ld.with_loads(p.filter.values(), *p.loads.at(r["vtune"]))
        fc, pmd = ld.crossover_and_margin(i_eff, r["kvco_hz_per_v"], r["f_hz"] / p.fref, vals)
        i_lock = r["icp_a"] * lock["over_dc"]
        bands.append({"band": r["band"], "icp": r["icp"], "icp_a": r["icp_a"], "near_a": i_eff,
                      "bw_hz": r["bw_hz"], "pm_deg": r["pm_deg"],
                      "bw_near_hz": ld.closed_loop_bw(i_eff, r["kvco_hz_per_v"], r["f_hz"] / p.fref, vals),
                      "pm_near_deg": pmd, "lock_a": i_lock,
                      "bw_lock_hz": ld.closed_loop_bw(i_lock, r["kvco_hz_per_v"], r["f_hz"] / p.fref, vals),
                      "pm_lock_deg": ld.crossover_and_margin(i_lock, r["kvco_hz_per_v"], r["f_hz"] / p.fref, vals)[1]})
    return {"codes": codes, "bands": bands, "lock": lock}


# ------------------------------------------------------------- the loop at N = 24.0, frac 0

N_FRAC0 = 24.0                 # the registers' ratio with a zero fraction (3.600 GHz): no modulator spread


def charge_zero(params, code, vout, h=SLOPE_H):
    """(dt0, slope): the pin offset dt0 (s, ref minus fb: positive when fb comes first) where the
    detector-and-pump charge a cycle that the model delivers at pump CODE with the pump output at
    VOUT (ChargeTable.charge: the corner's table) is zero, found by bisection over the table's
    offsets, and the table's local slope there, -(Q(dt0 + h) - Q(dt0 - h)) / 2h (A, the gain the loop
    has when it locks there with no modulator spread). The charge must be positive at the table's
    first offset and negative at its last (it falls with the offset), else ValueError: no zero in
    range (a missing table raises too)."""
    p = pm.as_params(params)
    t = p.pump.table
    if t is None:
        raise ValueError("params: pump.charge_table is missing: the loop's lock point at frac 0 is its zero")
    lo, hi = float(t.grid[0]), float(t.grid[-1])

    def q(x):
        return float(t.charge(float(code), x, float(vout)))
    q_lo, q_hi = q(lo), q(hi)
    if not (q_lo > 0 > q_hi):
        raise ValueError(f"charge table at icp {code}, output {vout:.4f} V: no zero of charge between "
                         f"{lo * 1e12:+.0f} ps ({q_lo * 1e15:+.4f} fC) and {hi * 1e12:+.0f} ps ({q_hi * 1e15:+.4f} fC)")
    a, b = lo, hi
    for _ in range(200):                       # bisection to 1e-18 s
        if b - a < 1e-18:
            break
        m = 0.5 * (a + b)
        if q(m) > 0:
            a = m
        else:
            b = m
    dt0 = 0.5 * (a + b)
    return dt0, -(q(dt0 + h) - q(dt0 - h)) / (2 * h)


def frac0_view(params, icp_table, temp_c=None, at=None, band=None, vtune=None, source="preset"):
    """The linear loop at N = N_FRAC0 (frac 0), where the loop locks at the charge table's zero with no
    modulator spread: on BAND at VTUNE (default pll_model.pick_preset's at N_FRAC0 and TEMP_C, the
    band's middle fine code), that band's pump code from ICP_TABLE, the detector-and-pump gain the
    table's local slope at its zero (charge_zero, the corner's table with the pump output at vtune).
    At the corner's temperature the gain is that slope; at another (AT: the blocks measured there,
    blocks.at_temperature) the slope's ratio to the corner's DC currents (i_up + i_dn)/2 at that code and
    vtune, times the DC currents there (as loop_dynamics takes the in-lock ratio). Returns a dict:
    band, vtune, icp, temp_c, source, dt0_s, slope_a, slope_over_dc, icp_a, kvco_hz_per_v, fc_hz, bw_hz,
    pm_deg."""
    p = pm.as_params(params)
    q = p if at is None else pm.as_params(at)
    temp = p.temp_c if temp_c is None else float(temp_c)
    if band is None:
        pre = pm.pick_preset(q, N_FRAC0, temp)
        band, vtune = pre["band"], pre["vtune"]
    code = int(icp_table[band])
    dt0, slope = charge_zero(p, code, vtune)
    dc = 0.5 * sum(p.pump.currents(code, vtune))
    ratio = slope / dc
    lv = pm.linear_view(q, band, vtune, code, N_FRAC0, temp)
    i = lv["icp_a"] * ratio
    vals = ld.with_loads(q.filter.values(), *q.loads.at(vtune))
    fc, pmd = ld.crossover_and_margin(i, lv["kvco_hz_per_v"], N_FRAC0, vals)
    return {"n": N_FRAC0, "f_hz": N_FRAC0 * p.fref, "band": int(band), "vtune": float(vtune), "icp": code, "temp_c": temp, "source": source,
            "dt0_s": dt0, "slope_a": slope, "slope_over_dc": ratio, "icp_dc_a": lv["icp_a"], "icp_a": i,
            "kvco_hz_per_v": lv["kvco_hz_per_v"], "fc_hz": fc, "pm_deg": pmd,
            "bw_hz": ld.closed_loop_bw(i, lv["kvco_hz_per_v"], N_FRAC0, vals)}


def frac0_line(corner, r, index):
    """The printed comment line of one frac0_view row, INDEX its place (1-based) in bw_mhz's and
    pm_deg's lists."""
    return (f"# loop at N = {r['n']:.1f} (frac 0, {r['f_hz'] / 1e9:.4f} GHz: no modulator spread) at "
            f"{r['temp_c']:g} C ({corner}), band {r['band']} ({r['source']}), icp {r['icp']}, vtune {r['vtune']:.4f} V: "
            f"locks at the charge table's zero, pin offset {r['dt0_s'] * 1e12:+.2f} ps, local slope "
            f"{r['slope_a'] * 1e3:.4f} fC/ps = {r['slope_over_dc']:.3f} times (i_up + i_dn)/2 at the corner's "
            f"temperature; gain {r['icp_a'] * 1e6 / (2 * math.pi):.2f} uA/rad: bw {r['bw_hz'] / 1e6:.4f} MHz, pm "
            f"{r['pm_deg']:.2f} deg (bw_mhz and pm_deg, value {index} of each list)")


def gain_lines(gain):
    """The printed lines of detector_gain (comments, not figures)."""
    out = []
    for c in gain["codes"]:
        out.append(f"# detector and pump, icp {c['icp']} (charge table referred to the output at {c['vout_v']:.4f} V): near lock "
                   f"(|dt| <= {NEAR_S * 1e12:.0f} ps) {c['near_a'] * 1e3:.4f} fC/ps = {c['near_a'] * 1e6 / (2 * math.pi):.2f} uA/rad; "
                   f"far ({FAR_S[0] * 1e12:.0f} to {FAR_S[1] * 1e12:.0f} ps) {c['far_neg_a'] * 1e3:.4f} (ref first) and "
                   f"{c['far_pos_a'] * 1e3:.4f} (fb first) fC/ps, mean {c['far_a'] * 1e6 / (2 * math.pi):.2f} uA/rad; "
                   f"near/far {c['near_over_far']:.3f}; DC pump up {c['i_up_a'] * 1e6:.2f} uA, down {c['i_dn_a'] * 1e6:.2f} uA; "
                   f"charge at zero offset {c['q0_c'] * 1e15:+.3f} fC; as measured (output {c['vout_range_v'][0]:.3f} to "
                   f"{c['vout_range_v'][1]:.3f} V) near {c['raw_near_a'] * 1e3:.4f}, far {c['raw_far_neg_a'] * 1e3:.4f} and "
                   f"{c['raw_far_pos_a'] * 1e3:.4f} fC/ps")
    lk = gain["lock"]
    out.append(f"# in lock at N = {lk['n']:.6f} (band {lk['band']}, icp {lk['icp']}, the modulator running): pin offsets "
               f"{lk['offset_span_s'][0] * 1e12:+.0f} to {lk['offset_span_s'][1] * 1e12:+.0f} ps (mean "
               f"{lk['offset_mean_s'] * 1e12:+.1f} ps), {100 * lk['near_share']:.1f} % of them within "
               f"+-{NEAR_S * 1e12:.0f} ps; the table's slope averaged over them {lk['mean_a'] * 1e3:.4f} fC/ps, "
               f"{lk['over_dc']:.3f} times (i_up + i_dn)/2")
    for b in gain["bands"]:
        out.append(f"# linear loop, band {b['band']} icp {b['icp']}: bw {b['bw_hz'] / 1e6:.4f} MHz, pm {b['pm_deg']:.2f} deg "
                   f"with (i_up + i_dn)/2 = {b['icp_a'] * 1e6:.2f} uA; bw {b['bw_near_hz'] / 1e6:.4f} MHz, pm "
                   f"{b['pm_near_deg']:.2f} deg with the near-lock slope {b['near_a'] * 1e6:.2f} uA; bw "
                   f"{b['bw_lock_hz'] / 1e6:.4f} MHz, pm {b['pm_lock_deg']:.2f} deg with the in-lock mean slope "
                   f"{b['lock_a'] * 1e6:.2f} uA")
    return out


# ------------------------------------------------------------------------------------ the bench

def _out(line):
    print(line)
    sys.stdout.flush()


def model_figures(params, rundir=None, icp_table=None, drift_cycles=DRIFT_CYCLES, spread_n=None, spread_ends=True):
    """Every figure of the model bench from one params dict; run times to RUNDIR/model_log.json. A drift
    ramp whose tracker reached an end of the fine bank raises (drift_end_failure) after the log is
    written. SPREAD_N: the N values of the band search's vtune spread (default SPREAD_N's 121);
    SPREAD_ENDS: that spread also at -40 and 105 C (the VCO's curves there)."""
    p = pm.as_params(params)
    corner = params.get("corner")
    lt = _twin()
    table = list(lt.ICP_TABLE if icp_table is None else icp_table)
    log = {"corner": params.get("corner"), "temp_c": p.temp_c, "icp_table": table, "seconds": {}}
    # the detector and pump: the charge table (missing: the bench fails), its gain near lock and far out
    log["detector_gain"] = detector_gain(p, table)
    for line in gain_lines(log["detector_gain"]):
        print(line)
    sys.stdout.flush()
    t = time.time()
    ratio = log["detector_gain"]["lock"]["over_dc"]
    log["gain_ratio"] = ratio
    rows = loop_dynamics(p, table, gain_ratio=ratio)
    log["bands"] = [{k: (list(v) if isinstance(v, tuple) else v) for k, v in r.items()} for r in rows]
    figures = {"bw_mhz": [r["bw_hz"] / 1e6 for r in rows], "pm_deg": [r["pm_deg"] for r in rows]}
    # the other temperature ends: the pump, filter and bias cell measured there, the VCO's curves there
    for key in sorted(params.get("temp_ends", {}), key=float):
        import blocks
        at_t = pm.as_params(blocks.at_temperature(params, float(key)))
        rows_t = loop_dynamics(at_t, table, temp_c=float(key), gain_ratio=ratio)
        log[f"bands_at_{key}C"] = [{k: (list(v) if isinstance(v, tuple) else v) for k, v in r.items()} for r in rows_t]
        figures["bw_mhz"] += [r["bw_hz"] / 1e6 for r in rows_t]
        figures["pm_deg"] += [r["pm_deg"] for r in rows_t]
    # N = 24.0 (frac 0): the loop locks at the charge table's zero, with its local slope as the gain; on
    # the preset's band there at the corner's temperature and at each other end (the band search's band
    # at 24.0 follows once the band search over N has run)
    log["frac0"] = []
    import blocks
    frac0_temps = {p.temp_c: None, **{float(k): blocks.at_temperature(params, float(k)) for k in params.get("temp_ends", {})}}
    for temp in sorted(frac0_temps):
        r = frac0_view(p, table, temp_c=temp, at=frac0_temps[temp])
        figures["bw_mhz"].append(r["bw_hz"] / 1e6)
        figures["pm_deg"].append(r["pm_deg"])
        log["frac0"].append(r)
        _out(frac0_line(corner, r, len(figures["bw_mhz"])))
    log["seconds"]["loop_dynamics"] = time.time() - t
    head, f_top = div_headroom_pct(p)
    figures["div_headroom_pct"] = head
    log["f_vco_max_hz"] = f_top
    regs = None if icp_table is None else {"icp_table": table}
    t = time.time()
    cs = cold_start(p, regs=regs)
    log["seconds"]["cold_start"] = time.time() - t
    log["cold_start"] = {"band": cs["band"], "cycles": cs["cycles"], "cal_fail": cs["cal_fail"], "preset": cs["preset"]}
    _out(preset_line(corner, cs["preset"], f" at {p.temp_c:g} C"))
    if math.isnan(cs["lock_us"]):
        raise ValueError(f"cold start: no lock within {COLD_MAX_CYCLES} reference cycles (cal_fail {cs['cal_fail']})")
    reset_start = {"n": cs["n"], "temp_c": p.temp_c, "lock_us": cs["lock_us"], "verify": cs["verify"],
                   "searches": cs["searches"]}
    figures["cold_lock_us"] = math.nan        # the longest over N, set once the band search over N has run
    t = time.time()
    drift_figs, ramps, drift_failures = drift_figures(p, corner, regs=regs, ncyc=drift_cycles)
    log["seconds"]["drift"] = time.time() - t
    figures.update(drift_figs)
    log["drift"] = []
    for dr in ramps:
        d = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in dr.items()
             if k not in ("trace", "up_end", "dn_end")}
        d["step_dev_max_ps"] = float(np.max(dr["step_dev_s"]) * 1e12) if dr["steps"] else None
        log["drift"].append(d)
        _out(drift_line(corner, dr))
        _out(preset_line(corner, dr["preset"], f" of the ramp's cold start at {dr['t0_c']:g} C"))
    log["drift_failures"] = drift_failures
    for text in drift_failures:
        _out(f"# FAIL: {text}")
    # the band search's vtune over the output range, at the corner's temperature and the ends
    t = time.time()
    log["vtune_spread"] = []
    temps = [p.temp_c] + ([tt for tt in (DRIFT_T0, DRIFT_T1) if tt != p.temp_c] if spread_ends else [])
    for temp in temps:
        t1 = time.time()
        sp = vtune_spread(p, regs=regs, temp_c=temp, n_values=spread_n)
        if temp == p.temp_c or f"{temp:g}" not in params.get("temp_ends", {}):
            at = p                # the corner's own blocks (a params dict without that end: printed so)
        else:
            import blocks
            at = pm.as_params(blocks.at_temperature(params, temp))
        lin = spread_linear(at, sp, table, ratio)
        sec = time.time() - t1
        _out(spread_line(corner, sp, sec))
        _out(f"# linear view on the bands chosen over N at {temp:g} C ({corner}, pump, filter and bias "
             f"{'measured there' if at is not p else 'of the corner'}): bw {lin['bw_hz'][0] / 1e6:.4f} to "
             f"{lin['bw_hz'][1] / 1e6:.4f} MHz, pm {lin['pm_deg'][0]:.2f} to {lin['pm_deg'][1]:.2f} deg")
        log["vtune_spread"].append({**sp, "seconds": sec, "linear": lin})
        # the band search's band at N = 24.0 where it is not the preset's (at a temperature with blocks)
        zero = [r for r in sp["rows"] if abs(r["n"] - N_FRAC0) < 1e-9]
        given = [r for r in log["frac0"] if r["temp_c"] == temp and r["source"] == "preset"]
        if zero and given:
            z = zero[0]
            if not z["locked"]:
                raise ValueError(f"the band search at N = {N_FRAC0:g}, {temp:g} C ({corner}) did not lock")
            if z["band"] == given[0]["band"]:
                _out(f"# loop at N = {N_FRAC0:.1f} at {temp:g} C ({corner}): the band search takes band {z['band']}, "
                     f"the preset's (its value above stands for both)")
            else:
                r = frac0_view(p, table, temp_c=temp, at=frac0_temps[temp], band=z["band"], vtune=z["vtune"],
                               source="band search, vtune in lock")
                figures["bw_mhz"].append(r["bw_hz"] / 1e6)
                figures["pm_deg"].append(r["pm_deg"])
                log["frac0"].append(r)
                _out(frac0_line(corner, r, len(figures["bw_mhz"])))
    log["seconds"]["vtune_spread"] = time.time() - t
    # the cold start's figure: the longest over every N and temperature of the band search above
    worst = cold_lock_worst(log["vtune_spread"], reset_start)
    figures["cold_lock_us"] = worst["lock_us"]
    log["cold_lock"] = worst
    for line in cold_lock_lines(corner, worst, reset_start):
        _out(line)
    t = time.time()
    log["fine_step"] = fine_step_response(p, table)
    log["seconds"]["fine_step"] = time.time() - t
    t = time.time()
    worst, rows = frac_spur(p, table)
    figures["frac_spur_dbc"] = worst
    log["frac_spur"] = rows
    log["seconds"]["frac_spur"] = time.time() - t
    log["figures"] = figures
    if rundir is not None:
        Path(rundir).mkdir(parents=True, exist_ok=True)
        (Path(rundir) / "model_log.json").write_text(json.dumps(log, indent=1, default=float))
        np.savez(Path(rundir) / "model_drift_trace.npz",
                 **{f"{'up' if dr['t1_c'] > dr['t0_c'] else 'down'}_{k}": v for dr in ramps for k, v in dr["trace"].items()})
    if drift_failures:
        raise ValueError("; ".join(drift_failures))
    return figures


# The jitter row's corner: the estimate runs there alone (its two measurements, begun beside the block
# runs, took 266 to 328 s at slow, 152 to 169 s of it after the model's other figures, in two runs of
# `signoff sim signoff/pll.toml model --corner slow` with UVULA_BLOCK_JOBS=2).
NOISE_CORNER = "slow"


def jitter_figures(params, header, netlist, rundir, vdd, *, gain_ratio, jobs=None, measured=None):
    """The jitter estimate (model/noise.py: tools/vco_noise.py and tools/loop_noise.py at the operating
    point for N = 24.0 through one model/blocks.py Runner, combined with the loop's transfer functions,
    whose detector-and-pump gain is the DC currents times GAIN_RATIO, model_figures' in-lock slope
    ratio, model_log.json's gain_ratio; the modulator's share the largest of the model's in-lock runs
    on the charge table with the nominal pump and each mismatch sample's, noise.modulator_runs, at most
    JOBS side by side, default blocks.block_jobs()): {"jitter_rms_ps": total, "jitter_SOURCE_ps": each source's
    share}; RUNDIR/noise_measured.json holds the measurements as made (written before they are
    combined), RUNDIR/noise.json the spectra by source and the total. MEASURED:
    noise.measure_sources()'s result if already made (see run_model_bench). A missing module, a failed
    run, a missing charge table or a garbled input raises."""
    import os
    import noise
    if measured is None:
        measured = noise.measure_sources(params, header, netlist, rundir, vdd, jobs)
    # the measurements as made, before they are combined: `python3 model/bench.py PARAMS.json RUNDIR
    # --noise RUNDIR/noise_measured.json` combines them again without a simulation
    Path(rundir).mkdir(parents=True, exist_ok=True)
    (Path(rundir) / "noise_measured.json").write_text(json.dumps(measured, default=float) + "\n")
    result = noise.estimate(params, header, netlist, rundir, vdd, jobs=jobs, measured=measured, gain_ratio=gain_ratio)
    result["run"] = os.environ.get("SIGNOFF_DIR", str(Path(rundir).resolve()))
    Path(rundir).mkdir(parents=True, exist_ok=True)
    (Path(rundir) / "noise.json").write_text(json.dumps(result, default=float) + "\n")
    figures = {"jitter_rms_ps": result["jitter_rms_ps"]}
    figures.update({f"jitter_{name}_ps": ps for name, ps in result["budget_ps"].items()})
    return figures, result


def jitter_lines(result):
    """The printed comment lines of a jitter estimate (jitter_figures' result): the operating point, the
    duty and the measurements' time; the modulator's run."""
    import noise
    op = result["op"]
    sec = result.get("seconds", {})
    return [f"# jitter: {result['estimate']}, 10 kHz to 75 MHz, at N = {op['n']:g} (band {op['band']}, "
            f"fine {op['fine']}, vtune {op['vtune_v']:.3f} V, icp {op['icp']}, detector-and-pump gain "
            f"{op['gain_ratio']:.3f} times the DC currents), pump duty {result['duty']['duty']:.4f}; "
            f"measurements {sec.get('measurements', math.nan):.0f} s, combined in {sec.get('combine', math.nan):.1f} s",
            noise.modulator_line(result["mash"], result["budget_ps"]["mash"], result["mash_linear"]["ps"])]


def run_model_bench(header, netlist, rundir, corner, vdd, noise_early=False):
    """Block measurements at the corner (model/blocks.py, with the charge table and the preset's path),
    then the model's figures. With noise_early,
    the jitter estimate's two measurements (noise.measure_sources) start in a thread of their own as
    soon as the corner's own VCO curves, pump, filter and bias cell are in, beside the block runs still
    going (the other temperature ends and the divider), and a third value is returned: a callable that
    waits for them and gives what jitter_figures needs as MEASURED (it raises what they raised)."""
    import blocks
    pool = future = None
    if noise_early:
        import noise
        from concurrent.futures import ThreadPoolExecutor
        pool = ThreadPoolExecutor(max_workers=1)

        def start(partial):
            nonlocal future
            future = pool.submit(noise.measure_sources, partial, header, netlist, rundir, vdd)
    try:
        params = blocks.measure(header, netlist, rundir, corner, vdd, on_corner=start if noise_early else None,
                                charge_table=True, preset=True)
        Path(rundir).mkdir(parents=True, exist_ok=True)
        (Path(rundir) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        want = [f"{t:g}" for t in blocks.end_temps(params["temp_c"])]
        if sorted(params.get("temp_ends", {})) != sorted(want):
            raise blocks.BlockError(f"block measurements at the temperature ends {want} are missing")
        figures = model_figures(params, rundir)
    finally:
        if pool is not None:
            pool.shutdown(wait=False)
    if not noise_early:
        return params, figures

    def measured():
        if future is None:
            raise blocks.BlockError("the noise measurements were never started")
        return future.result()
    return params, figures, measured


def main(argv):
    args = list(argv[1:])
    noise_file = None
    if "--noise" in args:
        k = args.index("--noise")
        if k + 1 >= len(args):
            raise SystemExit("usage: bench.py PARAMS.json [RUNDIR] [--noise NOISE_MEASURED.json]")
        noise_file = args[k + 1]
        del args[k:k + 2]
    if len(args) not in (1, 2) or (noise_file is not None and len(args) != 2):
        raise SystemExit("usage: bench.py PARAMS.json [RUNDIR] [--noise NOISE_MEASURED.json] (--noise needs RUNDIR)")
    params = json.loads(Path(args[0]).read_text())
    measured = None
    if noise_file is not None:
        measured = json.loads(Path(noise_file).read_text())        # read before RUNDIR's copy is written again
    rundir = args[1] if len(args) == 2 else None
    figures = model_figures(params, rundir)
    if measured is not None:
        log = json.loads((Path(rundir) / "model_log.json").read_text())
        jitter, result = jitter_figures(params, None, None, rundir, None, gain_ratio=log["gain_ratio"], measured=measured)
        for line in jitter_lines(result):
            print(line)
        figures.update(jitter)
    for name, value in figures.items():
        if isinstance(value, list):
            print(f"{name} = " + " ".join(f"{v:.6g}" for v in value))
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
