"""Tests of benches/pump.py's deck and set-up (its measurements are in tests/test_pump_measure.py)."""
import argparse
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402


START = ".nodeset v(vbp)=0.6 v(xcp.vqbp)=0.65\n"


def args_for(**kw):
    base = dict(corner="slow", temp=None, seed=None, rundir=None, cells=None, icp=3, start=START)
    base.update(kw)
    return argparse.Namespace(**base)


def subckt_nets(path, name):
    """Every net named on a device line of subckt NAME in the netlist at PATH."""
    nets, inside = set(), False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return nets
        elif inside and words and words[0][0] in "XxCc":
            nets.update(w for w in words[1:] if "=" not in w)
    raise AssertionError(f"no subckt {name} in {path}")


def test_deck_starts_the_detector_idle_on_its_own_nodes():
    deck = pump.offset_deck(0.0, args_for(), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    # slow corner: 1.14 V; both flops armed (au, ad high), requests off (bu, bd high, su, sd low), and
    # no other detector node is forced
    idle = ".ic v(xpfd.bu)=1.14 v(xpfd.bd)=1.14 v(xpfd.su)=0 v(xpfd.sd)=0 v(xpfd.au)=1.14 v(xpfd.ad)=1.14"
    assert [line for line in deck.splitlines() if "xpfd." in line and line.startswith(".ic")] == [idle]
    typical = pump.offset_deck(0.0, args_for(corner="typical"), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    assert ".ic v(xpfd.bu)=1.2 v(xpfd.bd)=1.2 v(xpfd.su)=0 v(xpfd.sd)=0 v(xpfd.au)=1.2 v(xpfd.ad)=1.2" in typical
    # every node has its 1 Tohm shunt (no empty row in the first matrix)
    assert ".options method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12" in deck.splitlines()


def test_the_nodes_the_deck_forces_exist_in_the_detector():
    netlist = ROOT / "build/xschem/pfd.spice"
    assert netlist.exists(), "run make netlist"
    nets = subckt_nets(netlist, "pfd")
    assert {"bu", "bd", "su", "sd", "au", "ad"} <= nets


def test_temp_option_sets_the_header_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header, _, _, _ = pump.header_files(args_for(temp=-40.0, rundir=str(tmp_path / "cold")))
    lines = header.read_text().splitlines()
    assert ".temp -40.0" in lines and ".temp 105" not in lines
    # without the option the corner's own temperature (slow: 105 C)
    header, _, _, _ = pump.header_files(args_for(rundir=str(tmp_path / "own")))
    lines = header.read_text().splitlines()
    assert ".temp 105" in lines and not any(line.startswith(".temp -40") for line in lines)


def test_temp_option_refused_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pump.header_files(args_for(temp=105.0))
    # without it sign-off's own files are used
    header, netlist, rundir, own = pump.header_files(args_for())
    assert (header, netlist, rundir, own) == (tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, False)


def test_missing_cell_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "pfd.spice").write_text(".subckt pfd\n.ends\n")
    with pytest.raises(SystemExit):
        pump.header_files(args_for(rundir=str(tmp_path / "run"), cells=str(cells)))


def fake_pump(monkeypatch, zero, slope, drift_per_fc, delay=-134e-12, bend=0.0):
    """run_offset replaced by a pump whose charge per cycle falls through ZERO (s) with the pin offset,
    linearly or, with BEND (1/s), with its slope growing by BEND per second of offset below the zero, and
    whose filter input opens the window DRIFT_PER_FC volts off the hold per fC of it."""
    runs = []

    def run_offset(dt, args, header, netlist, rundir, vhold, tag):
        pin = dt + delay
        q = -slope * (pin - zero) * (1 - bend * (pin - zero))
        runs.append(pin)
        v0 = vhold + drift_per_fc * q * 1e15
        return q, {"vhold_start": v0, "vhold_end": v0, "pin": pin, "skew": 0.0, "upw": 1e-10,
                   "dnw": 1e-10, "trefrise": 0, "tfbrise": 0, "tupbon": 0, "tdnon": 0, "rst_width": 1e-10,
                   "upbmin": 0.003, "dnmax": 1.137}
    monkeypatch.setattr(pump, "run_offset", run_offset)
    return runs


def test_refinement_next_to_a_point_goes_beyond_it_and_drops_the_far_point(monkeypatch):
    # the slow corner's sample 1 of the CI run: a point 1 ps from the zero, the next outward 39 ps away
    # at +8 fC, whose filter input starts 8.1 mV off the hold; one mV a fC
    runs = fake_pump(monkeypatch, zero=-16.0e-12, slope=0.21e-15 / 1e-12, drift_per_fc=1e-3)
    state = {"delay": -134e-12}
    zero = pump.zero_at_hold(args_for(), None, None, None, 0.4772, "vtlo", state)
    assert zero == pytest.approx(-16.0e-12, abs=1e-15)
    assert any(x < -50e-12 for x in runs)                 # the outward step went far
    assert runs.count(runs[-1]) == 1 and runs[-1] == pytest.approx(-19e-12, abs=1e-15)   # 3 ps past the estimate, -16 ps


def test_a_far_point_in_the_pair_still_fails_the_hold_check(monkeypatch):
    # a pump whose every point moves the filter 20 mV a fC: no pair can start at the hold
    fake_pump(monkeypatch, zero=-16.0e-12, slope=0.21e-15 / 1e-12, drift_per_fc=20e-3)
    with pytest.raises(Exception, match="hold"):
        pump.zero_at_hold(args_for(), None, None, None, 0.4772, "vtlo", {"delay": -134e-12})


def test_table_codes_are_the_band_to_icp_tables_codes(tmp_path):
    # the logic's reset table (rtl/regs.sv): 4 on bands 0..14, 3 on 15..31
    assert pump.table_codes() == [3, 4]
    regs = tmp_path / "regs.sv"
    codes = [7] * 5 + [2] * 20 + [7] * 7
    regs.write_text("    localparam logic [3:0] ICP_TABLE_RESET [32] = '{" + ", ".join(map(str, codes)) + "};\n")
    assert pump.table_codes(regs) == [2, 7]
    regs.write_text("// no table here\n")
    with pytest.raises(ValueError):
        pump.table_codes(regs)


def fake_bench(monkeypatch, tmp_path, zeros_by_code, fail_code=None):
    """The bench's set-up and runs replaced: a linear pump whose zero at each hold is zeros_by_code[icp]
    (s, one per hold vtlo, vmid, vthi), 0.1 fC a ps; FAIL_CODE's runs raise a MeasureError."""
    runs = []
    monkeypatch.setattr(pump, "header_files", lambda args: (tmp_path / "h", tmp_path / "n", tmp_path, True))
    monkeypatch.setattr(pump, "bias_state",
                        lambda args, h, n, r: ({"vtlo": 0.5, "vmid": 0.6, "vthi": 0.7}, START))
    monkeypatch.setattr(pump, "path_delay", lambda args, h, n, r, v: -100e-12)
    hold_index = {0.5: 0, 0.6: 1, 0.7: 2}

    def run_offset(dt, args, header, netlist, rundir, vhold, tag):
        if args.icp == fail_code:
            raise pump.pm.MeasureError("the filter's input was off the hold")
        pin = dt - 100e-12
        zero = zeros_by_code[args.icp][hold_index[vhold]]
        runs.append((args.icp, vhold, pin))
        q = -0.1e-15 / 1e-12 * (pin - zero)
        return q, {"vhold_start": vhold, "vhold_end": vhold, "pin": pin, "skew": 0.0, "upw": 1e-10,
                   "dnw": 1e-10, "trefrise": 0, "tfbrise": 0, "tupbon": 0, "tdnon": 0, "rst_width": 1e-10,
                   "upbmin": 0.003, "dnmax": 1.137}
    monkeypatch.setattr(pump, "run_offset", run_offset)
    return runs


def figures(text):
    """[(code, figure)] from the bench's printed lines: each 'icp C: worst ...' line, then its figure."""
    found, code = [], None
    for line in text.splitlines():
        if line.startswith("icp ") and ": worst of the holds" in line:
            code = int(line.split()[1].rstrip(":"))
        elif line.startswith("static_phase_error_ps = "):
            found.append((code, float(line.split("=")[1])))
    return found


def test_every_table_code_gets_its_own_figure_worst_hold_sign_kept(monkeypatch, tmp_path, capsys):
    # icp 3 worst at vthi (-9 ps), icp 4 worst at vtlo (+12 ps): unequal, and in both orders of the codes
    zeros = {3: (4e-12, -2e-12, -9e-12), 4: (12e-12, 5e-12, -1e-12)}
    runs = fake_bench(monkeypatch, tmp_path, zeros)
    assert pump.main(["--corner", "fast"]) == 0
    got = figures(capsys.readouterr().out)
    assert [c for c, _ in got] == [3, 4]
    assert got[0][1] == pytest.approx(-9.0, abs=1e-3) and got[1][1] == pytest.approx(12.0, abs=1e-3)
    # the second code's first runs at each hold go about the first code's zero there (6 ps either side)
    first_icp4 = [pin for icp, vhold, pin in runs if icp == 4 and vhold == 0.5][:2]
    assert first_icp4 == [pytest.approx(4e-12 - 6e-12, abs=1e-15), pytest.approx(4e-12 + 6e-12, abs=1e-15)]
    fake_bench(monkeypatch, tmp_path, zeros)
    assert pump.main(["--corner", "fast", "--icp", "4", "3"]) == 0
    got = figures(capsys.readouterr().out)
    assert got == [(4, pytest.approx(12.0, abs=1e-3)), (3, pytest.approx(-9.0, abs=1e-3))]


def test_a_code_that_fails_fails_the_run_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {3: (1e-12, 1e-12, 1e-12), 4: (1e-12, 1e-12, 1e-12)}, fail_code=4)
    assert pump.main(["--corner", "fast"]) == 1
    assert figures(capsys.readouterr().out) == []


