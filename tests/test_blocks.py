"""Tests of model/blocks.py on signals and responses whose answers are known (no ngspice needed)."""
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402

DESIGN = dict(r1_ohm=13.35e3, c1_f=2.13e-12, c2_f=74.2e-12, r3_ohm=13.35e3, c3_f=0.933e-12)
FREQS = np.logspace(3, math.log10(3e8), 111)


def response(values, f=FREQS):
    return blocks.filter_response(f, values["r1_ohm"], values["c1_f"], values["c2_f"], values["r3_ohm"], values["c3_f"])


# ---------------------------------------------------------------- filter fit

def test_filter_fit_recovers_known_values():
    zin, h = response(DESIGN)
    values, rms = blocks.fit_filter(FREQS, zin, h)
    assert rms < 1e-6
    for key, want in DESIGN.items():
        assert values[key] == pytest.approx(want, rel=1e-4), key


def test_filter_fit_recovers_unequal_resistors_both_ways():
    for r1, r3 in ((8e3, 20e3), (20e3, 8e3)):
        want = dict(DESIGN, r1_ohm=r1, r3_ohm=r3)
        values, rms = blocks.fit_filter(FREQS, *response(want))
        assert rms < 1e-6
        assert values["r1_ohm"] == pytest.approx(r1, rel=1e-4)
        assert values["r3_ohm"] == pytest.approx(r3, rel=1e-4)


def test_filter_fit_sees_c2_scaled_by_ten():
    wrong = dict(DESIGN, c2_f=DESIGN["c2_f"] * 10)
    values, rms = blocks.fit_filter(FREQS, *response(wrong))
    assert rms < 1e-6
    assert values["c2_f"] == pytest.approx(wrong["c2_f"], rel=1e-3, abs=0)
    assert values["c2_f"] / DESIGN["c2_f"] > 9          # far from the drawn value, not a near miss
    assert values["c1_f"] == pytest.approx(DESIGN["c1_f"], rel=1e-3, abs=0)


def test_filter_fit_of_another_topology_has_a_large_residual():
    zin, h = response(DESIGN)
    s = 2j * np.pi * FREQS
    zin_other = zin + 2e3 + 1 / (s * 5e-12)             # a series R and C the topology has no place for
    _, rms = blocks.fit_filter(FREQS, zin_other, h)
    assert rms > blocks.FIT_RMS_MAX


def test_filter_fit_rejects_garbled_response():
    zin, h = response(DESIGN)
    zin[5] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(FREQS, zin, h)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(FREQS[:5], *response(DESIGN, FREQS[:5]))


# ---------------------------------------------------------------- VCO frequency reader

def stepped_sine(settings, freqs, step=5e-12):
    """A sine whose frequency is freqs[k] in window k of the schedule (phase continuous)."""
    starts, stop = blocks.timeline(settings)
    t = np.arange(0, stop + 20e-12, step)
    f = np.full_like(t, freqs[0])
    for start, fk in zip(starts, freqs):
        f[t >= start] = fk
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(f[:-1] * np.diff(t))])
    return t, 0.8 * np.sin(phase + 0.3)


def test_vco_window_frequencies_known_answer():
    settings = blocks.vco_schedule([10, 11], [0.3, 0.6, 0.9])
    assert [s[2] for s in settings] == [0.3, 0.6, 0.9, 0.9, 0.6, 0.3]    # serpentine: no vtune jump at a band change
    assert settings[0][3:] == blocks.BAND_WINDOW and settings[3][3:] == blocks.BAND_WINDOW
    assert settings[1][3:] == blocks.TUNE_WINDOW
    freqs = [3.50e9, 3.52e9, 3.56e9, 3.60e9, 3.57e9, 3.53e9]
    t, v = stepped_sine(settings, freqs)
    got = blocks.vco_frequencies(t, v, settings)
    for g, want in zip(got, freqs):
        assert g == pytest.approx(want, rel=2e-4)


def test_vco_reader_catches_half_frequency_and_flat_signal():
    settings = [(5, 8, 0.6) + blocks.FINE_WINDOW]
    t, v = stepped_sine(settings, [1.8e9])
    assert blocks.vco_frequencies(t, v, settings)[0] == pytest.approx(1.8e9, rel=2e-4)
    with pytest.raises(blocks.BlockError):
        blocks.vco_frequencies(t, np.full_like(t, 0.1), settings)


def test_band_prediction_and_choice():
    codes = np.arange(32)
    f = 1 / np.sqrt(1 / 3.3e9 ** 2 - codes * 0.0095 / 3.3e9 ** 2)   # 1/f^2 linear in the code, rising f
    pred = blocks.predict_bands([0, 8, 16, 24, 31], f[[0, 8, 16, 24, 31]], 32)
    assert np.allclose(pred, f, rtol=1e-9)
    kept = blocks.bands_in_range(f, codes, beyond=1)
    inside = [int(c) for c in codes if 3.51e9 <= f[c] <= 3.69e9]
    assert kept == list(range(inside[0] - 1, inside[-1] + 2))
    assert f[kept[0]] < 3.51e9 and f[kept[-1]] > 3.69e9
    with pytest.raises(blocks.BlockError):                             # falling with the code
        blocks.bands_in_range(f[::-1], codes)
    with pytest.raises(blocks.BlockError):                             # the run stops short of the range's end
        blocks.bands_in_range(f[inside[0]:inside[-1] + 1], codes[inside[0]:inside[-1] + 1])


# ---------------------------------------------------------------- pump readers

def test_pump_currents_signs_and_order():
    vout = np.array([0.3, 0.6, 0.9])
    # codes (1, 2): columns vout, i(vs) up1, dn1, up2, dn2; up sources (positive), down sinks (negative)
    table = np.column_stack([vout, [50e-6, 49e-6, 48e-6], [-45e-6, -55e-6, -64e-6],
                             [75e-6, 74e-6, 71e-6], [-68e-6, -80e-6, -90e-6]])
    v, up, dn = blocks.pump_currents(table, (1, 2))
    assert list(v) == [0.3, 0.6, 0.9]
    assert up[0].tolist() == [50e-6, 49e-6, 48e-6] and up[1][2] == 71e-6
    assert dn[0].tolist() == [45e-6, 55e-6, 64e-6] and dn[1][0] == 68e-6
    swapped = table.copy()
    swapped[:, [1, 2]] = table[:, [2, 1]]
    with pytest.raises(blocks.BlockError):
        blocks.pump_currents(swapped, (1, 2))
    with pytest.raises(blocks.BlockError):
        blocks.pump_currents(table[:, :4], (1, 2))


def pulses(t, starts, width, vdd=1.2, edge=20e-12):
    v = np.zeros_like(t)
    for s in starts:
        v = np.maximum(v, np.clip(np.minimum((t - s) / edge, (s + width - t) / edge), 0, 1) * vdd)
    return v


def test_overlap_known_answer_either_order():
    period = 1 / 150e6
    t = np.arange(0, 4 * period, 2e-12)
    starts = [0.5e-9 + k * period for k in range(4)]
    up = pulses(t, starts, 470e-12)
    # each pulse is above half the supply from 10 ps after its start to 10 ps before its end:
    # up 10..460 ps, dn 40..460 ps after each start, so both are on for 420 ps
    dn = pulses(t, [s + 30e-12 for s in starts], 440e-12)
    for a, b in ((up, dn), (dn, up)):
        per = blocks.overlap_per_cycle(t, a, b, 0.6, 0.2e-9, period, 3)
        assert per == pytest.approx([420e-12] * 3, abs=1e-13)
    with pytest.raises(blocks.BlockError):                                 # never on together
        blocks.overlap_per_cycle(t, up, pulses(t, [s + 2e-9 for s in starts], 400e-12), 0.6, 0.2e-9, period, 3)
    with pytest.raises(blocks.BlockError):                                 # more cycles than the record
        blocks.overlap_per_cycle(t, up, dn, 0.6, 0.2e-9, period, 5)


