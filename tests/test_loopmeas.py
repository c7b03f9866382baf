"""tools/loopmeas.py on clocks with known answers: a phase-modulation tone of known amplitude, unequal
harmonics in both orders, a frequency offset, falling edges that carry another modulation, a missing
or extra edge, supply currents of known sign, and missing, empty and garbled files."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loopmeas as lm  # noqa: E402

FREF = 150e6
N = 24.3
FOUT = N * FREF              # 3.645 GHz
VDD = 1.2
WINDOW = 200e-9
T_END = 260e-9


def expected_dbc(amp_s):
    return 20 * math.log10(2 * math.pi * FOUT * amp_s / 2)


def clock(rise, fall, dt=2e-12, tr=20e-12, t_end=T_END):
    """Sampled 0..VDD clock with linear edges of tr centred on the given rising and falling times."""
    rise, fall = np.asarray(rise), np.asarray(fall)
    t_knot = np.concatenate([rise - tr / 2, rise + tr / 2, fall - tr / 2, fall + tr / 2])
    v_knot = np.concatenate([np.zeros_like(rise), np.full_like(rise, VDD), np.full_like(fall, VDD), np.zeros_like(fall)])
    order = np.argsort(t_knot)
    t_knot, v_knot = t_knot[order], v_knot[order]
    time = np.arange(0.0, t_end, dt)
    return time, np.interp(time, t_knot, v_knot, left=0.0, right=v_knot[-1])


def modulated(tones, f=FOUT, fall_tones=None, t_end=T_END):
    """Rising edges at k/f + sum of A sin(2 pi h f_ref t + theta); falling edges half a period later,
    with their own tones (default: the same)."""
    k = np.arange(1, int(t_end * f) - 1)
    ideal = k / f

    def tie_of(ts):
        return sum(a * np.sin(2 * math.pi * h * FREF * ideal + th) for a, h, th in ts) if ts else 0.0

    rise = ideal + tie_of(tones)
    fall = ideal + 0.5 / f + tie_of(tones if fall_tones is None else fall_tones)
    return clock(rise, fall, t_end=t_end)


def figures(time, v, **kw):
    return lm.measure(time, {"v(clk)": v}, FREF, N, WINDOW, clock="clk", threshold=VDD / 2, **kw)


def test_tone_2ps_gives_known_dbc_and_pp():
    time, v = modulated([(2e-12, 1, 0.4)])
    fig = figures(time, v)
    assert fig["lock_tie_pp_ps"] == pytest.approx(4.0, rel=0.02)
    assert fig["ref_spur_dbc"] == pytest.approx(expected_dbc(2e-12), abs=20 * math.log10(1.02))
    assert expected_dbc(2e-12) == pytest.approx(-32.80, abs=0.01)
    assert fig["ref_spur_h2_dbc"] < fig["ref_spur_dbc"] - 40


def test_factor_of_two_in_amplitude_is_seen():
    time, v = modulated([(4e-12, 1, 1.1)])
    fig = figures(time, v)
    assert fig["lock_tie_pp_ps"] == pytest.approx(8.0, rel=0.02)
    assert fig["ref_spur_dbc"] == pytest.approx(expected_dbc(2e-12) + 20 * math.log10(2), abs=0.17)
    assert abs(fig["ref_spur_dbc"] - expected_dbc(2e-12)) > 5


def test_rising_edges_only():
    """Falling edges carry a 6 ps tone, rising edges 1 ps: the figures are the rising edges'."""
    time, v = modulated([(1e-12, 1, 0.0)], fall_tones=[(6e-12, 1, 2.0)])
    fig = figures(time, v)
    assert fig["lock_tie_pp_ps"] == pytest.approx(2.0, rel=0.02)
    assert fig["ref_spur_dbc"] == pytest.approx(expected_dbc(1e-12), abs=0.17)


