"""model/blocks.py's VCO measurement as the closed loop has it: the deck's vtune network, loads and step,
and one band's fine tuning curve (the grid, the schedule, the section it gives) on known answers; no
ngspice needed."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import loop  # noqa: E402

CELLS = (".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n.ends\n"
         ".subckt lpf in vtune vss\n.ends\n")


def deck(tmp_path, settings):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    return blocks.vco_deck(tmp_path / "h.spice", cells, settings, 1.2, 27.0, 5, blocks.FINE_BITS)


def test_the_deck_drives_vtune_through_the_loop_s_filter_and_steps_as_the_loop(tmp_path):
    text = deck(tmp_path, [(11, 16, 0.6) + blocks.BAND_WINDOW, (11, 16, 0.75) + blocks.TUNE_WINDOW])
    lines = text.splitlines()
    assert "xlpf vset vtune 0 lpf" in lines                    # the filter cell on the varactors' node
    assert f"rvt vset vtune {blocks.VTUNE_RS:g}" in lines
    assert "cw_vt vtune 0 {15f*cap_cpara}" in lines              # spice/pll.spice's wire load on vtune
    assert not any(line.startswith("vt vtune ") for line in lines)   # no ideal source on the node itself
    assert any(line.startswith("vt vset 0 pwl(") for line in lines)
    # the loop deck's own largest step, and the same tran line form
    assert blocks.VCO_STEP == pytest.approx(loop.MAX_STEP, rel=1e-12)
    assert any(line.startswith(f"tran {loop.MAX_STEP:.4e} ") and line.endswith(f" 0 {loop.MAX_STEP:.4e}") for line in lines)


def test_vtune_loads_read_the_level_above_and_fail_without_one():
    loads = blocks.vtune_loads((ROOT / "spice/pll.spice").read_text())
    assert loads == ["cw_vt vtune 0 {15f*cap_cpara}"]
    assert blocks.vtune_loads("cw_a vtune vss {3f}\ncw_b vtune vss 2f\ncw_c cpout vss 1f\n") == [
        "cw_a vtune 0 {3f}", "cw_b vtune 0 2f"]
    with pytest.raises(blocks.BlockError):
        blocks.vtune_loads("cw_c cpout vss {15f*cap_cpara}\n")


def test_band_grid_spans_the_asked_range_with_its_margin():
    grid = blocks.band_grid(0.626, 0.706)
    assert len(grid) == blocks.BAND_POINTS
    assert grid[0] == pytest.approx(0.626 - blocks.BAND_MARGIN) and grid[-1] == pytest.approx(0.706 + blocks.BAND_MARGIN)
    assert np.allclose(np.diff(grid), (0.706 - 0.626 + 2 * blocks.BAND_MARGIN) / (blocks.BAND_POINTS - 1), atol=1e-4)
    for bad in ((0.7, 0.6), (float("nan"), 0.7), (-0.1, 0.5)):
        with pytest.raises(blocks.BlockError):
            blocks.band_grid(*bad)
    with pytest.raises(blocks.BlockError):
        blocks.band_grid(0.6, 0.7, points=3)


def test_band_settings_hold_the_band_and_step_vtune_up():
    grid = [0.60, 0.62, 0.64, 0.66, 0.68]
    settings = blocks.band_settings(11, grid)
    assert [s[0] for s in settings] == [11] * 5 and [s[2] for s in settings] == grid
    assert settings[0][3:] == blocks.BAND_FIRST and all(s[3:] == blocks.BAND_STEP_WINDOW for s in settings[1:])
    starts, _ = blocks.timeline(settings)
    # the first point is measured after the oscillator's start-up (about 12 ns)
    assert starts[0] + settings[0][4] >= 12e-9
    with pytest.raises(blocks.BlockError):
        blocks.band_settings(11, [0.6, 0.58, 0.62])


class FakeRunner:
    """Stands in for blocks.Runner: keeps each deck, writes an operating point for the op run, and returns
    LOG as each run's printed output; the frequencies come from the patched reader."""

    def __init__(self, folder, log=""):
        self.folder, self.log, self.texts = Path(folder), log, {}

    def path(self, name, file):
        return self.folder / name / file

    def run(self, name, text, outputs=()):
        self.texts[name] = text
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        if name.endswith("_op"):
            self.path(name, blocks.OP_DATA).write_text(
                "time vdd vbtail xbias.a_1# xvco.xcore.n1 xdiv.x0.an vdd#branch\n"
                "0 1.2 0.51 0.40 0.61 0 -0.004\n1e-13 1.2 0.51 0.40 0.61 0 -0.004\n")
        return self.log


def band_case(monkeypatch, tmp_path):
    """(cells, grid, freqs): a cells file and a band's five points, the VCO's record and frequencies
    stubbed so that measure_band reads FREQS."""
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    grid = [0.60, 0.62, 0.64, 0.66, 0.68]
    freqs = [3.640e9, 3.642e9, 3.644e9, 3.646e9, 3.648e9]
    monkeypatch.setattr(blocks.vm, "load_wave", lambda path, columns=2: (np.zeros(3), np.zeros(3)))
    monkeypatch.setattr(blocks, "vco_frequencies", lambda t, vd, settings: list(freqs))
    return cells, grid, freqs


