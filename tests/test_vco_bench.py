"""Tests of benches/vco.py's deck layout with known answers: the fine bank's width and codes, the
windows of the bands deck and the range rows' points, the stress mode's fine codes."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import pump_dc  # noqa: E402
import vco  # noqa: E402


def test_the_fine_bank_is_five_bits_with_middle_code_16():
    import pll_model
    assert (vco.FINE_BITS, vco.N_FINE, vco.FINE_MID) == (5, 32, 16)
    # one width for the bench, the block measurements and the model
    assert (pll_model.FINE_BITS, pll_model.N_FINE) == (blocks.FINE_BITS, blocks.N_FINE) == (5, 32)
    assert blocks.FINE_CODES == tuple(range(32)) and blocks.FINE_UNIT_CODES == (17, 15)
    ports = blocks.subckt_ports((ROOT / "spice/vco.spice").read_text(), "vco")
    assert blocks.bus_width(ports, "fine") == vco.FINE_BITS
    assert vco.TOP == "xvco outp outn vtune b4 b3 b2 b1 b0 f4 f3 f2 f1 f0 vbtail vdd 0 vco"
    vco.check_ports()                                    # spice/vco.spice as the decks drive it
    # the cell's own netlist port list, where make netlist has built it
    cell = ROOT / "build/xschem/cbank_fine.spice"
    if cell.is_file():
        assert blocks.subckt_ports(cell.read_text(), "cbank_fine")[2:7] == [f"fine[{k}]" for k in (4, 3, 2, 1, 0)]


def test_the_range_rows_read_at_the_pump_s_compliance_limits():
    assert vco.VT_RANGE == (pump_dc.VOLTS[0], pump_dc.VOLTS[-1]) == (0.35, 0.85)
    s = vco.band_settings([0, 16, 31])
    assert [(b, v) for b, _, v, *_ in s] == [(0, 0.3), (0, 0.35), (0, 0.6), (0, 0.85), (0, 0.9),
                                             (16, 0.3), (16, 0.6), (16, 0.9),
                                             (31, 0.3), (31, 0.35), (31, 0.6), (31, 0.85), (31, 0.9)]
    assert all(x[1] == 16 for x in s)
    # a band change gets the band window, a vtune step on the same band the tune window
    assert [x[3:] == vco.BAND_WINDOW for x in s] == [True, False, False, False, False] * 1 + [True, False, False] + \
        [True, False, False, False, False]
    # fmin and fmax: unequal values, the worst picked whichever band holds it
    f = {(0, 0.35): 3.40e9, (0, 0.85): 3.45e9, (31, 0.35): 3.70e9, (31, 0.85): 3.76e9,
         (0, 0.3): 3.30e9, (31, 0.9): 3.90e9}                 # 0.3 / 0.9 V are not read
    assert vco.range_ends(f, [0, 16, 31]) == ((3.40e9, 0, 0.35), (3.76e9, 31, 0.85))
    g = {(0, 0.35): 3.76e9, (0, 0.85): 3.70e9, (31, 0.35): 3.45e9, (31, 0.85): 3.40e9}   # codes the other way
    assert vco.range_ends(g, [0, 31]) == ((3.40e9, 31, 0.85), (3.76e9, 0, 0.35))
    with pytest.raises(KeyError):
        vco.range_ends({(0, 0.3): 3.3e9}, [0, 31])


def pwl_at(text, name, t):
    """The value of source NAME's PWL at time t (the step's end value after its edge)."""
    line = next(x for x in text.splitlines() if x.startswith(f"v{name} "))
    nums = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    points = list(zip(nums[::2], nums[1::2]))
    value = points[0][1]
    for tp, v in points:
        if tp <= t:
            value = v
    return value


def test_the_deck_drives_each_fine_code_on_five_bits():
    settings = [(5, code, 0.6) + vco.FINE_WINDOW for code in (16, 0, 31, 17, 15, 9)]
    text = vco.deck("h.spice", "c.spice", settings, 1.2)
    assert vco.TOP in text
    starts, _ = vco.timeline(settings)
    for (band, code, *_), start in zip(settings, starts):
        t = start + 1e-9
        got = sum(1 << k for k in range(5) if pwl_at(text, f"f{k}", t) > 0.6)
        assert got == code
        assert sum(1 << k for k in range(5) if pwl_at(text, f"b{k}", t) > 0.6) == band
    assert not re.search(r"^vf5 ", text, re.M)


def test_the_stress_mode_covers_fine_codes_0_and_31():
    assert set(vco.STRESS_FINE) == {0, 31}
    fines = {s[1] for s in vco.stress_settings()}
    assert fines == {0, 31}


def test_deck_2_sweeps_every_fine_code_and_a_carry_settles_longer():
    s2 = vco.fine_settings(21)
    assert [x[1] for x in s2] == [16, 16, *range(32), 16, 16] and all(x[0] == 21 for x in s2)
    windows = {x[1]: x[3:5] for x in s2[2:34]}
    carries = {0, 4, 8, 12, 16, 20, 24, 28}          # 16 -> 0 and every carry into bit 2 or above
    for code, w in windows.items():
        assert w == (blocks.FINE_CARRY_WINDOW if code in carries else vco.FINE_WINDOW), code
    # back from 31 to the middle code (15 units switched): the first push window settles as a carry,
    # and keeps its supply offset
    assert s2[34][3:] == blocks.FINE_CARRY_WINDOW + (vco.PUSH_DV,) and s2[35][3:] == vco.PUSH_WINDOW + (-vco.PUSH_DV,)