@pytest.mark.parametrize("amps", [(2e-12, 0.5e-12, 0.0), (0.5e-12, 2e-12, 0.0), (0.3e-12, 0.5e-12, 2e-12)])
def test_worst_harmonic_in_any_order(amps):
    tones = [(a, h, 0.3 * h) for a, h in zip(amps, (1, 2, 3)) if a]
    time, v = modulated(tones)
    fig = figures(time, v)
    assert fig["ref_spur_dbc"] == pytest.approx(expected_dbc(2e-12), abs=0.2)
    for a, h in zip(amps, (1, 2, 3)):
        if a:
            assert fig[f"ref_spur_h{h}_dbc"] == pytest.approx(expected_dbc(a), abs=0.3)


@pytest.mark.parametrize("offset", [+2e-4, -2e-4])
def test_frequency_offset_gives_tie_ramp(offset):
    """A clock at f_ideal (1 + offset): its edges gain -offset/(1 + offset) s a second on the ideal clock.
    A slow clock (offset < 0) falls behind: its TIE rises."""
    time, v = modulated([], f=FOUT * (1 + offset))
    edges, tie_s = lm.tie(lm.rising_edges(time, v, VDD / 2, T_END - WINDOW, T_END), FOUT)
    slope = np.polyfit(edges, tie_s, 1)[0]
    assert slope == pytest.approx(-offset / (1 + offset), rel=0.01)
    assert lm.tie_pp_ps(tie_s) == pytest.approx(abs(offset) * WINDOW * 1e12, rel=0.02)


def test_missing_edge_fails():
    k = np.arange(1, int(T_END * FOUT) - 1)
    rise = k / FOUT
    keep = np.ones(rise.size, bool)
    keep[700] = False          # inside the window: a pulse swallowed
    time, v = clock(rise[keep], rise[keep] + 0.5 / FOUT)
    with pytest.raises(lm.MeasureError, match="missing or extra"):
        figures(time, v)


def test_extra_edge_fails():
    k = np.arange(1, int(T_END * FOUT) - 1)
    rise = np.sort(np.append(k / FOUT, 700 / FOUT + 0.3 / FOUT))
    fall = np.sort(np.append(k / FOUT + 0.5 / FOUT, 700 / FOUT + 0.2 / FOUT))
    time, v = clock(rise, fall, tr=5e-12, dt=1e-12)
    with pytest.raises(lm.MeasureError, match="missing or extra"):
        figures(time, v)


def test_too_few_edges_fail():
    time, v = modulated([])
    with pytest.raises(lm.MeasureError, match="fewer than"):
        lm.measure(time, {"clk": v}, FREF, N, 1e-9, threshold=VDD / 2)


def test_phase_error_sign():
    """fb 30 ps after ref is +30 ps (fb lags); 20 ps before is -20 ps."""
    k = np.arange(2, 30)
    ref = k / FREF
    for shift, want in ((30e-12, 30.0), (-20e-12, -20.0)):
        t_ref, err = lm.phase_error(ref, ref + shift, FREF)
        assert t_ref.size == ref.size
        assert np.allclose(err, want, atol=1e-6)
    # From waveforms, through the edge finder.
    time, vref = clock(ref, ref + 0.5 / FREF, t_end=k[-1] / FREF + 2e-9)
    _, vfb = clock(ref + 30e-12, ref + 30e-12 + 0.5 / FREF, t_end=k[-1] / FREF + 2e-9)
    t_ref, err = lm.phase_error(lm.rising_edges(time, vref, 0.6), lm.rising_edges(time, vfb, 0.6), FREF)
    assert np.allclose(err, 30.0, atol=0.01)


def test_power_sign_and_value():
    time = np.linspace(0, T_END, 5001)
    ia = -20e-3 + 5e-3 * np.sin(2 * math.pi * FREF * time)      # delivering 20 mA on average
    id_ = -5e-3 * np.ones_like(time)
    p = lm.power_mw(time, [(1.2, ia), (1.2, id_)], T_END - WINDOW, T_END)
    assert p == pytest.approx(30.0, rel=0.005)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.power_mw(time, [(1.2, -ia), (1.2, -id_)], T_END - WINDOW, T_END)


# ------------------------------------------------------------------------------ files and the CLI

def write_pairs(path, time, columns):
    data = np.column_stack([c for col in columns for c in (time, col)])
    np.savetxt(path, data, fmt="%.10e")


def cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/loopmeas.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_cli_prints_the_figures(tmp_path):
    time, v = modulated([(2e-12, 1, 0.4)])
    idd = -25e-3 * np.ones_like(time)
    path = tmp_path / "loop.txt"
    write_pairs(path, time, [v, idd])
    done = cli(path, "--vectors", "clk,i(vdd)", "--fref", FREF, "--n", N, "--window", WINDOW,
               "--threshold", 0.6, "--supply", "i(vdd)=1.2")
    assert done.returncode == 0, done.stderr
    out = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(out) == {"lock_tie_pp_ps", "ref_spur_dbc", "power_mw"}
    assert float(out["lock_tie_pp_ps"]) == pytest.approx(4.0, rel=0.02)
    assert float(out["ref_spur_dbc"]) == pytest.approx(expected_dbc(2e-12), abs=0.17)
    assert float(out["power_mw"]) == pytest.approx(30.0, rel=0.001)
    # Wrong sign of the current column: fails.
    write_pairs(path, time, [v, -idd])
    done = cli(path, "--vectors", "clk,i(vdd)", "--fref", FREF, "--n", N, "--window", WINDOW, "--supply", "i(vdd)=1.2")
    assert done.returncode != 0 and "sign" in done.stderr


def test_cli_reads_header_and_single_scale(tmp_path):
    time, v = modulated([(1e-12, 1, 0.0)])
    path = tmp_path / "single.txt"
    with open(path, "w") as f:
        f.write("time v(clk) v(other) v(third)\n")
        np.savetxt(f, np.column_stack([time, v, v * 0, v * 0]), fmt="%.10e")
    done = cli(path, "--fref", FREF, "--n", N, "--window", WINDOW)
    assert done.returncode == 0, done.stderr
    assert "lock_tie_pp_ps = 2" in done.stdout


@pytest.mark.parametrize("content", ["", "\n\n", "garbage here\n1 2\nthree four\n",
                                     "0 0\n1e-9 0.5\n2e-9\n", "0 0\n1e-9 nan\n2e-9 1\n"])
def test_cli_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    done = cli(path, "--vectors", "clk", "--fref", FREF, "--n", N, "--window", WINDOW)
    assert done.returncode != 0
    assert "loopmeas:" in done.stderr
    assert "lock_tie_pp_ps" not in done.stdout
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(path, ["clk"])


def test_cli_fails_on_missing_file_and_vector(tmp_path):
    done = cli(tmp_path / "none.txt", "--vectors", "clk", "--fref", FREF, "--n", N, "--window", WINDOW)
    assert done.returncode != 0 and "no such file" in done.stderr
    time, v = modulated([])
    path = tmp_path / "ok.txt"
    write_pairs(path, time, [v])
    done = cli(path, "--vectors", "out", "--fref", FREF, "--n", N, "--window", WINDOW)
    assert done.returncode != 0 and "no vector clk" in done.stderr
    done = cli(path, "--vectors", "clk,extra", "--fref", FREF, "--n", N, "--window", WINDOW)
    assert done.returncode != 0


# ------------------------------------------------------- the oscillator against a tuning curve

def curve_line(v):
    """A tuning curve: 3.645 GHz at 0.6 V, 90 MHz/V."""
    return 3.645e9 + 90e6 * (np.asarray(v, dtype=float) - 0.6)


def oscillator(eps, t_end=200e-9, dt=5e-12, fine=10):
    """(time, vtune, rising edges) of an oscillator running eps (a fraction) above curve_line along a
    vtune that swings 30 mV over 80 ns; its edges from a phase integrated on a grid FINE times finer
    than the samples the measurement gets."""
    tf = np.arange(0.0, t_end, dt / fine)
    vf = 0.62 + 0.03 * np.sin(2 * math.pi * tf / 80e-9)
    ff = curve_line(vf) * (1 + eps)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (ff[1:] + ff[:-1]) * np.diff(tf))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, tf)
    return tf[::fine], vf[::fine], edges