def test_codes_out_of_range_or_repeated_are_refused(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {})
    for codes in (["16"], ["3", "3"], ["-1"]):
        with pytest.raises(SystemExit):
            pump.main(["--icp", *codes])


def test_a_far_zero_is_refined_until_the_pair_starts_at_the_hold(monkeypatch):
    # a pump without charge removal: the zero near +290 ps, about 0.1 fC a ps and steeper below it, so
    # each interpolated zero lands just above the true one; a point moves the filter's input 1.1 mV off
    # the hold per fC of its charge, so the outward point at +165 ps (+14 fC) opens 15 mV off
    runs = fake_pump(monkeypatch, zero=290.0e-12, slope=0.1e-15 / 1e-12, drift_per_fc=1.1e-3, bend=1e9)
    zero = pump.zero_at_hold(args_for(), None, None, None, 0.5016, "vtlo", {"delay": -134e-12})
    assert zero == pytest.approx(290.0e-12, abs=0.1e-12)
    assert any(x > 300e-12 for x in runs)                # the search stepped out past the zero
    # one refinement for the wide pair, then runs next to the zero until the pair starts at the hold
    assert abs(runs[-1] - 290e-12) < 8e-12
    assert len(runs) <= 7 + 1 + pump.HOLD_REFINES


def test_refinements_that_cannot_reach_the_hold_still_fail(monkeypatch):
    # the same pump with no run allowed beyond the first refinement: its pair keeps the far point
    fake_pump(monkeypatch, zero=290.0e-12, slope=0.1e-15 / 1e-12, drift_per_fc=1.1e-3, bend=1e9)
    monkeypatch.setattr(pump, "HOLD_REFINES", 0)
    with pytest.raises(Exception, match="hold"):
        pump.zero_at_hold(args_for(), None, None, None, 0.5016, "vtlo", {"delay": -134e-12})