# ---------------------------------------------------------------- divider judge

def div_record(fin, codes, wrong_at=None, vdd=1.2, step=20e-12):
    """fb pulses and ratio bits as the divider makes them: the bits change 0.5 ns after each fb rise, to
    codes[k+1] after rise k, and that code sets the length of the next period (16 + code input
    periods); a detector flop toggles on each fb pulse."""
    rises = [2e-9, 2e-9 + (16 + codes[0]) / fin]
    for n in range(1, len(codes)):
        count = 16 + codes[n] + (1 if n == wrong_at else 0)
        rises.append(rises[-1] + count / fin)
    t = np.arange(0, rises[-1] + 2e-9, step)
    fb = pulses(t, rises, 270e-12, vdd)
    bits = [np.zeros_like(t) for _ in range(4)]
    for k, r in enumerate(rises[:-1]):
        code = codes[k + 1] if k + 1 < len(codes) else codes[-1]
        for b in range(4):
            bits[b][t >= r + 0.5e-9] = vdd if (code >> b) & 1 else 0.0
    for b in range(4):
        bits[b][t < rises[0] + 0.5e-9] = vdd if (codes[0] >> b) & 1 else 0.0
    qu = np.zeros_like(t)
    for k, r in enumerate(rises):
        qu[t >= r + 0.1e-9] = vdd if k % 2 == 0 else 0.0
    return np.column_stack([t, fb, *bits, qu])


def test_div_judge_passes_right_division_and_catches_a_wrong_period():
    fin = 4.0e9
    codes = list(range(3, 16))
    ok, why = blocks.div_judge(div_record(fin, codes), fin, 1.2)
    assert ok, why
    ok, why = blocks.div_judge(div_record(fin, codes, wrong_at=6), fin, 1.2)
    assert not ok and "wrong" in why
    ok, why = blocks.div_judge(div_record(fin, list(range(3, 12))), fin, 1.2)     # ratios 28, 29 never seen
    assert not ok


# ---------------------------------------------------------------- parsing and failing runs

def test_table_reader_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "none.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n4 x 6\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(bad, 3)
    bad.write_text("1 2 3\n4 5\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(bad, 3)
    bad.write_text("1 2 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(bad, 3)
    good = tmp_path / "good.txt"
    good.write_text(" 1e-3 2 3\n 2e-3 -4 5.5\n")
    assert blocks.read_table(good, 3)[1].tolist() == [2e-3, -4, 5.5]


def test_printed_values_and_header_temperature():
    out = "v(vmid) = 6.01e-01\nv(vthi) = 8.5e-01\n"
    assert blocks.print_values(out, ["v(vmid)"]) == {"v(vmid)": 0.601}
    with pytest.raises(blocks.BlockError):
        blocks.print_values(out, ["v(vtlo)"])
    with pytest.raises(blocks.BlockError):
        blocks.print_values(out + "v(vmid) = 0.7\n", ["v(vmid)"])
    assert blocks.header_temp(".lib x mos_tt\n.temp 105.0\n.param vdd=1.14\n") == 105.0
    assert blocks.header_temp(".temp -40\n") == -40.0
    with pytest.raises(blocks.BlockError):
        blocks.header_temp(".param vdd=1.2\n")


def test_subckt_ports_and_buses():
    text = ".subckt cp up upb dn dnb icp[3] icp[2]\n+ icp[1] icp[0] preset out vdd vss w=1\n.ends\n"
    ports = blocks.subckt_ports(text, "cp")
    assert ports == ["up", "upb", "dn", "dnb", "icp[3]", "icp[2]", "icp[1]", "icp[0]", "preset", "out", "vdd", "vss"]
    assert blocks.bus_width(ports, "icp") == 4
    with pytest.raises(blocks.BlockError):
        blocks.subckt_ports(text, "pfd")
    with pytest.raises(blocks.BlockError):
        blocks.instance("x1", "cp", ports, {"up": "a"})


# a fake ngspice's answer to a start run (NAME_start.sp): a finished switch-on transient and one node
START = ('case "$2" in *_start.sp) echo "Note: Transient op started"; '
         'echo "Note: Transient op finished successfully"; echo "a = 0.5"; exit 0;; esac\n')


def fake_ngspice(folder, body, start=START):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + start + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body", [
    "echo 'Error: unknown subckt'\nexit 0\n",                 # an error word in the output
    "echo ok\nexit 1\n",                                       # a failed run
    "echo ok\nexit 0\n",                                       # no output file written
    "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n",
    "echo 'Note: Starting dynamic gmin stepping'\necho 1 > out.txt\n",   # an operating point fallback
])
def test_failed_or_silent_runs_raise(tmp_path, body):
    bin_dir = fake_ngspice(tmp_path / "bin", body)
    runner = blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with pytest.raises(blocks.BlockError):
        runner.run("deck", "* deck\n.end\n", outputs=("out.txt",))


def test_garbled_vco_output_raises(tmp_path):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo '1e-9 0.1' > vco.txt\necho '2e-9 nonsense' >> vco.txt\n")
    runner = blocks.Runner(tmp_path / "run")
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    settings = [(5, 8, 0.6) + blocks.BAND_WINDOW]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.run_vco(runner, "v", tmp_path / "h.spice", netlist, settings, 1.2, 27.0, (5, 4))
    with pytest.raises(blocks.BlockError):                                  # no netlist at all
        blocks.run_vco(runner, "v", tmp_path / "h.spice", tmp_path / "none.spice", settings, 1.2, 27.0, (5, 4))


# ---------------------------------------------------------------- the committed typical case

CASE = Path(__file__).resolve().parent / "cases/model_typical.json"


def test_typical_case_has_the_interface_shape():
    import json
    params = json.loads(CASE.read_text())
    blocks.check_params(params)
    assert "generated" in params["generated_by"] and "write_cases.py" in params["generated_by"]
    assert params["corner"] == "typical" and params["temp_c"] in params["vco"]["temps_c"]
    assert params["vco"]["temps_c"] == [-40.0, 27.0, 105.0]


def test_params_check_catches_a_missing_key_a_bad_shape_and_a_sign():
    import copy
    import json
    params = json.loads(CASE.read_text())
    for damage in (lambda p: p.pop("div"),
                   lambda p: p["vco"]["f_hz"][0].pop(),
                   lambda p: p["pump"]["i_dn_a"][0].__setitem__(0, -1e-4),
                   lambda p: p["filter"].pop("c2_f"),
                   lambda p: p["vco"]["bands"].reverse(),
                   lambda p: p["bias"].__setitem__("vtlo_v", 0.9),
                   lambda p: p["vco"]["fine_hz"].pop(),
                   lambda p: p["vco"]["fine_hz"].__setitem__(3, p["vco"]["fine_hz"][5]),
                   lambda p: p["vco"]["fine_hz"].__setitem__(p["vco"]["fine_mid"], 1.0),
                   lambda p: p["vco"].pop("fine_codes"),
                   lambda p: p["vco"].__setitem__("fine_codes", [17, 15]),
                   lambda p: p["vco"].__setitem__("fine_codes", [15, 32]),
                   lambda p: p["vco"].__setitem__("fine_mid", 31),
                   lambda p: p["vco"].__setitem__("fine_hz", p["vco"]["fine_hz"][:16]),
                   lambda p: p["vco"].__setitem__("fine_unit_hz", 1e6)):
        broken = copy.deepcopy(params)
        damage(broken)
        with pytest.raises(blocks.BlockError):
            blocks.check_params(broken)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check nodes a and b",         # solved later or not: a failure
    "Note: Starting dynamic gmin stepping",
    "Note: Starting true gmin stepping",
    "Note: Starting source stepping",
])
def test_operating_point_fallbacks_raise(tmp_path, line):
    bin_dir = fake_ngspice(tmp_path / "bin", f"echo '{line}'\necho 'Note: Dynamic gmin stepping completed'\n"
                                             "echo '1 2' > out.txt\n")
    runner = blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with pytest.raises(blocks.BlockError, match="(singular|stepping)"):
        runner.run("deck", "* deck\n.end\n", outputs=("out.txt",))
    # a deck that powers up is held to the same words
    powered = blocks.Runner(tmp_path / "run2", strict=True)
    powered.env["PATH"] = runner.env["PATH"]
    with pytest.raises(blocks.BlockError, match="(singular|stepping)"):
        powered.run("deck", "* deck\n.end\n", outputs=("out.txt",), start=False)