@pytest.mark.parametrize("eps", [120e-6, -120e-6, 240e-6])
def test_vco_offset_known_answer_sign_and_scale(eps):
    t, v, e = oscillator(eps)
    got = lm.vco_offset_ppm(t, v, e, curve_line, 20e-9, t[-1])
    assert got == pytest.approx(eps * 1e6, abs=0.3)                 # a factor of 2 or a sign is caught
    part = lm.vco_offset_ppm(t, v, e, curve_line, 100e-9, 150e-9)   # a span inside the run alone
    assert part == pytest.approx(eps * 1e6, abs=0.5)


def test_vco_offset_follows_the_run_s_own_vtune():
    # the same oscillator judged at a fixed vtune (the curve at 0.62 V) shows the swing as an offset
    t, v, e = oscillator(0.0)
    flat = lm.vco_offset_ppm(t, np.full_like(v, 0.65), e, curve_line, 20e-9, 60e-9)
    assert abs(flat) > 100
    assert lm.vco_offset_ppm(t, v, e, curve_line, 20e-9, 60e-9) == pytest.approx(0.0, abs=0.3)


def test_vco_offset_fails_on_garbled_input():
    t, v, e = oscillator(100e-6, t_end=60e-9)
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, v[:-1], e, curve_line, 20e-9, 50e-9)            # vtune shorter than time
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, bad, e, curve_line, 20e-9, 50e-9)
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, v, e, curve_line, 20e-9, 80e-9)                  # span beyond the data
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, v, e, curve_line, 20e-9, 21e-9)                  # under ten edges
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, v, e, lambda x: -curve_line(x), 20e-9, 50e-9)    # no positive frequency
    with pytest.raises(lm.MeasureError):
        lm.vco_offset_ppm(t, v, e[::-1], curve_line, 20e-9, 50e-9)           # edges out of order


# ------------------------------------------------------ the loop's offset with the modulator removed

def modulator_case(offset_ps, n=200):
    """Reference edges, a modulator's share at the detector (a wander about a mean of 3.4 ps) and the
    transistors' errors: that share plus OFFSET_PS; the transistors' edges 2 ps off the model's."""
    period = 1 / FREF
    k = np.arange(n)
    t_mod = 5e-9 + k * period
    share = 40 * np.sin(2 * math.pi * k / 7.3) + 25 * np.sin(2 * math.pi * k / 2.9) + 3.4
    return t_mod + 2e-12, share + offset_ps, t_mod, share, period


@pytest.mark.parametrize("offset", [-15.0, 15.0, -30.0])
def test_offset_without_modulator_known_answer_sign_and_scale(offset):
    t_ref, err, t_mod, share, period = modulator_case(offset)
    t_from, t_to = t_mod[170] - 1e-9, t_mod[-1] + 1e-9                       # the last 30 edges
    got, got_share = lm.offset_without_modulator(t_ref, err, t_mod, share, t_from, t_to, period)
    assert got == pytest.approx(offset, abs=1e-9)
    assert got_share == pytest.approx(np.mean(share[170:]), abs=1e-9)
    # the plain mean of the errors carries the modulator's share (here several ps)
    assert abs(np.mean(err[170:]) - offset) > 1.0


def test_offset_without_modulator_fails_on_garbled_input():
    t_ref, err, t_mod, share, period = modulator_case(-15.0)
    span = (t_mod[170] - 1e-9, t_mod[-1] + 1e-9)
    with pytest.raises(lm.MeasureError):                                       # the sequences half a period apart
        lm.offset_without_modulator(t_ref + 0.5 * period, err, t_mod, share, *span, period)
    with pytest.raises(lm.MeasureError):                                       # under five edges in the span
        lm.offset_without_modulator(t_ref, err, t_mod, share, t_mod[-1] - 1e-9, t_mod[-1] + 1e-9, period)
    bad = share.copy()
    bad[180] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.offset_without_modulator(t_ref, err, t_mod, bad, *span, period)
    with pytest.raises(lm.MeasureError):                                       # values and times of unequal length
        lm.offset_without_modulator(t_ref, err[:-1], t_mod, share, *span, period)
