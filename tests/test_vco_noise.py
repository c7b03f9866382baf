"""tools/vco_noise.py: the ISF from kicks, the c2/c3 combination, the phase-noise formula and the readers
(synthetic signals with known answers; no ngspice)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import vco_noise as vn  # noqa: E402

F0 = 3.6e9
AMP = 0.76
C_D = 1.0e-12
Q = 2e-15


def oscillator(kicks, gamma, t_end, dt=1 / (F0 * 200), phase0=0.3, am_tau=0.3e-9, q=Q):
    """v_d of an oscillator: a reference sine and, for each kick at KICKS, a jump of its state. The kick
    adds q / C_D to v_d at the kick; the phase jumps by GAMMA(theta) q / q_max (q_max = C_D AMP) and
    the amplitude by q / C_D sin(theta), which relaxes with AM_TAU (GAMMA = cos: the ideal harmonic
    oscillator's exact state jump, to first order). Returns (t, ref, kicked, true phase jumps)."""
    t = np.arange(0, t_end, dt)
    t = np.union1d(t, np.concatenate([kicks - vn.KICK_HALF, kicks, kicks + vn.KICK_HALF]))
    theta = 2 * np.pi * F0 * t + phase0
    ref = AMP * np.sin(theta)
    dv = q / C_D
    phi = np.zeros_like(t)
    damp = np.zeros_like(t)
    jumps = []
    for tk in kicks:
        before = phi[np.searchsorted(t, tk) - 1]
        th = 2 * np.pi * F0 * tk + phase0 + before
        jump = gamma(th) * dv / AMP
        jumps.append(jump)
        after = t > tk
        phi[after] += jump
        damp[after] += dv * np.sin(th) * np.exp(-(t[after] - tk) / am_tau)
    kicked = (AMP + damp) * np.sin(theta + phi)
    return t, ref, kicked, np.array(jumps)


def run_extract(gamma, n=24, q=Q):
    kicks, spacing = vn.kick_times(F0, 8e-9, n_kicks=n)
    t, ref, kicked, jumps = oscillator(kicks, gamma, kicks[-1] + spacing, q=q)
    return vn.extract_isf(t, ref, t, kicked, kicks, spacing, Q), jumps


def test_isf_recovers_a_known_cosine():
    isf, jumps = run_extract(np.cos)
    x = np.array(isf["phase"])
    g = np.array(isf["gamma"])
    # phase 0 at the rising zero crossing of sin: the ISF of this oscillator is cos(x)
    assert np.max(np.abs(g - np.cos(x))) < 0.03
    assert isf["rms"] == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(isf["dc"]) < 0.02
    # the phase jumps themselves (a lost 2 pi or a factor 2 in the shift fails here)
    assert np.allclose(isf["dphi"], jumps, rtol=0.03, atol=0.02 * np.max(np.abs(jumps)))
    assert isf["f_osc_hz"] == pytest.approx(F0, rel=1e-6)
    assert isf["amp_v"] == pytest.approx(AMP, rel=1e-3)
    assert isf["c_diff_f"] == pytest.approx(C_D, rel=0.02)
    # the kicks walk the whole cycle
    assert np.ptp(np.sort(x % (2 * np.pi))) > 2 * np.pi * (1 - 2 / 24)


def test_isf_sign_and_dc():
    isf, _ = run_extract(np.cos)
    assert np.corrcoef(isf["gamma"], np.cos(isf["phase"]))[0, 1] > 0.999
    # kicks of the other direction (from outp into outn) read as charges into outp: caught by the step
    with pytest.raises(vn.BlockError):
        run_extract(np.cos, q=-Q)
    # an ISF with a dc part (its v_d step is no longer q / C_D: judged with the true q_max)
    shifted, _ = run_extract(lambda th: 0.3 + np.cos(th))
    rms, dc = vn.isf_stats(shifted["phase"], np.array(shifted["dphi"]) * C_D * AMP / Q)
    assert dc == pytest.approx(0.3, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.02)


def test_isf_needs_edges_in_every_window():
    kicks, spacing = vn.kick_times(F0, 8e-9)
    t, ref, kicked, _ = oscillator(kicks, np.cos, kicks[-1] + spacing)
    flat = kicked.copy()
    flat[(t > kicks[5] + vn.KICK_SETTLE_S) & (t < kicks[6])] = 0.5       # no crossing in one window
    with pytest.raises(vn.BlockError):
        vn.extract_isf(t, ref, t, flat, kicks, spacing, Q)
    with pytest.raises(vn.BlockError):                                     # the runs too short
        vn.extract_isf(t, ref, t, kicked, kicks + 2 * spacing, spacing, Q)


def test_periodic_mean_is_order_free():
    x = np.array([0.1, 2.0, 4.0, 5.5])
    v = np.array([1.0, 2.0, 3.0, 4.0])
    o = np.array([2, 0, 3, 1])
    assert vn.periodic_mean(x, v) == pytest.approx(vn.periodic_mean(x[o], v[o]))
    xs = 2 * np.pi * np.arange(64) / 64
    assert vn.periodic_mean(xs, np.cos(xs) ** 2) == pytest.approx(0.5, rel=1e-9)


# ------------------------------------------------------------------------------------------ combination

QMAX = 1e-12
NORM = 1 / (4 * math.pi ** 2 * QMAX ** 2)
XS = 2 * np.pi * np.arange(64) / 64


def test_c2_of_a_cyclostationary_source():
    g = np.cos(XS)
    assert vn.c2_cyclo(g, np.full(XS.size, 1e-22), QMAX) == pytest.approx(0.5e-22 * NORM, rel=1e-9)
    # noise only where Gamma is large: 1 + cos 2x doubles the weight there
    assert vn.c2_cyclo(g, 1e-22 * (1 + np.cos(2 * XS)), QMAX) == pytest.approx(0.75e-22 * NORM, rel=1e-9)
    assert vn.c2_cyclo(g, 1e-22 * (1 - np.cos(2 * XS)), QMAX) == pytest.approx(0.25e-22 * NORM, rel=1e-9)


def test_c3_signed_and_per_device():
    g = np.cos(XS)
    k = 1e-14
    one = vn.c3_cyclo(g, [np.cos(XS) * math.sqrt(k)], QMAX)
    assert one == pytest.approx(0.25 * k * NORM, rel=1e-9)
    # unsigned (|cos|): its dc through Gamma vanishes; the sign is what carries the flicker
    assert vn.c3_cyclo(g, [np.abs(np.cos(XS)) * math.sqrt(k)], QMAX) == pytest.approx(0.0, abs=1e-9 * one)
    # two uncorrelated devices with opposite transfers add in power (not cancel in amplitude)
    two = vn.c3_cyclo(g, [np.cos(XS) * math.sqrt(k), -np.cos(XS) * math.sqrt(k)], QMAX)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_c2_of_a_stationary_source_by_harmonic():
    phase = XS
    coef, ms = vn.isf_fourier(phase, np.cos(phase), 4)
    assert abs(coef[1]) == pytest.approx(0.5, rel=1e-3) and abs(coef[0]) < 1e-9
    # only the first harmonic's band counts for a cosine ISF: S at f_osc alone, halved
    s = [5e-21, 2e-22, 7e-23, 1e-23, 1e-24]
    assert vn.c2_stationary(coef, ms, s, QMAX) == pytest.approx(0.5 * 2e-22 * NORM, rel=1e-2)
    # white: Gamma_rms^2 S
    g = 0.2 + np.cos(phase) + 0.3 * np.sin(3 * phase)
    coef, ms = vn.isf_fourier(phase, g, 4)
    assert vn.c2_stationary(coef, ms, [1e-22] * 5, QMAX) == pytest.approx(np.mean(g ** 2) * 1e-22 * NORM, rel=1e-2)
    # the dc term takes the low-offset density
    coef, ms = vn.isf_fourier(phase, 0.1 + np.cos(phase), 2)
    got = vn.c2_stationary(coef, ms, [1e-20, 1e-22, 1e-22], QMAX)
    assert got == pytest.approx((0.01 * 1e-20 + 0.5 * 1e-22) * NORM, rel=1e-3)


def test_phase_noise_formula_against_hand_number():
    # Hajimiri: Gamma_rms 0.5, i_n^2/df 1e-22 A^2/Hz, q_max 1 pC, 1 MHz:
    # L = 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 3.1663e-13 = -124.99 dBc/Hz
    lin = vn.hajimiri_l(0.5, 1e-22, 1e-12, 1e6)
    assert lin == pytest.approx(3.1663e-13, rel=1e-4)
    g = 0.5 * math.sqrt(2) * np.cos(XS)                        # Gamma_rms = 0.5
    c2 = vn.c2_cyclo(g, np.full(XS.size, 1e-22), 1e-12)
    assert vn.l_dbc(c2, 0.0, 1e6) == pytest.approx(-124.994, abs=0.005)
    assert vn.l_dbc(c2, 0.0, 1e7) == pytest.approx(-144.994, abs=0.005)
    # c3 / f^3 falls 30 dB a decade, c2 / f^2 20 dB
    assert vn.l_dbc(0.0, 1.0, 1e5) - vn.l_dbc(0.0, 1.0, 1e6) == pytest.approx(30.0, abs=1e-9)
    assert vn.s_phi(2.0, 3.0, 10.0) == pytest.approx(2 / 100 + 3 / 1000)


def test_combine_by_class():
    class Plan:
        classes = {"xcore.xm1": "vco.pair", "xcore.xmt": "vco.tail"}

    def classify(dev):
        return {"xcore.xm1": "vco.pair", "xcore.xmt": "vco.tail", "xbuf.xr": "vco.buf", "xcl.r1": "vco.coil",
                "rdum": None}[dev]
    isf = {"phase": list(XS), "gamma": list(np.cos(XS))}
    phases = XS[::2]
    per = [{"xcore.xm1": {"white": [0.0, 1e-22], "k": 1e-14}, "xcore.xmt": {"white": [0.0, 2e-22], "k": 4e-14},
            "xbuf.xr": {"white": [0.0, 1e-23], "k": 0.0}, "rdum": {"white": [1.0, 1.0], "k": 1.0}} for _ in phases]
    signs = {"xcore.xm1": list(np.sign(np.cos(phases))), "xcore.xmt": list(np.ones(phases.size))}
    coil_lf = {"xcl.r1": {"white": [1e-20, 3e-23]}}
    coil_h = {"xcl.r1": {"white": [3e-23, 1e-23]}}
    out, _ = vn.combine(isf, phases, per, signs, coil_lf, coil_h, QMAX, classify)
    assert out["vco.pair"]["c2"] == pytest.approx(0.5e-22 * NORM, rel=1e-3)
    assert out["vco.tail"]["c2"] == pytest.approx(1e-22 * NORM, rel=1e-3)
    assert out["vco.buf"]["c2"] == pytest.approx(0.5e-23 * NORM, rel=1e-2)
    assert out["vco.coil"]["c2"] == pytest.approx(0.5 * 3e-23 * NORM, rel=1e-2)
    # pair: <cos * sign(cos)> = 2/pi; tail: <cos> = 0
    assert out["vco.pair"]["c3"] == pytest.approx((2 / math.pi) ** 2 * 1e-14 * NORM, rel=1e-2)
    assert out["vco.tail"]["c3"] == pytest.approx(0.0, abs=1e-6 * out["vco.pair"]["c3"])
    # an unprobed device is bounded by <|Gamma| sqrt(K)>^2
    out2, _ = vn.combine(isf, phases, per, {"xcore.xm1": signs["xcore.xm1"]}, coil_lf, coil_h, QMAX, classify)
    assert out2["vco.tail"]["c3"] == pytest.approx((2 / math.pi) ** 2 * 4e-14 * NORM, rel=1e-2)
    assert out2["vco.tail"]["c3_bound"] == out2["vco.tail"]["c3"]
    with pytest.raises(vn.BlockError):
        vn.combine(isf, phases, per, signs, coil_lf, {}, QMAX, classify)
    bad = [dict(p) for p in per]
    del bad[3]["xbuf.xr"]
    with pytest.raises(vn.BlockError):
        vn.combine(isf, phases, bad, signs, coil_lf, coil_h, QMAX, classify)


# ------------------------------------------------------------------------------------------ readers

def test_read_wave(tmp_path):
    p = tmp_path / "wave.txt"
    p.write_text(" time v(outp) v(outn)\n 0 1 2\n 1e-12 1.1 2.1\n 2e-12 1.2 2.2\n")
    t, w = vn.read_wave(p, ["outp", "outn"])
    assert t.size == 3 and w["outn"][2] == 2.2
    with pytest.raises(vn.BlockError):
        vn.read_wave(tmp_path / "none.txt", ["outp", "outn"])
    with pytest.raises(vn.BlockError):
        vn.read_wave(p, ["outn", "outp"])                            # columns in another order
    p.write_text(" time v(outp) v(outn)\n 0 1 2\n 1e-12 1.1 nan\n 2e-12 1.2 2.2\n")
    with pytest.raises(vn.BlockError):
        vn.read_wave(p, ["outp", "outn"])
    p.write_text(" time v(outp) v(outn)\n 0 1 2\n 1e-12 1.1 x\n 2e-12 1.2 2.2\n")
    with pytest.raises(vn.BlockError):
        vn.read_wave(p, ["outp", "outn"])
    p.write_text(" time v(outp) v(outn)\n 0 1 2\n 1e-12 1.1\n 2e-12 1.2 2.2\n")
    with pytest.raises(vn.BlockError):
        vn.read_wave(p, ["outp", "outn"])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 9
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xcore.xm1.nsg13_lv_nmos\tvoltage^2-density
\t3\tonoise_n.xcore.xm1.nsg13_lv_nmos_flicker\tvoltage^2-density
\t4\tonoise_n.xcore.xm1.nsg13_lv_nmos_idid\tvoltage^2-density
\t5\tonoise_n.xbuf.xrb.nr1\tvoltage^2-density
\t6\tonoise_n.xbuf.xrb.nr1_body 1/f noise\tvoltage^2-density
\t7\tonoise_n.xbuf.xrb.nr1_body thermal noise\tvoltage^2-density
\t8\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e5
\t1
\t6
\t4
\t2
\t0.6
\t0.4
\t0.2
\t6.6
 1\t3.6e9
\t1
\t3
\t0.1
\t2.9
\t0.3
\t0.0
\t0.3
\t3.3
"""


def test_read_noise(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW)
    d = vn.read_noise(p, [1e5, 3.6e9])
    assert sorted(d) == ["xbuf.xrb", "xcore.xm1"]
    assert d["xcore.xm1"]["k"] == pytest.approx(4 * 1e5)            # flicker at F_LF times F_LF
    assert list(d["xcore.xm1"]["white"]) == [2, 2.9]                # idid alone, not the total
    assert d["xbuf.xrb"]["k"] == pytest.approx(0.4e5)
    assert list(d["xbuf.xrb"]["white"]) == [0.2, 0.3]
    with pytest.raises(vn.BlockError):
        vn.read_noise(p, [1e5, 3.7e9])                              # other frequencies
    p.write_text(RAW.replace("\t2.9\n", "\tgarbage\n"))
    with pytest.raises(vn.BlockError):
        vn.read_noise(p, [1e5, 3.6e9])
    p.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(vn.BlockError):
        vn.read_noise(p, [1e5, 3.6e9])
    p.write_text(RAW.replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(vn.BlockError):
        vn.read_noise(p, [1e5, 3.6e9])
    with pytest.raises(vn.BlockError):
        vn.read_noise(tmp_path / "none.raw", [1e5, 3.6e9])


def test_printed_sections():
    text = "junk\n@@phase 0\nv(a) = 1.5e-3\nv(b) = -2e-6\n@@phase 1\nv(a) = 2.5e-3\nv(b) = 3e-6\n"
    sec = vn.split_marked(text, "@@phase")
    assert sorted(sec) == ["0", "1"]
    assert [vn.printed(sec[m], "v(a)") for m in "01"] == [1.5e-3, 2.5e-3] and vn.printed(sec["1"], "v(b)") == 3e-6
    with pytest.raises(vn.BlockError):
        vn.printed(sec["0"].replace("v(b) = -2e-6", ""), "v(b)")    # a value missing
    with pytest.raises(vn.BlockError):
        vn.printed("x = 1\nx = 2\n", "x")                           # printed twice


CELLS = """.subckt vco_core outp outn vbtail vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XM2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XMT tail vbtail vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=40
CW1 tail vss {2f*cap_cpara} m=1
.ends
.subckt cbank_fine outp outn fine[0] vdd vss
XMIN0 on0 fine[0] vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCA0 outp x0 cap_cmim w=1.4u l=1.4u m=1
XCB0 outn y0 cap_cmim w=1.4u l=1.4u m=1
XMS0 x0 on0 y0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_exposed_cell():
    sub, ports, internal, mos, plates = vn.exposed_cell(CELLS, "vco_core")
    assert internal == ["tail"] and plates == set()
    assert ports == ["outp", "outn", "vbtail", "vdd", "vss", "tail", "pg__xm1", "pg__xm2", "pg__xmt"]
    assert "XM1 outp pg__xm1 tail vss sg13_lv_nmos" in sub and sub.startswith(".subckt vco_core__nz ")
    assert mos["xmt"] == ("tail", "vbtail", "vss", "vss")
    assert vn.Plan._device_class("vco_core", "outp", "tail", ["outp", "outn"]) == "vco.pair"
    assert vn.Plan._device_class("vco_core", "tail", "vss", ["outp", "outn"]) == "vco.tail"
    _, _, internal, mos, plates = vn.exposed_cell(CELLS, "cbank_fine")
    assert internal == ["on0", "x0", "y0"] and plates == {"x0", "y0"}
    with pytest.raises(vn.BlockError):
        vn.exposed_cell(CELLS, "varactor")


def test_gate_referred_flicker_and_pushing():
    h = 0.012 * np.sin(XS)                       # the tail's transfer flips sign over the cycle
    k_vg = 3.5e-12
    assert vn.gate_referred_k(k_vg * h ** 2, h) == pytest.approx(k_vg, rel=1e-12)
    assert vn.gate_referred_k(2 * k_vg * h ** 2, -h) == pytest.approx(2 * k_vg, rel=1e-12)
    with pytest.raises(vn.BlockError):
        vn.gate_referred_k(np.ones(4), np.zeros(4))
    # kvbtail through the ISF: a gate transfer H(x) = h0 cos(x) against Gamma = cos(x): <Gamma H> / (2 pi q_max)
    isf = {"phase": list(XS), "gamma": list(np.cos(XS))}
    assert vn.kvb_from_isf(isf, XS, 0.01 * np.cos(XS), QMAX) == pytest.approx(0.005 / (2 * math.pi * QMAX), rel=1e-3)
    assert vn.kvb_from_isf(isf, XS, -0.01 * np.cos(XS), QMAX) < 0


def test_push_flicker_and_the_pushed_device():
    h = 0.006 * np.cos(XS)
    k_vg, c3 = vn.push_flicker(2e-12 * h ** 2, h, -3e7)
    assert k_vg == pytest.approx(2e-12, rel=1e-12)
    assert c3 == pytest.approx(9e14 * 2e-12, rel=1e-12)        # kpush^2 K_vg, the sign of kpush squared away

    class Plan:
        classes = {"xcore.xm1": "vco.pair", "xcore.xm2": "vco.pair", "xcore.xmt": "vco.tail"}
    assert vn.pair_pushed(Plan) == "xcore.xm1"
    Plan.classes = {"xcore.xm1": "vco.pair", "xcore.xmt": "vco.tail"}
    with pytest.raises(vn.BlockError):
        vn.pair_pushed(Plan)


def test_plan_on_the_project_cells(tmp_path):
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    names = {p.stem for p in cells}
    assert {"vco_core", "varactor", "cbank_coarse", "cbank_fine", "coil", "buf", "bias"} <= names
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(p.read_text() for p in cells))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    plan = vn.Plan(header, netlist, 1.2, 27.0, 18, 16, 0.56, 5, 5)
    forced = [net for net, _ in plan.forced]
    assert forced[0] == "xcore__tail"
    assert {"xcoarse__x0", "xcoarse__y4", "xfine__x3", "xfine__y4"} <= set(forced) and not any("__on" in n for n in forced)
    with pytest.raises(vn.BlockError, match="5 \\+ 4 bits"):
        vn.Plan(header, netlist, 1.2, 27.0, 18, 8, 0.56, 5, 4)          # the former 4-bit width
    assert plan.classes["xcore.xm1"] == plan.classes["xcore.xm2"] == "vco.pair"
    assert plan.classes["xcore.xmt"] == "vco.tail"
    assert plan.classes["xvar.xmv1"] == "vco.varactor" and plan.classes["xcoarse.xms4"] == "vco.banks"
    assert vn.device_class(plan, "xbuf.xmn1p") == "vco.buf" and vn.device_class(plan, "xcl.r1") == "vco.coil"
    assert vn.device_class(plan, "rdum") is None
    with pytest.raises(vn.BlockError):
        vn.device_class(plan, "xdiv.xm1")
    # band 18 = 10010: bit 1 and bit 4 high
    deck = plan.tran_deck("t", 1e-9, 1e-12)
    assert "vb1 b1 0 1.2" in deck and "vb0 b0 0 0" in deck and "vb4 b4 0 1.2" in deck
    assert "vf4 f4 0 1.2" in deck and "vf3 f3 0 0" in deck           # fine 16 = 10000
    flat = plan.tran_deck("t", 1e-9, 1e-12, gate_offsets={"xcore.xm1": 0.01})
    assert "vpr__xcore__xm1 xcore__pg__xm1 outn dc 0.01" in flat and "vpr__xcore__xm2 xcore__pg__xm2 outp dc 0" in flat
    assert "xcoil outp outn vdd 0 coil" in flat and "xvco " not in flat
    with pytest.raises(vn.BlockError):
        plan.tran_deck("t", 1e-9, 1e-12, gate_offsets={"xcore.xm9": 0.01})
    # vdda: the VCO's and the bias cell's supply move, the buffer's does not; the vtune sine
    up = plan.tran_deck("t", 1e-9, 1e-12, vdda_offset=0.01)
    assert "vddv vdd 0 1.21" in up and "vddb vddb 0 1.21" in up and "vddbuf vddbuf 0 1.2" in up
    assert "vt vtune 0 dc 0.560000\n" in deck and "hvt ivt 0 vt 1" in deck
    sine = plan.tran_deck("t", 1e-9, 1e-12, vtune_sine=0.01)
    assert f"vt vtune 0 dc 0.560000 sin(0.560000 0.01 {vn.VT_SINE_HZ:.6e} 0 0 0)" in sine
    states = [{n: 0.5 + 0.01 * m for n in plan.state_nodes()} for m in range(3)]
    run = plan.forced_deck(states, 3.6e9)
    assert run.count("setplot noise1") == 5 and run.count("destroy all\nnoise") == 5   # 3 phases, the coil twice
    assert run.count("\nop\n") == 3 and "ops.txt" in run and "force.txt" not in run
    # every forced node other than outp, outn and vbtail held through L_HOLD at its state, altered each phase
    lines = run.splitlines()
    for k, net in enumerate(forced):
        assert f"vx{k} hx{k} 0 dc 0.5" in lines and f"lx{k} hx{k} {net} {vn.L_HOLD:g}" in lines
        assert [line for line in lines if line.startswith(f"alter vx{k} ")] == [f"alter vx{k} dc={v:.9g}" for v in (0.5, 0.51, 0.52)]
    assert not any(line.startswith("ix") for line in lines) and "xcoil" not in run and "vfp outp 0 dc 0.5" in lines
    probe = plan.forced_deck(states, 3.6e9, probes=["xcore.xm1", "vbtail"])
    assert probe.count("ac lin 1") == 6 and "noise " not in probe and f"lx0 hx0 {forced[0]} {vn.L_HOLD:g}" in probe