def test_a_runner_that_is_not_strict_keeps_a_fallback_as_a_note(tmp_path):
    # the noise estimate's decks: run as they are, a solved fallback kept in notes, an error still raises
    bin_dir = fake_ngspice(tmp_path / "bin", "echo 'Warning: singular matrix:  check nodes a and b'\n"
                                             "echo 'Note: Dynamic gmin stepping completed'\necho '1 2' > out.txt\n",
                           start="case \"$2\" in *_start.sp) exit 9;; esac\n")
    runner = blocks.Runner(tmp_path / "run")
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    runner.run("deck", "* deck\n.end\n", outputs=("out.txt",))
    assert any("singular matrix" in line for line in runner.notes["deck"])
    assert not (tmp_path / "run/deck/deck_start.sp").exists()


def test_a_clean_run_passes_and_runs_after_its_start(tmp_path):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo ok\necho '1 2' > out.txt\n")
    runner = blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    runner.run("deck", "* deck\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", outputs=("out.txt",))
    deck = (tmp_path / "run/deck/deck.sp").read_text()
    assert ".nodeset v(a)=0.5" in deck and deck.index(".nodeset") < deck.index(".control")
    assert "optran 0 0 0" in (tmp_path / "run/deck/deck_start.sp").read_text()


def test_a_start_run_that_never_finishes_raises_after_each_try(tmp_path):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo 'Error: Transient op failed, timestep too small'\n", start="")
    runner = blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with pytest.raises(blocks.BlockError, match="no start run"):
        runner.run("deck", "* deck\n.end\n")
    logs = sorted(p.name for p in (tmp_path / "run/deck").glob("deck_start*.log"))
    assert logs == [f"deck_start{k}.log" for k in range(len(blocks.START_RUNS))]


def test_a_deck_that_powers_up_runs_without_a_start(tmp_path):
    bin_dir = fake_ngspice(tmp_path / "bin", "echo 'x = 1'\n", start="case \"$2\" in *_start.sp) exit 9;; esac\n")
    runner = blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    assert "x = 1" in runner.run("deck", "* deck\n.end\n", start=False)
    assert not (tmp_path / "run/deck/deck_start.sp").exists()


# ---------------------------------------------------------------- start runs

DECK = """* a deck
.include "h.spice"
vdd vdd 0 1.2
vs out vo 0
r1 vdd a 1k
.ic v(c)=0.1
.control
set num_threads=1
option temp=-40
set wr_singlescale
save a
tran 1p 1n
wrdata x.txt v(a)
quit
.endc
.end
"""


def test_start_deck_keeps_the_circuit_and_options_and_replaces_the_analysis():
    text = blocks.start_deck(DECK, 2e-9, 3e-7)
    lines = text.splitlines()
    for kept in ('.include "h.spice"', "vdd vdd 0 1.2", "r1 vdd a 1k", ".ic v(c)=0.1", "set num_threads=1",
                 "option temp=-40", "option method=gear", "optran 0 0 0 2e-09 3e-07 0", "op", "print all"):
        assert kept in lines, kept
    for dropped in ("save a", "tran 1p 1n", "wrdata x.txt v(a)", "set wr_singlescale"):
        assert dropped not in lines, dropped
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert lines.index("option temp=-40") < lines.index("optran 0 0 0 2e-09 3e-07 0") < lines.index("op")
    # a deck without a control block gets one; two blocks are refused
    assert "print all" in blocks.start_deck("* x\nr1 a 0 1\n.end\n", 1e-9, 1e-7)
    with pytest.raises(blocks.BlockError):
        blocks.start_deck(DECK.replace(".endc", ".endc\n.control\n.endc"), 1e-9, 1e-7)


def test_power_up_takes_no_direct_iteration_gmin_or_source_stepping():
    optran = [l for l in blocks.power_up() if l.startswith("optran")]
    assert len(optran) == 1 and optran[0].split()[1:4] == ["0", "0", "0"]
    assert "option method=gear" in blocks.power_up()


START_OUT = """Note: Transient op started
Note: Transient op finished successfully
a = 5.0000000000e-01
vdd = 1.2000000000e+00
out = 3.0000000000e-01
c = 1.0000000000e-01
x1.b = -2.5000000000e-02
n.x1.m1.nsg13_lv_nmos#gp = 1.0000000000e-01
vdd#branch = -1.0000000000e-03
"""


def test_start_state_keeps_the_nodes_the_deck_does_not_set():
    state = blocks.start_state(START_OUT, DECK)
    assert state == {"a": 0.5, "x1.b": -0.025}     # vdd, out (voltage sources), c (.ic), internal, branch left out
    with pytest.raises(blocks.BlockError):      # no finished transient
        blocks.start_state(START_OUT.replace("finished successfully", "failed"), DECK)
    # every node set by the deck itself: nothing to start, and nothing wrong
    assert blocks.start_state("Note: Transient op finished successfully\nvdd = 1.2\n", DECK) == {}
    with pytest.raises(blocks.BlockError):      # nothing printed at all
        blocks.start_state("Note: Transient op finished successfully\n", DECK)
    with pytest.raises(blocks.BlockError):      # garbled value
        blocks.start_state(START_OUT.replace("-2.5000000000e-02", "nan"), DECK)


def test_start_lines_nodeset_and_held_nodes_and_continuation():
    values = {f"n{k}": k / 10 for k in range(10)}
    values.update({"xdiv.q": 1.2, "xdiv.x0.an": 0.0})
    text = blocks.start_lines(values, held=("xdiv.",))
    lines = text.splitlines()
    nodeset = [l for l in lines if l.startswith(".nodeset")]
    ic = [l for l in lines if l.startswith(".ic")]
    assert len(nodeset) == 1 and len(ic) == 1
    assert "v(xdiv.q)=1.2" in ic[0] and "v(xdiv.x0.an)=0" in ic[0] and "xdiv" not in nodeset[0]
    assert lines[lines.index(nodeset[0]) + 1].startswith("+ ")       # 10 nodes: 8 a line, then a continuation
    assert sum(l.count("v(") for l in lines) == 12
    deck = blocks.with_nodeset(DECK, text)
    assert deck.index(".nodeset") < deck.index(".control") and deck.count(".ic v(xdiv") == 1