# the corner's fine table: unequal steps, from fine 17 and 15 alone (the loop bench's) and from every code
UNIT_TABLE = {"fine_mid": 16, "fine_hz": [1.1e6 * (k - 16) for k in range(32)], "fine_codes": [15, 17]}
STEPS = [0.9e6, 1.0e6, 1.1e6, 1.2e6, 1.3e6, 1.0e6, 0.8e6, 1.4e6, 1.5e6, 1.1e6, 0.7e6, 1.2e6, 1.0e6, 0.9e6, 1.3e6,
         1.2e6, 0.8e6, 1.0e6, 1.3e6, 0.9e6, 1.1e6, 1.4e6, 1.0e6, 0.7e6, 1.2e6, 1.1e6, 0.9e6, 1.0e6, 1.3e6, 0.8e6, 1.2e6]
FULL_TABLE = {"fine_mid": 16, "fine_hz": [float(sum(STEPS[:k]) - sum(STEPS[:16])) for k in range(32)],
              "fine_codes": list(range(32))}


def test_measure_band_gives_a_one_band_section(monkeypatch, tmp_path):
    cells, grid, freqs = band_case(monkeypatch, tmp_path)
    runner = FakeRunner(tmp_path / "runs")
    section = blocks.measure_band(runner, "vco_band", tmp_path / "h.spice", cells, 1.2, -40.0, 11, grid, UNIT_TABLE)
    assert section == {"temps_c": [-40.0], "bands": [11], "vtune_v": grid, "f_hz": [[freqs]], "fine_mid": 16,
                       "fine_hz": UNIT_TABLE["fine_hz"], "fine_codes": [15, 17]}
    # the corner's table referred to the band's own fine code
    at9 = blocks.measure_band(FakeRunner(tmp_path / "r9"), "vco_band", tmp_path / "h.spice", cells, 1.2, -40.0, 11,
                              grid, FULL_TABLE, fine=9)
    assert at9["fine_mid"] == 9 and at9["fine_hz"][9] == 0.0 and len(at9["fine_hz"]) == 32
    assert at9["fine_hz"][10] == pytest.approx(STEPS[9]) and at9["fine_hz"][8] == pytest.approx(-STEPS[8])
    assert at9["fine_hz"][31] == pytest.approx(sum(STEPS[9:]))
    op, main = runner.texts["vco_band_op"], runner.texts["vco_band"]
    assert "option temp=-40" in main and blocks.op_control(blocks.OP_DATA) in op
    # the divider as in the loop, its held state, and the operating point's nodes as .nodeset (not the
    # node a source fixes, a branch, or a node an .ic holds)
    for text in (op, main):
        assert "xdiv clk zero zero zero zero zero fb vddbuf 0 div" in text and blocks.divider_ic("xdiv") in text
    assert ".nodeset v(vbtail)=0.51 v(xbias.a_1#)=0.4 v(xvco.xcore.n1)=0.61" in main
    assert "v(vdd)=" not in main and "branch" not in main.split(".nodeset", 1)[1].split("\n")[0]


def test_measure_band_refuses_a_stepped_operating_point_a_falling_curve_and_no_fine_table(monkeypatch, tmp_path):
    cells, grid, freqs = band_case(monkeypatch, tmp_path)
    with pytest.raises(blocks.BlockError, match="Newton"):
        blocks.measure_band(FakeRunner(tmp_path / "a", "Note: Starting dynamic gmin stepping\n"), "vco_band",
                            tmp_path / "h.spice", cells, 1.2, -40.0, 11, grid, UNIT_TABLE)
    monkeypatch.setattr(blocks, "vco_frequencies", lambda t, vd, settings: freqs[::-1])
    with pytest.raises(blocks.BlockError, match="rise"):
        blocks.measure_band(FakeRunner(tmp_path / "b"), "vco_band", tmp_path / "h.spice", cells, 1.2, -40.0, 11, grid,
                            UNIT_TABLE)
    for bad in (1.1e6, {**UNIT_TABLE, "fine_hz": UNIT_TABLE["fine_hz"][:31]},
                {**UNIT_TABLE, "fine_hz": [1.1e6 * (k - 8) for k in range(16)], "fine_mid": 8, "fine_codes": [7, 9]},
                {**UNIT_TABLE, "fine_hz": [float("nan")] * 32}, {k: v for k, v in UNIT_TABLE.items() if k != "fine_codes"}):
        with pytest.raises(blocks.BlockError):
            blocks.measure_band(FakeRunner(tmp_path / "c"), "vco_band", tmp_path / "h.spice", cells, 1.2, -40.0, 11,
                                grid, bad)


def test_the_deck_loads_buf_as_the_loop_does(tmp_path):
    text = deck(tmp_path, [(11, 16, 0.6) + blocks.BAND_WINDOW])
    lines = text.splitlines()
    assert f"cpin clk 0 {blocks.CLOCK_PIN_LOAD}" in lines and f"cpinb clkb 0 {blocks.CLOCK_PIN_LOAD}" in lines
    assert "cw_clk clk 0 {10f*cap_cpara}" in lines                # spice/pll.spice's wire on clk
    assert not any("cap_cmim" in line for line in lines)          # no stand-in capacitor for the loads
    assert "xdiv" not in text                                      # the table's runs: no divider
    # the loop bench's own deck puts the same pin loads on clk and clkb
    loop_text = loop.deck("h.spice", "c.spice", {"band": 3, "fine": 16, "icp": 3, "vtune": 0.6}, 1e-9, 10e-9)
    assert f"cclk clk 0 {blocks.CLOCK_PIN_LOAD}" in loop_text and f"cclkb clkb 0 {blocks.CLOCK_PIN_LOAD}" in loop_text
    assert f".ic {blocks.divider_ic('xpll.xdiv')}" in loop_text