def test_header_and_netlist_as_paths_or_texts(tmp_path):
    class Runner:
        rundir = tmp_path
    f = tmp_path / "h.spice"
    f.write_text(".temp 105\n")
    assert vn.as_file(Runner, str(f), "x.spice") == f.resolve()
    assert vn.as_file(Runner, ".temp 105\n.param vdd=1.14\n", "x.spice").read_text().startswith(".temp 105")
    with pytest.raises(vn.BlockError):
        vn.as_file(Runner, str(tmp_path / "missing.spice"), "x.spice")


def test_isf_kicks_must_walk_the_cycle():
    # a schedule made for a frequency 0.3% off: the kicks' phases bunch up, leaving a gap
    kicks, spacing = vn.kick_times(F0 * 1.003, 8e-9)
    t, ref, kicked, _ = oscillator(kicks, np.cos, kicks[-1] + spacing)
    with pytest.raises(vn.BlockError):
        vn.extract_isf(t, ref, t, kicked, kicks, spacing, Q)


def test_vtune_load_of_a_known_capacitance():
    """A capacitor C on vtune under a sine A sin(w t) draws C A w cos(w t) from the circuit; i(vt), the
    source's current, is its negative. Each run also carries a large ripple at 2 f_osc on its own time
    grid, which the state run's lock-in takes out."""
    c, amp, fs = 0.34e-12, 10e-3, 500e6
    t0, t1 = 8e-9, 12e-9
    rng = np.random.default_rng(3)
    tb = np.sort(np.concatenate([np.linspace(0, t1, 24001), rng.uniform(0, t1, 3000)]))
    ts = np.sort(np.concatenate([np.linspace(0, t1, 23001), rng.uniform(0, t1, 2000)]))
    ripple = lambda t: 1e-3 * np.sin(2 * np.pi * 7.2e9 * t + 0.4)
    w = 2 * np.pi * fs
    i_base = ripple(tb)
    i_sine = ripple(ts) - c * amp * w * np.cos(w * ts)
    got = vn.vtune_load(ts, i_sine, tb, i_base, amp, fs, t0, t1)
    assert got == pytest.approx(c, rel=0.01)
    # the base and the sine run swapped give the load's negative
    assert vn.vtune_load(tb, i_base, ts, i_sine, amp, fs, t0, t1) == pytest.approx(-c, rel=0.01)
    # twice the amplitude, the same capacitance
    i2 = ripple(ts) - c * 2 * amp * w * np.cos(w * ts)
    assert vn.vtune_load(ts, i2, tb, i_base, 2 * amp, fs, t0, t1) == pytest.approx(c, rel=0.01)
    with pytest.raises(vn.BlockError):                    # not whole periods
        vn.vtune_load(ts, i_sine, tb, i_base, amp, fs, t0, t1 - 0.3e-9)
    with pytest.raises(vn.BlockError):                    # a record that stops inside the window
        m = ts < 10e-9
        vn.vtune_load(ts[m], i_sine[m], tb, i_base, amp, fs, t0, t1)
    with pytest.raises(vn.BlockError):
        vn.vtune_load(ts, i_sine, tb, i_base, 0.0, fs, t0, t1)