def test_pump_table_from_printed_measures_in_code_order():
    vout, _, _ = blocks.pump_sweep()
    codes = (2, 1)
    # up currents positive (21, 11 uA), down negative (-19, -9 uA), each growing by 1 nA a step
    sign = {"up": 1, "dn": -1}
    out = "".join(f"i_{m}{c}_{k}  =  {sign[m] * ((c * 10 + sign[m]) * 1e-6 + k * 1e-9):.9e}\n"
                  for c in codes for m in ("up", "dn") for k in range(vout.size))
    table = blocks.pump_table(out, codes)
    assert table.shape == (vout.size, 1 + 2 * len(codes))
    assert table[:, 0] == pytest.approx(vout)
    assert table[0, 1] == pytest.approx(21e-6) and table[0, 2] == pytest.approx(-19e-6)
    assert table[3, 3] == pytest.approx(11e-6 + 3e-9) and table[3, 4] == pytest.approx(-9e-6 - 3e-9)
    _, up, dn = blocks.pump_currents(table, codes)
    assert up[0][0] == pytest.approx(21e-6) and dn[1][3] == pytest.approx(9e-6 + 3e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pump_table(out.replace("i_dn1_4 ", "i_dx1_4 "), codes)
    with pytest.raises(blocks.BlockError):
        blocks.pump_table(out + "i_up2_0 = 1e-6\n", codes)


def test_pump_sweep_windows_follow_each_other():
    vout, reads, stop = blocks.pump_sweep()
    assert vout[0] == pytest.approx(blocks.VOUT_START) and vout[-1] == pytest.approx(blocks.VOUT_STOP)
    assert np.all(np.diff(reads) == pytest.approx(blocks.PUMP_WINDOW))
    assert reads[0] > blocks.OP_SETTLE and stop == pytest.approx(reads[-1] + blocks.PUMP_READ)


# ---------------------------------------------------------------- runs side by side

def test_runs_go_side_by_side_each_in_its_own_folder(tmp_path):
    # each fake run notes its start and end in a shared log, then writes its output in its own folder
    log = tmp_path / "spans.txt"
    bin_dir = fake_ngspice(tmp_path / "bin", f"echo start $(date +%s.%N) >> {log}\nsleep 0.4\n"
                                             f"echo end $(date +%s.%N) >> {log}\npwd > out.txt\n")
    runner = blocks.Runner(tmp_path / "run", jobs=2)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with runner:
        futures = [runner.submit(f"r{k}", "* deck\n.end\n", outputs=("out.txt",)) for k in range(4)]
        for f in futures:
            f.result()
    for k in range(4):
        assert runner.path(f"r{k}", "out.txt").read_text().strip() == str(tmp_path / "run" / f"r{k}")
        assert (tmp_path / "run" / f"r{k}" / f"r{k}.sp").is_file()
    # at most two at once, and two at once at some time
    events = sorted((float(t), 1 if kind == "start" else -1) for kind, t in (l.split() for l in log.read_text().splitlines()))
    level = np.cumsum([e for _, e in events])
    assert level.max() == 2
    assert set(runner.spans) == {"r0", "r1", "r2", "r3"}
    with pytest.raises(blocks.BlockError):
        runner.submit("r0", "* again\n.end\n")


def test_a_failed_run_raises_and_the_rest_are_ended(tmp_path):
    bin_dir = fake_ngspice(tmp_path / "bin", 'case "$2" in bad.sp) exit 3;; esac\nexec sleep 5\n')
    runner = blocks.Runner(tmp_path / "run", jobs=2)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    import time
    started = time.time()
    with pytest.raises(blocks.BlockError):
        with runner:
            slow = runner.submit("slow", "* deck\n.end\n", outputs=("out.txt",))
            runner.submit("bad", "* deck\n.end\n").result()
    assert time.time() - started < 4                 # the slow run was ended, not waited for
    with pytest.raises(blocks.BlockError):
        slow.result()


def test_block_jobs_from_the_environment():
    assert blocks.block_jobs({}) == blocks.BLOCK_JOBS
    assert blocks.block_jobs({"UVULA_BLOCK_JOBS": "2"}) == 2
    for bad in ("0", "two", "-1", ""):
        with pytest.raises(blocks.BlockError):
            blocks.block_jobs({"UVULA_BLOCK_JOBS": bad})
    with pytest.raises(blocks.BlockError):
        blocks.Runner("/tmp", jobs=0)


def test_split_bands_in_near_equal_consecutive_parts():
    assert blocks.split_bands(range(10, 23), 2) == [list(range(10, 17)), list(range(17, 23))]
    assert blocks.split_bands([5, 6], 3) == [[5], [6]]
    assert blocks.split_bands([4, 5, 6], 1) == [[4, 5, 6]]


def test_end_temperatures_of_each_corner():
    assert blocks.end_temps(27.0) == [-40.0, 105.0]
    assert blocks.end_temps(105.0) == [-40.0]
    assert blocks.end_temps(-40.0) == [105.0]
    assert blocks.end_temps(27.0, other_temps=False) == []


# ---------------------------------------------------------------- the divider's frequency

def test_divider_result_from_the_first_run_and_one_more_where_needed():
    top = 3.8e9
    reruns = []

    def rerun(answer):
        def go(fin):
            reruns.append(fin)
            return answer
        return go
    log = {}
    # passed above the top: no second run
    assert blocks.div_result((True, ""), 4.1e9, top, rerun((False, "x")), log) == {"fmax_hz": 4.1e9}
    assert reruns == []
    # passed below the top: the run just above the top decides, either way
    assert blocks.div_result((True, ""), 3.7e9, top, rerun((True, "")), log)["fmax_hz"] == pytest.approx(1.02 * top)
    assert reruns[-1] == pytest.approx(blocks.DIV_ABOVE * top)
    assert blocks.div_result((True, ""), 3.7e9, top, rerun((False, "wrong")), log) == {"fmax_hz": 3.7e9}
    # failed: the run above the top must pass, else nothing is measured
    assert blocks.div_result((False, "wrong"), 4.1e9, top, rerun((True, "")), log)["fmax_hz"] == pytest.approx(1.02 * top)
    with pytest.raises(blocks.BlockError):
        blocks.div_result((False, "wrong"), 4.1e9, top, rerun((False, "wrong")), log)


def test_f_top_adds_the_fine_bank_top():
    vco = {"f_hz": [[[3.5e9, 3.7e9]], [[3.6e9, 3.75e9]]], "fine_mid": 16,
           "fine_hz": [2e6 * (k - 16) for k in range(32)], "fine_codes": list(range(32))}
    assert blocks.f_top(vco) == pytest.approx(3.75e9 + 15 * 2e6)
    # a bank that falls with the code: its top is code 0's offset
    vco["fine_hz"] = [-1.5e6 * (k - 16) for k in range(32)]
    assert blocks.f_top(vco) == pytest.approx(3.75e9 + 24e6)


# ---------------------------------------------------------------- the temperature ends

# ---------------------------------------------------------------- the fine bank's table

# unequal steps (Hz) from code k to k + 1, 31 of them (codes 0..31, middle code 16: 1.4 MHz below it, 2.5 MHz above)
STEPS = [0.9e6, 1.0e6, 1.1e6, 1.2e6, 1.3e6, 1.0e6, 0.8e6, 1.2e6, 0.9e6, 1.1e6, 1.0e6, 1.3e6, 0.7e6, 1.0e6, 1.2e6,
         1.4e6, 2.5e6,
         1.1e6, 0.7e6, 1.2e6, 1.0e6, 0.9e6, 1.3e6, 1.0e6, 0.8e6, 1.1e6, 1.2e6, 0.9e6, 1.0e6, 1.3e6, 1.1e6]
# every code, given out of order
FINE_F = {k: 3.6e9 + sum(STEPS[:k]) for k in ((13 * j) % 32 for j in range(32))}


def test_fine_table_takes_each_code_s_own_offset():
    assert len(STEPS) == blocks.N_FINE - 1 and blocks.FINE_MID == 16
    table, codes = blocks.fine_offsets(dict(FINE_F))
    assert codes == list(range(32)) and table[16] == 0.0 and len(table) == 32
    assert table == pytest.approx([sum(STEPS[:k]) - sum(STEPS[:16]) for k in range(32)], rel=1e-12, abs=1e-3)
    assert table[17] == pytest.approx(2.5e6) and table[15] == pytest.approx(-1.4e6)
    assert table[0] == pytest.approx(-17.1e6) and table[31] == pytest.approx(17.1e6)
    # a bank falling with the code: the other sign
    falling, _ = blocks.fine_offsets({k: 3.7e9 - (f - 3.6e9) for k, f in FINE_F.items()})
    assert falling == pytest.approx([-x for x in table], rel=1e-12, abs=1e-3)
    # fine 17 and 15 alone (the loop bench's): the line through them, (k - 16) (f17 - f15) / 2
    two, codes = blocks.fine_offsets({17: FINE_F[17], 15: FINE_F[15]})
    assert codes == [15, 17] and list(blocks.FINE_UNIT_CODES) == [17, 15]
    assert two == pytest.approx([(k - 16) * (2.5e6 + 1.4e6) / 2 for k in range(32)], rel=1e-9, abs=1e-3)
    # codes apart: linear between them, the end line beyond
    some, _ = blocks.fine_offsets({12: 3.6e9, 16: 3.604e9, 18: 3.61e9})
    assert some[14] == pytest.approx(-2e6) and some[17] == pytest.approx(3e6) and some[20] == pytest.approx(12e6)
    assert some[8] == pytest.approx(-8e6) and some[31] == pytest.approx(45e6)


@pytest.mark.parametrize("freqs,match", [
    ({**FINE_F, 10: FINE_F[9] - 1e5}, r"not monotonic in the code \(steps 9->10\): 0 3\.600000 GHz.*, 9 3\.609400 GHz, "
                                      r"10 3\.609300 GHz"),
    ({**FINE_F, 20: FINE_F[19], 19: FINE_F[20]}, r"steps 19->20\)"),
    ({**FINE_F, 3: FINE_F[4], 4: FINE_F[3]}, r"steps 3->4\)"),
    ({**FINE_F, 6: FINE_F[5]}, "not monotonic"),
    ({8: 3.6e9}, "two measured codes"),
    ({}, "two measured codes"),
    ({**FINE_F, 32: 3.7e9}, "not codes 0..31"),
    ({**FINE_F, 5: float("nan")}, "positive numbers"),
    ({**FINE_F, 5: "3.6e9"}, "positive numbers"),
    ([3.6e9, 3.601e9], "two measured codes"),
])
def test_a_garbled_fine_measurement_fails(freqs, match):
    with pytest.raises(blocks.BlockError, match=match):
        blocks.fine_offsets(freqs)


class FakeRun:
    def __init__(self, settings):
        self.settings = settings

    def result(self):
        # the band's own curve plus the fine code's offset from the middle code (zero in the band windows)
        return [3.5e9 + 20e6 * s[0] + 100e6 * s[2] + sum(STEPS[:s[1]]) - sum(STEPS[:blocks.FINE_MID])
                for s in self.settings]


@pytest.mark.parametrize("codes", [blocks.FINE_CODES, blocks.FINE_UNIT_CODES])
def test_the_plan_measures_the_fine_codes_after_the_middle_band(codes):
    log = {}
    plan = blocks.VcoPlan(None, "h.spice", "c.spice", 1.2, 27.0, (), log, fine_codes=codes)
    submitted = []
    plan._submit = lambda name, settings, temp: (submitted.append((name, settings)), FakeRun(settings))[1]
    plan.mid_band = 12
    plan.submit_temps([10, 11, 12, 13])
    names = [n for n, _ in submitted]
    assert names == ["vco_t+27_0", "vco_t+27_1"]
    second = submitted[1][1]
    # right after the middle band's own five windows, one FINE_WINDOW a code, in the order given, at 0.6 V
    assert [s[0] for s in second[:5]] == [12] * 5 and all(s[3:] != blocks.FINE_WINDOW for s in second[:5])
    fine = second[5:5 + len(codes)]
    assert second[5 + len(codes)][0] == 13 and len(second) == 10 + len(codes)
    assert [s[1] for s in fine] == list(codes) and all(s[2] == blocks.VT_COARSE for s in fine)
    # each a FINE_WINDOW, or a FINE_CARRY_WINDOW after a change of four units or more (from the middle
    # band's own windows at FINE_MID first)
    prev = [blocks.FINE_MID] + list(codes[:-1])
    assert [s[3:] for s in fine] == [blocks.FINE_CARRY_WINDOW if a ^ b >= 4 else blocks.FINE_WINDOW
                                     for a, b in zip(prev, codes)]
    assert sum(s[3:] == blocks.FINE_CARRY_WINDOW for s in fine) == (8 if len(codes) == 32 else 1)
    assert all(s[1] == blocks.FINE_MID == 16 for s in submitted[0][1])
    plan._collect()
    assert sorted(plan.fine) == sorted(codes)
    assert plan.fine[codes[0]] - plan.fine[codes[1]] == pytest.approx(sum(STEPS[:codes[0]]) - sum(STEPS[:codes[1]]))
    # the fine windows stay out of the band table
    assert len(plan.table[27.0]) == 4 * 5 and plan.table[27.0][(13, 0.3)] == pytest.approx(3.5e9 + 260e6 + 30e6)


def test_temperature_ends_are_checked_and_taken():
    import copy
    import json
    params = json.loads(CASE.read_text())
    # a temperature end's pump holds no charge table (the corner's own alone may: model/blocks.py item 2b)
    pump = {k: v for k, v in copy.deepcopy(params["pump"]).items() if k != "charge_table"}
    cold = {"pump": pump, "filter": dict(params["filter"], c2_f=2e-10),
            "bias": {"vmid_v": 0.61, "vthi_v": 0.86, "vtlo_v": 0.36},
            "loads": dict(params["loads"], c_in_f=[2e-13] * len(params["loads"]["vtune_v"]))}
    params["temp_ends"] = {"-40": cold, "105": dict(copy.deepcopy({k: params[k] for k in blocks.END_SECTIONS}),
                                                     pump=copy.deepcopy(pump))}
    if "preset" in params:        # the case file's preset path, measured at the corner, is then at every end
        for end in params["temp_ends"].values():
            end["preset"] = copy.deepcopy(params["preset"])
    blocks.check_params(params)
    at = blocks.at_temperature(params, -40.0)
    assert at["temp_c"] == -40.0 and at["filter"]["c2_f"] == 2e-10 and at["bias"]["vmid_v"] == 0.61
    assert at["loads"]["c_in_f"][0] == 2e-13 and at["loads"]["c_vco_f"] == params["loads"]["c_vco_f"]
    assert "temp_ends" not in at and at["vco"] is params["vco"]
    assert blocks.at_temperature(params, 105)["filter"]["c2_f"] == params["filter"]["c2_f"]
    with pytest.raises(blocks.BlockError):
        blocks.at_temperature(params, 60.0)
    for damage in (lambda p: p["temp_ends"].__setitem__("27", p["temp_ends"]["105"]),     # the corner's own
                   lambda p: p["temp_ends"].__setitem__("60", p["temp_ends"]["105"]),     # not measured
                   lambda p: p["temp_ends"]["-40"].pop("bias"),
                   lambda p: p["temp_ends"]["-40"].pop("loads"),
                   lambda p: p["temp_ends"]["-40"]["loads"]["c_vco_f"].__setitem__(0, -1e-13),
                   lambda p: p["temp_ends"]["-40"]["filter"].__setitem__("r1_ohm", -1.0),
                   lambda p: p["temp_ends"]["-40"]["bias"].__setitem__("vtlo_v", 0.9)):
        broken = copy.deepcopy(params)
        damage(broken)
        with pytest.raises(blocks.BlockError):
            blocks.check_params(broken)
    # an end without its loads is not taken
    del params["temp_ends"]["-40"]["loads"]
    with pytest.raises(blocks.BlockError):
        blocks.at_temperature(params, -40.0)


def test_a_split_schedule_keeps_each_band_s_direction():
    whole = blocks.vco_schedule([10, 11, 12, 13, 14], [0.3, 0.6, 0.9])
    parts = blocks.split_bands([10, 11, 12, 13, 14], 2)
    split = [s for g in parts for s in blocks.vco_schedule(g, [0.3, 0.6, 0.9], first=[10, 11, 12, 13, 14].index(g[0]))]
    assert [s[:3] for s in split] == [s[:3] for s in whole]
    assert [s[2] for s in split if s[0] == 13] == [0.9, 0.6, 0.3]        # the fourth band runs down


def test_divider_run_holds_a_power_up_cycle_and_every_judged_period():
    # at 4 GHz: 2.5 ns, then up to 31 periods of the power-up cycle, code 3's 19, codes 4..13 (20..29)
    # and the 28-period margin
    fin = 4e9
    periods = 31 + 19 + sum(range(20, 30)) + 28
    assert blocks.div_stop(fin) == pytest.approx(2.5e-9 + periods / fin, rel=1e-12)
    # twice the frequency: the periods' part halves, the fixed start stays
    assert blocks.div_stop(2 * fin) - 2.5e-9 == pytest.approx((blocks.div_stop(fin) - 2.5e-9) / 2, rel=1e-12)


# ---------------------------------------------------------------- the filter's node loads

LOADS = {"vtune_v": [0.3, 0.45, 0.6, 0.75, 0.9], "band": 8,
         "c_vco_f": [453e-15, 402e-15, 364e-15, 332e-15, 302e-15], "c_vtune_f": [22e-15] * 5,
         "c_in_f": [270e-15, 169e-15, 115e-15, 116e-15, 116e-15]}


def test_load_windows_hold_whole_sine_periods_after_each_step():
    starts, windows, stop = blocks.load_windows((0.3, 0.6, 0.9), f_sine=500e6)
    period = 2e-9
    assert starts[0] == 0.0 and windows[0][0] == pytest.approx(blocks.LOAD_START, abs=1e-18)
    for k, (t0, t1) in enumerate(windows):
        assert t1 - t0 == pytest.approx(blocks.LOAD_PERIODS * period, rel=1e-12, abs=0)
        if k:
            assert starts[k] == windows[k - 1][1]
            assert t0 - starts[k] == pytest.approx(blocks.LOAD_SETTLE, rel=1e-12, abs=0)
    assert stop == windows[-1][1]


def _load_records(c_points, vtunes, amp=10e-3, fs=500e6, f_osc=3.6e9, osc=True):
    """The load transient's two records: the VCO's v(outp) - v(outn) at f_osc, i(vt) with a ripple at
    2 f_osc and a decaying charging current after each vtune step (the same in both runs), and in the
    sine run the current of C_POINTS[k] under the sine in step k (i(vt) is the load's current's negative)."""
    starts, windows, stop = blocks.load_windows(vtunes, f_sine=fs)
    rng = np.random.default_rng(7)
    w = 2 * np.pi * fs

    def grid(n):
        return np.unique(np.concatenate([np.linspace(0, stop, n), rng.uniform(0, stop, 4000)]))

    def common(t):
        i = 1e-3 * np.sin(2 * np.pi * 2 * f_osc * t + 0.3)
        for s in starts[1:]:
            i = i + np.where(t > s, 50e-6 * np.exp(-(t - s) / 0.1e-9), 0.0)
        return i

    def c_of(t):
        k = np.searchsorted(np.asarray(starts), t, side="right") - 1
        return np.asarray(c_points)[k]
    ts, tb = grid(80001), grid(77001)
    vd = (0.9 if osc else 0.0) * np.sin(2 * np.pi * f_osc * tb) + (0.0 if osc else 0.01)
    base = {"outp": vd / 2, "outn": -vd / 2, "ivt": common(tb)}
    sine = {"outp": np.interp(ts, tb, vd) / 2, "outn": -np.interp(ts, tb, vd) / 2,
            "ivt": common(ts) - c_of(ts) * amp * w * np.cos(w * ts)}
    return ts, sine, tb, base


def test_vco_loads_of_stepped_known_capacitances_in_both_orders():
    vtunes = LOADS["vtune_v"]
    for c in (LOADS["c_vco_f"], LOADS["c_vco_f"][::-1]):
        got, seen = blocks.vco_loads(*_load_records(c, vtunes), vtunes)
        assert got == pytest.approx(c, rel=0.02, abs=0)          # neighbouring points differ by 9% and more
        assert [s["vtune_v"] for s in seen] == vtunes and all(abs(s["f_hz"] / 3.6e9 - 1) < 1e-3 for s in seen)
    # the runs swapped give negative loads: not a capacitance
    ts, sine, tb, base = _load_records(LOADS["c_vco_f"], vtunes)
    with pytest.raises(blocks.BlockError):
        blocks.vco_loads(tb, base, ts, sine, vtunes)
    with pytest.raises(blocks.BlockError):                  # no oscillation
        blocks.vco_loads(*_load_records(LOADS["c_vco_f"], vtunes, osc=False), vtunes)
    with pytest.raises(blocks.BlockError):                  # a record that stops before the last window
        m = ts < blocks.load_windows(vtunes)[1][-1][0]
        blocks.vco_loads(ts[m], {k: v[m] for k, v in sine.items()}, tb, base, vtunes)


def test_windowed_load_takes_out_the_tank_ripple_that_the_runs_do_not_share():
    """A capacitor under the sine and a 1 mA ripple at 2 f_osc whose phase has drifted by 0.1 rad between
    the two runs: the Hann weight reads the capacitance within 0.5%, a flat lock-in over the same period
    misses it by several percent; tools/vco_noise.py's vtune_load is the Hann-weighted reader."""
    import vco_noise
    c, amp, fs, t0 = 0.34e-12, 10e-3, 500e6, 5e-9
    t1 = t0 + 1 / fs
    t = np.linspace(0, t1 + 0.1e-9, 20001)
    tb = np.linspace(0, t1 + 0.1e-9, 19001)
    w = 2 * np.pi * fs
    ripple = lambda t, ph: 1e-3 * np.sin(2 * np.pi * 7.2e9 * t + ph)
    i_base = ripple(tb, 0.4) + 3e-6
    i_sine = ripple(t, 0.5) + 3e-6 - c * amp * w * np.cos(w * t)
    assert blocks.windowed_load(t, i_sine, tb, i_base, amp, fs, t0, t1) == pytest.approx(c, rel=0.005, abs=0)
    m, mb = (t >= t0) & (t <= t1), (tb >= t0) & (tb <= t1)
    flat = 2 * (np.trapezoid(-i_sine[m] * np.cos(w * t[m]), t[m]) - np.trapezoid(-i_base[mb] * np.cos(w * tb[mb]), tb[mb])) \
        / ((t1 - t0) * amp * w)
    assert abs(flat / c - 1) > 0.02
    assert vco_noise.vtune_load(t, i_sine, tb, i_base, amp, fs, t0, t1) == pytest.approx(c, rel=0.005, abs=0)
    # twice the amplitude: the same capacitance; the runs swapped: its negative
    i2 = ripple(t, 0.5) + 3e-6 - c * 2 * amp * w * np.cos(w * t)
    assert blocks.windowed_load(t, i2, tb, i_base, 2 * amp, fs, t0, t1) == pytest.approx(c, rel=0.005, abs=0)
    assert blocks.windowed_load(tb, i_base, t, i_sine, amp, fs, t0, t1) == pytest.approx(-c, rel=0.005, abs=0)
    for bad in (dict(t1=t1 - 0.3e-9), dict(amp=0.0), dict(t=t[t < t0 + 0.5e-9], i_sine=i_sine[t < t0 + 0.5e-9])):
        args = dict(t=t, i_sine=i_sine, t_base=tb, i_base=i_base, amp=amp, f_sine=fs, t0=t0, t1=t1)
        args.update(bad)
        with pytest.raises(blocks.BlockError):
            blocks.windowed_load(**args)


def test_node_loads_from_the_load_deck_s_printed_values():
    text = "c_vtune = 2.2214e-14\ng_vtune = 3.1e-09\nc_cpout = 1.1517e-13\ng_cpout = 2.2e-09\n"
    assert blocks.node_loads(text) == (2.2214e-14, 1.1517e-13)
    for bad in (text.replace("c_cpout = 1.1517e-13\n", ""), text.replace("1.1517e-13", "-1.1517e-13"),
                text.replace("2.2214e-14", "2.2214e-04")):
        with pytest.raises(blocks.BlockError):
            blocks.node_loads(bad)


def test_vco_load_deck_steps_vtune_under_the_sine(tmp_path):
    cells = sorted((Path(__file__).resolve().parents[1] / "build/xschem").glob("*.spice"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(p.read_text() for p in cells))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    vt = (0.3, 0.6, 0.9)
    sine = blocks.vco_load_deck(header, netlist, 1.2, 27.0, 18, (5, 5), True, vt)
    base = blocks.vco_load_deck(header, netlist, 1.2, 27.0, 18, (5, 5), False, vt)
    starts, _, stop = blocks.load_windows(vt)
    import vco_noise
    assert f"vt vtune vtdc dc 0 sin(0 {vco_noise.VT_SINE_AMP:.6g} {vco_noise.VT_SINE_HZ:.6e} 0 0 0)\n" in sine
    assert "vt vtune vtdc dc 0\n" in base and "hvt ivt 0 vt 1" in base and "vt vtune 0" not in base + sine
    step = blocks.pwl(blocks.steps(list(vt), starts, blocks.LOAD_EDGE))
    assert f"vtdc vtdc 0 {step}" in sine and f"vtdc vtdc 0 {step}" in base
    assert f"{starts[1]:.6e} 0.3 {starts[1] + blocks.LOAD_EDGE:.6e} 0.6" in step
    # the same deck but for the sine; band 18 (10010) and fine mid (16, 10000); the run reaches past the last window
    assert [a for a in sine.splitlines() if a not in base.splitlines()][1:] == [a for a in sine.splitlines()
                                                                              if a.startswith("vt vtune")]
    assert "vb1 b1 0 1.2" in sine and "vb0 b0 0 0" in sine and "vf4 f4 0 1.2" in sine and "vf3 f3 0 0" in sine
    assert f"tran {blocks.LOAD_STEP:.6g} {stop + 20e-12:.6e}" in sine and "wrdata wave.txt v(outp) v(outn) v(ivt)" in sine


def test_loads_section_is_checked():
    import copy
    blocks.check_loads(LOADS, 1.2)
    for damage in (lambda d: d.pop("c_in_f"),
                   lambda d: d.__setitem__("extra", 1),
                   lambda d: d["c_vco_f"].pop(),
                   lambda d: d["c_vco_f"].__setitem__(1, -402e-15),
                   lambda d: d["c_in_f"].__setitem__(1, float("nan")),
                   lambda d: d.__setitem__("c_vtune_f", [22.0] * 5),            # fF, not F
                   lambda d: d["vtune_v"].reverse(),
                   lambda d: d.__setitem__("vtune_v", [0.3, 0.45, 0.6, 0.75, 1.3]),
                   lambda d: d.__setitem__("band", 8.0),
                   lambda d: d.__setitem__("band", True)):
        broken = copy.deepcopy(LOADS)
        damage(broken)
        with pytest.raises(blocks.BlockError):
            blocks.check_loads(broken, 1.2)


def test_load_band_is_the_one_nearest_the_centre():
    predicted = 3.3e9 * 1.005 ** np.arange(32)
    band = blocks.load_band(predicted)
    assert abs(predicted[band] - 3.6e9) == min(abs(predicted - 3.6e9))
    assert blocks.load_band(predicted[::-1]) == 31 - band


def test_divider_deck_sets_no_shunt_and_starts_from_power_down(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt buf inp inn pd clk clkb vdd vss\n.ends\n")
    run = blocks.div_deck(tmp_path / "h.spice", cells, 4e9, 1.2, 10e-9, "d")
    start = blocks.div_deck(tmp_path / "h.spice", cells, 4e9, 1.2, 10e-9, "d", power_down=True)
    assert "rshunt" not in run and "Vpd pd 0 0\n" in run and "Vpd pd 0 {vdd}\n" in start
    assert "Xbuf inp inn pd clk clkb vddb vss buf" in run
    assert [l for l in run.splitlines() if not l.startswith("Vpd")] == [l for l in start.splitlines() if not l.startswith("Vpd")]


def test_switched_on_moves_to_the_next_steps_only_on_a_step_failure():
    calls = []

    def attempt(fail_until, message="ngspice reported 'Error: Transient op failed, timestep too small' on d.sp"):
        def run(j):
            calls.append(j)
            if j < fail_until:
                raise blocks.BlockError(message)
            return f"out {j}"
        return run
    assert blocks.switched_on(attempt(0), "a deck") == "out 0" and calls == [0]
    calls.clear()
    assert blocks.switched_on(attempt(2), "a deck") == "out 2" and calls == [0, 1, 2]
    calls.clear()
    with pytest.raises(blocks.BlockError, match="no switch-on of a deck finished"):
        blocks.switched_on(attempt(len(blocks.SWITCH_ON_STEPS)), "a deck")
    assert calls == list(range(len(blocks.SWITCH_ON_STEPS)))
    calls.clear()
    with pytest.raises(blocks.BlockError, match="singular"):         # another failure is not retried
        blocks.switched_on(attempt(1, "ngspice reported 'Warning: singular matrix' on d.sp"), "a deck")
    assert calls == [0]


def test_overlap_deck_powers_up_with_the_pump_output_held_and_no_filter_ic():
    cells = (".subckt cp up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid out vdd vss\n.ends\n"
             ".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n.ends\n"
             ".subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n")
    text = blocks.overlap_deck("h.spice", "n.spice", cells, 1.2, temp=105)
    lines = text.splitlines()
    assert "vhold cpout 0 0.6000" in lines and not any(l.lower().startswith((".ic", ".nodeset")) for l in lines)
    assert "xlpf" not in text and "rshunt" not in text
    head = lines.index(".control")
    assert lines[head + 1:head + 5] == ["set num_threads=1", "option temp=105",
                                        *blocks.power_up(blocks.SWITCH_ON_STEPS[0], blocks.SWITCH_ON_STOP)]
    later = blocks.overlap_deck("h.spice", "n.spice", cells, 1.2, start=blocks.power_up(blocks.SWITCH_ON_STEPS[2], 3e-6))
    assert "optran 0 0 0 2e-08 3e-06 0" in later.splitlines()


# ---------------------------------------------------------------- the charge table (item 2b)

# A fake ngspice for the pump bench's decks: the bias start run and operating point write the bench's idle
# solution (tests/test_pump_bench.py's, slow, 1.14 V), the delay deck's edges are 30 ps apart (fb later),
# and each offset deck prints the charge of a known transfer at its pin offset: the ref and fb sources'
# first edges read off its pulse lines, each 2 periods on plus its path's delay. Each prints its title
# line first, as ngspice does.
FAKE_PUMP_NGSPICE = r'''#!{python}
import math, re, sys
sys.path.insert(0, {tests!r})
from test_pump_bench import IDLE_SOLUTION, raw_text
deck = open(sys.argv[-1]).read()
P = 1 / 150e6
def q_of(pin):
    return 1e-16 - 100e-6 * pin - 3e-15 * math.tanh(pin / 100e-12) {fold}
out = ["Circuit: " + deck.splitlines()[0]]              # ngspice prints the deck's title line
raw = re.search(r"^write (\S+)", deck, re.M)
if raw:
    open(raw.group(1), "w").write(raw_text(*IDLE_SOLUTION))
if "\nop\n" in deck:
    out += ["v(vtlo) = 5.0e-01", "v(vmid) = 6.0e-01", "v(vthi) = 7.0e-01"]
tref = float(re.search(r"^vref refs 0 pulse\(0 \{{vdd\}} (\S+)", deck, re.M).group(1))
tfb = float(re.search(r"^vfb fbs 0 pulse\(0 \{{vdd\}} (\S+)", deck, re.M).group(1))
if "meas tran qnet" in deck:
    t1 = float(re.search(r"integ i\(vsense\) from=(\S+)", deck).group(1))
    assert t1 > tref - 1e-12 and t1 > tfb
    r, f = tref + 2 * P + 50e-12, tfb + 2 * P + 80e-12
    pin = r - f
    vals = dict(qnet=2 * q_of(pin), vhold_start=0.6001, vhold_end=0.6002, trefpin=r, tfbpin=f, trefrise=30e-12,
                tfbrise=35e-12, upw=max(-pin, 0) + 400e-12, dnw=max(pin, 0) + 400e-12, idd=-1e-3, tupbon=r + 20e-12,
                tdnon=f + 25e-12, trstrise=max(r, f) + 100e-12, trstfall=max(r, f) + 300e-12,
                taufall=max(r, f) + 200e-12, tadfall=max(r, f) + 210e-12, tburise=max(r, f) + 150e-12,
                tbdrise=max(r, f) + 160e-12, upbmin=0.003, dnmax=1.137, vsup=1.14)
    out += [f"{{k}} = {{v:.12e}}" for k, v in vals.items()]
    {gmin}
elif "trefpin" in deck:
    out += [f"trefpin = {{tref + 50e-12:.12e}}", f"tfbpin = {{tfb + 80e-12:.12e}}"]
print("\n".join(out + ["ngspice-45 done"]))
'''


def charge_plan(tmp_path, fold="", gmin=""):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(parents=True)
    path = bin_dir / "ngspice"
    path.write_text(FAKE_PUMP_NGSPICE.format(python=sys.executable, tests=str(Path(__file__).resolve().parent),
                                             fold=fold, gmin=gmin))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    runner = blocks.Runner(tmp_path / "run", jobs=3, strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    log = {}
    return runner, blocks.ChargeTablePlan(runner, tmp_path / "h.spice", tmp_path / "n.spice", 1.14, log, codes=[3, 4]), log


def test_charge_table_reads_a_known_transfer_at_the_pins(tmp_path):
    import math
    runner, plan, log = charge_plan(tmp_path)
    with runner:
        plan.start()
        plan.offsets_submit()
        table = plan.result(lambda v: 100e-15 * v / 0.60015)
    assert table["icp_codes"] == [3, 4] and log["charge_table_vmid_v"] == {"3": 0.6, "4": 0.6}
    assert table["vout_v"] == [[0.60015] * len(blocks.CHARGE_OFFSETS_PS)] * 2   # each point's mean hold
    assert log["charge_table_delay_s"] == pytest.approx(-30e-12, abs=1e-16)
    for dt, q in zip(table["offset_s"], table["charge_c"]):
        # each deck aimed at its pin offset through the drive paths' delay, the charge per cycle read
        assert dt == pytest.approx([x * 1e-12 for x in blocks.CHARGE_OFFSETS_PS], abs=1e-16)
        # with the charge on the pump's output node: 100 fF at the point's level, 0.1 mV over 2 cycles
        for x, y in zip(dt, q):
            assert y == pytest.approx(1e-16 - 100e-6 * x - 3e-15 * math.tanh(x / 100e-12) + 100e-15 * 0.5e-4,
                                      rel=1e-9, abs=1e-24)
    # the decks: the pump bench's, at mid-rail, each code's bits, the fb edge moved so that ref's stays after T0
    deck = runner.path("qtable_icp4_00", "qtable_icp4_00.sp").read_text()
    assert ".ic v(cpout)=0.600000" in deck and "xcp up upb dn dnb 0 vdd 0 0 0 vbn" in deck
    assert "vref refs 0 pulse(0 {vdd} 1.000000e-09 " in deck and "vfb fbs 0 pulse(0 {vdd} 2.170000e-09 " in deck
    assert ".nodeset v(vtlo)=0.5" in deck and "v(xpfd.bu" not in deck.split(".nodeset")[1].split(".control")[0]
    op = runner.path("qtable_op_icp3", "qtable_op_icp3.sp").read_text()
    assert "\nop\n" in op and ".nodeset" in op
    assert log["charge_table_points"]["qtable_icp3_08"]["hold_start_v"] == 0.6001


def test_charge_table_fails_on_a_fold_or_a_fallback_naming_the_points_or_the_deck(tmp_path):
    # a transfer that rises again near zero (a dead zone's fold): the table is refused, its points printed
    runner, plan, _ = charge_plan(tmp_path / "a", fold="+ 8e-15 * math.exp(-(pin / 30e-12) ** 2) * (pin > 0)")
    with runner, pytest.raises(blocks.BlockError, match="does not fall strictly.* ps .* fC"):
        plan.start()
        plan.offsets_submit()
        plan.result(lambda v: 0.0)
    # an offset deck whose operating point fell back on gmin stepping
    runner, plan, _ = charge_plan(tmp_path / "b", gmin='out.append("Note: Starting dynamic gmin stepping") if pin > 0.6e-9 else None')
    with runner, pytest.raises(blocks.BlockError, match="gmin stepping"):
        plan.start()
        plan.offsets_submit()
        plan.result(lambda v: 0.0)


def test_params_check_takes_a_charge_table_and_refuses_a_bad_one():
    import copy
    import json
    params = json.loads(CASE.read_text())
    dt = [x * 1e-12 for x in blocks.CHARGE_OFFSETS_PS]
    good = {"icp_codes": [3, 4], "vout_v": [[0.6] * len(dt)] * 2, "offset_s": [dt, dt],
            "charge_c": [[-95e-6 * x for x in dt], [-118e-6 * x for x in dt]]}
    params["pump"]["charge_table"] = good
    blocks.check_params(params)
    for damage in (lambda t: t["charge_c"][1].reverse(), lambda t: t["offset_s"][0].reverse(),
                   lambda t: t["vout_v"].__setitem__(0, [2.0] * len(dt)), lambda t: t["vout_v"][1].pop(),
                   lambda t: t["icp_codes"].__setitem__(1, 9),
                   lambda t: t.pop("vout_v"), lambda t: t["charge_c"][0].__setitem__(3, float("nan"))):
        broken = copy.deepcopy(params)
        damage(broken["pump"]["charge_table"])
        with pytest.raises(blocks.BlockError):
            blocks.check_params(broken)
    # only the corner's own pump holds one: a temperature end's pump with a table is not the interface
    params["temp_ends"] = {"-40": {k: copy.deepcopy(params[k]) for k in ("pump", "filter", "bias", "loads")}}
    with pytest.raises(blocks.BlockError):
        blocks.check_params(params)


def test_a_fine_carry_settles_longer():
    w, c = blocks.FINE_WINDOW, blocks.FINE_CARRY_WINDOW
    settings = [(3, 16, 0.6) + blocks.BAND_WINDOW, (3, 17, 0.6) + w, (3, 15, 0.6) + w, (3, 16, 0.6) + w,
                (3, 19, 0.6) + w, (3, 20, 0.6) + w, (4, 16, 0.3) + (20e-9, 15e-9) + (0.02,)]
    out = blocks.fine_settled(settings)
    # 16 -> 17: one unit; 17 -> 15: 30 units; 15 -> 16: 31; 16 -> 19: 3; 19 -> 20: 7; 20 -> 16: 4 (a
    # window already longer keeps its own length and its further item)
    assert [x[3:] for x in out] == [blocks.BAND_WINDOW, w, c, c, w, c, (20e-9, 15e-9, 0.02)]
    assert [x[:3] for x in out] == [x[:3] for x in settings]
    assert blocks.fine_settled(settings[:1]) == settings[:1] and blocks.fine_settled([]) == []