def test_deck_measures_the_reset_pulse_on_the_detectors_own_nodes():
    deck = pump.offset_deck(0.0, args_for(), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    for node, edge in (("rst", "rise"), ("rst", "fall"), ("au", "fall"), ("ad", "fall"), ("bu", "rise"),
                       ("bd", "rise")):
        assert any(f"when v(xpfd.{node})=0.57 {edge}=1 td=1.000000e-09" in line for line in deck.splitlines())
    netlist = ROOT / "build/xschem/pfd.spice"
    assert {"rst", "au", "ad", "bu", "bd"} <= subckt_nets(netlist, "pfd")


def element_lines(deck):
    """(name, nodes) of every element line of a deck, in order (values and parameters left out)."""
    found = []
    for line in deck[:deck.index(".control")].splitlines():
        words = line.split()
        if words and words[0][0] not in "*.+":
            found.append(words[0])
    return found


def test_bias_decks_hold_the_offset_decks_circuit_in_its_order(tmp_path, monkeypatch):
    # the kit's mismatch model draws each device's sample in netlist order: the bias decks must list the
    # offset deck's elements in the same order, the hold source only after them
    decks = {}

    def run_deck(rundir, name, deck, what):
        decks[name] = deck
        (rundir / name.replace(".sp", ".raw")).write_text(raw_text(*IDLE_SOLUTION))
        return "v(vtlo) = 5.0e-01\nv(vmid) = 6.0e-01\nv(vthi) = 7.0e-01\n"
    monkeypatch.setattr(pump, "run_deck", run_deck)
    levels, start = pump.bias_state(args_for(icp=4), "h.spice", "c.spice", tmp_path)
    assert levels == {"vtlo": 0.5, "vmid": 0.6, "vthi": 0.7}
    offset = element_lines(pump.offset_deck(0.0, args_for(icp=4), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9))
    assert {"xbias", "xcp", "xpfd", "xvtmon", "xlpf", "xir1", "xfbdrv"} <= set(offset)
    for name in ("pump_bias_start_icp4.sp", "pump_bias_icp4.sp"):
        assert element_lines(decks[name]) == offset + ["vout"]
    # the start run starts from 0 V (uic) with the supplies and the held output ramped; the operating
    # point starts from the start run's last point; both idle pulses one pair of edges at once
    start_deck, op_deck = decks["pump_bias_start_icp4.sp"], decks["pump_bias_icp4.sp"]
    assert " uic" in start_deck and "vdd vdd 0 pwl(0 0 " in start_deck and "vout cpout 0 pwl(0 0 " in start_deck
    assert "\nop\n" in op_deck and ".nodeset v(vtlo)=0.5 " in op_deck and "uic" not in op_deck
    assert "xcp up upb dn dnb 0 vdd 0 0 0 vbn" in op_deck      # icp 4
    # the offset decks' start: every node of the operating point but those a source or an .ic sets, and
    # ngspice's device-internal nodes; extracted nets (a_X_Y#) kept
    assert "v(vbp)=0.584" in start and "v(xcp.a_3486_7128#)=1.1" in start
    for node in ("cpout", "xpfd.bu", "vdd", "refs", "n.xbias"):
        assert f"v({node}" not in start


def test_bias_state_fails_unless_its_solution_is_the_idle_state(tmp_path, monkeypatch):
    # a detector left with a request on (bu low, su high), or a latch of the window monitor high, or a
    # state node not in the solution: the offset decks would start from another state
    names, values = IDLE_SOLUTION
    for node, level in (("xpfd.bu", 0.0), ("xpfd.su", 1.14), ("hi", 1.14), ("lo", 0.57)):
        bad = [level if n == f"v({node})" else v for n, v in zip(names, values)]

        def run_deck(rundir, name, deck, what, bad=bad):
            (rundir / name.replace(".sp", ".raw")).write_text(raw_text(names, bad))
            return "v(vtlo) = 5.0e-01\nv(vmid) = 6.0e-01\nv(vthi) = 7.0e-01\n"
        monkeypatch.setattr(pump, "run_deck", run_deck)
        with pytest.raises(pump.pm.MeasureError, match=f"idle state .{node}"):
            pump.bias_state(args_for(), "h.spice", "c.spice", tmp_path)
    missing = [(n, v) for n, v in zip(names, values) if n != "v(lo)"]

    def run_deck(rundir, name, deck, what):
        (rundir / name.replace(".sp", ".raw")).write_text(raw_text([n for n, _ in missing], [v for _, v in missing]))
        return "v(vtlo) = 5.0e-01\nv(vmid) = 6.0e-01\nv(vthi) = 7.0e-01\n"
    monkeypatch.setattr(pump, "run_deck", run_deck)
    with pytest.raises(pump.pm.MeasureError, match="idle state .lo"):
        pump.bias_state(args_for(), "h.spice", "c.spice", tmp_path)


def test_bias_state_fails_without_its_raw_file(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "run_deck", lambda rundir, name, deck, what: "v(vtlo) = 0.5\n")
    with pytest.raises(pump.pm.MeasureError, match="no raw file"):
        pump.bias_state(args_for(), "h.spice", "c.spice", tmp_path)


def test_offset_deck_starts_from_the_bias_state_before_its_analysis():
    deck = pump.offset_deck(0.0, args_for(), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    assert deck.index(START) < deck.index(".control")
    assert deck.count(".nodeset") == 1


def test_a_fallback_in_any_run_fails_the_bench_naming_the_deck(tmp_path, monkeypatch, capsys):
    # ngspice replaced: every run ends cleanly, but the chosen deck's operating point needed gmin stepping
    monkeypatch.setattr(pump, "header_files", lambda args: (tmp_path / "h", tmp_path / "n", tmp_path, True))
    for bad in ("pump_bias_start_icp3.sp", "pump_bias_icp3.sp", "pump_delay.sp"):
        def fake_run(cmd, cwd, capture_output, text, bad=bad):
            name = cmd[-1]
            out = "Circuit: * pump bench\nngspice-45 done\n"
            if name.endswith("start_icp3.sp") or name.endswith("_icp3.sp") and "bias" in name:
                (Path(cwd) / name.replace(".sp", ".raw")).write_text(raw_text(*IDLE_SOLUTION))
                out = "v(vtlo) = 5.0e-01\nv(vmid) = 6.0e-01\nv(vthi) = 7.0e-01\n" + out
            err = "Note: Starting dynamic gmin stepping\n" if name == bad else ""
            return subprocess.CompletedProcess(cmd, 0, out, err)
        monkeypatch.setattr(pump.subprocess, "run", fake_run)
        assert pump.main(["--corner", "slow", "--icp", "3"]) == 1
        err = capsys.readouterr().err
        assert bad in err and "gmin stepping" in err


# a bias operating point's solution at slow (vdd 1.14 V), the bench idle
IDLE_SOLUTION = (["v(vtlo)", "v(vmid)", "v(vthi)", "v(vbp)", "v(cpout)", "v(vdd)", "v(refs)",
                  "v(n.xbias.xmn1.nsg13_lv_nmos#gp)", "v(xcp.a_3486_7128#)", "v(xpfd.au)", "v(xpfd.ad)",
                  "v(xpfd.bu)", "v(xpfd.bd)", "v(xpfd.su)", "v(xpfd.sd)", "v(hi)", "v(lo)"],
                 [0.5, 0.6, 0.7, 0.584, 0.6, 1.14, 0.0, 0.39, 1.1, 1.14, 1.14, 1.14, 1.14, 0.0, 0.0, 0.0, 0.0])


def raw_text(names, values):
    """An ngspice ASCII raw file of one point."""
    lines = ["Title: * t", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"] + [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{v:.15e}" for v in values[1:]]
    return "\n".join(lines) + "\n"


def offset_output(**change):
    """An offset deck's printed measures: fb's edge at 20 ns, ref's 35 ps later, 2 x -3.1 fC measured."""
    vals = dict(qnet=-6.2e-15, vhold_start=0.6001, vhold_end=0.5999, trefpin=20.035e-9, tfbpin=20.0e-9,
                trefrise=31e-12, tfbrise=36e-12, upw=410e-12, dnw=445e-12, idd=-1.1e-3, tupbon=20.06e-9,
                tdnon=20.02e-9, trstrise=20.2e-9, trstfall=20.4e-9, taufall=20.3e-9, tadfall=20.31e-9,
                tburise=20.25e-9, tbdrise=20.26e-9, upbmin=0.004, dnmax=1.136, vsup=1.14)
    vals.update(change)
    return "".join(f"{k}                  =  {v:.9e}\n" for k, v in vals.items() if v is not None)


def test_read_offset_gives_the_charge_per_cycle_at_the_pin_offset():
    q, side = pump.read_offset(offset_output())
    assert q == pytest.approx(-3.1e-15, rel=1e-9)                    # over MEASURE = 2 cycles
    assert side["pin"] == pytest.approx(35e-12, abs=1e-18)           # ref minus fb: fb first is positive
    assert side["skew"] == pytest.approx(20.06e-9 - 20.02e-9 - 35e-12, abs=1e-18)
    assert side["rst_width"] == pytest.approx(0.2e-9, abs=1e-18)
    q, side = pump.read_offset(offset_output(trefpin=20.0e-9, tfbpin=20.035e-9, qnet=6.2e-15))
    assert q == pytest.approx(3.1e-15, rel=1e-9) and side["pin"] == pytest.approx(-35e-12, abs=1e-18)


def test_read_offset_fails_on_a_missing_or_failed_measure_or_edges_of_two_cycles():
    with pytest.raises(pump.pm.MeasureError, match="qnet"):
        pump.read_offset(offset_output(qnet=None))
    with pytest.raises(pump.pm.MeasureError, match="qnet failed"):
        pump.read_offset(offset_output(qnet=None) + "qnet = failed\n")
    with pytest.raises(pump.pm.MeasureError, match="not edges of one cycle"):
        pump.read_offset(offset_output(trefpin=23.5e-9))
    with pytest.raises(pump.pm.MeasureError, match="widths not positive at x"):
        pump.read_offset(offset_output(dnw=-1e-12), " at x")


def test_read_offset_fails_on_a_runt_switch_pulse_or_a_missing_gate_level():
    q, side = pump.read_offset(offset_output())
    assert side["up_short"] == pytest.approx(0.004 / 1.14) and side["dn_short"] == pytest.approx(0.004 / 1.14)
    # upb stopping at 0.29 V (the later pulse a runt) fails the run, named
    with pytest.raises(pump.pm.MeasureError, match="up switch.*runt.* at x"):
        pump.read_offset(offset_output(upbmin=0.29), " at x")
    with pytest.raises(pump.pm.MeasureError, match="down switch"):
        pump.read_offset(offset_output(dnmax=1.02))
    with pytest.raises(pump.pm.MeasureError, match="dnmax"):
        pump.read_offset(offset_output(dnmax=None))


def test_transfer_summary_of_a_straight_and_a_bent_transfer():
    ps = 1e-12
    pins = [-300, -150, -60, -30, -15, 0, 15, 30, 60, 150, 300]
    # straight: 100 uA, zero at +5 ps (the charge falls as the pin offset rises)
    straight = [(x * ps, -100e-6 * (x - 5) * ps) for x in pins]
    s = pump.transfer_summary(straight)
    assert s["zero"] == pytest.approx(5 * ps, abs=1e-16)
    assert s["near"] == pytest.approx(100e-6) and s["far_neg"] == pytest.approx(100e-6)
    assert s["far_pos"] == pytest.approx(100e-6) and s["ratio"] == pytest.approx(1.0)
    # twice as steep within +-60 ps as beyond (continuous at +-60 ps): ratio 2, in either order of the points
    def bent(x):
        return -200e-6 * x * ps if abs(x) <= 60 else -(200e-6 * 60 + 100e-6 * (abs(x) - 60)) * ps * (1 if x > 0 else -1)
    b = pump.transfer_summary([(x * ps, bent(x)) for x in reversed(pins)])
    assert b["near"] == pytest.approx(200e-6) and b["ratio"] == pytest.approx(2.0)
    assert b["zero"] == pytest.approx(0.0, abs=1e-16)


def test_transfer_summary_fails_without_a_zero_or_far_points_or_with_the_wrong_sense():
    ps = 1e-12
    with pytest.raises(pump.pm.MeasureError):
        pump.transfer_summary([(x * ps, 1e-15 + 1e-18 * abs(x)) for x in (-300, -150, 0, 150, 300)])  # no zero
    with pytest.raises(pump.pm.MeasureError):
        pump.transfer_summary([(x * ps, -100e-6 * x * ps) for x in (-30, 0, 30)])                     # no far points
    with pytest.raises(pump.pm.MeasureError, match="sense"):
        pump.transfer_summary([(x * ps, 100e-6 * x * ps) for x in (-300, -150, -30, 0, 30, 150, 300)])  # rising charge