def test_pushing_is_the_central_difference_with_its_sign():
    # the VCO at slow: -89 MHz/V, 3.6033 GHz +- 0.89 MHz at +-10 mV
    assert vn.pushing(3.6024e9, 3.6042e9, 0.01) == pytest.approx(-90e6, rel=1e-9)
    assert vn.pushing(3.6042e9, 3.6024e9, 0.01) == pytest.approx(90e6, rel=1e-9)
    for bad in ((math.nan, 3.6e9, 0.01), (3.6e9, 3.6e9, 0.0), (-1.0, 3.6e9, 0.01)):
        with pytest.raises(vn.BlockError):
            vn.pushing(*bad)


def test_the_hold_is_open_at_the_flicker_frequency():
    """The forced-state decks' DC hold: its admittance at F_LF is far below a 1 fF node's (a factor of 2 in
    L_HOLD would still pass; an L_HOLD of 1 uH would not)."""
    y_hold = 1 / (2 * math.pi * vn.F_LF * vn.L_HOLD)
    assert y_hold < 1e-5 * (2 * math.pi * vn.F_LF * 1e-15)


def test_measure_needs_a_strict_runner(tmp_path):
    class Runner:
        rundir = tmp_path
        strict = False

        def submit(self, *args, **kwargs):
            raise AssertionError("no run may start")
    with pytest.raises(vn.BlockError, match="strict"):
        vn.measure(Runner(), ".temp 105\n", "* cells\n", 1.14, 105.0, 27, 8, 0.54, 5, 4)


@pytest.mark.parametrize("start", [True, False])
def test_a_fallback_in_a_vco_noise_deck_fails_it(tmp_path, start):
    """The estimate's strict Runner: a deck whose operating point came by gmin stepping raises, run after
    its start run (the transients) or as it is (the forced-state decks)."""
    import os
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text('#!/bin/sh\ncase "$2" in *_start.sp) echo "Note: Transient op finished successfully"; '
                    'echo "a = 0.5"; exit 0;; esac\n'
                    "echo 'Note: Starting dynamic gmin stepping'\necho 'Note: Dynamic gmin stepping completed'\n"
                    "echo x > ops.txt\n")
    fake.chmod(0o755)
    runner = vn.blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with pytest.raises(vn.BlockError, match="gmin"):
        runner.run("vn_noise", "* deck\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", ("ops.txt",), start=start)
