"""Tests of benches/buf.py's own parts: its decks' modes and the power-down current reader."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import buf  # noqa: E402


def pd_output(end=(2e-9, 3e-9, 4e-9), check=(2.02e-9, 3.01e-9, 4.1e-9), extra=""):
    """The power-down deck's printed lines: currents (drawn currents are negative in ngspice)."""
    lines = [f"{k}_check            =  {-c:.6e}" for k, c in zip(("ia", "ib", "id"), check)]
    lines += [f"i({s})[last] = {-e:.10e}" for s, e in zip(("vdda", "vddb", "vddd"), end)]
    lines += ["v(clk)[last] = 1.0e-09", "v(clkb)[last] = 1.14", "v(fb)[last] = 2.0e-09"]
    return "\n".join(lines) + "\n" + extra


def test_power_down_current_known_answer_and_parts():
    total, parts = buf.power_down_current(pd_output())
    assert total == pytest.approx(9e-9)
    assert parts == pytest.approx({"vdda": 2e-9, "vddb": 3e-9, "vddd": 4e-9})


@pytest.mark.parametrize("end,check", [
    ((2e-9, 3e-9, 4e-9), (2e-9, 3e-9, 8e-9)),       # the divider's still falling: not settled
    ((2e-9, 3e-9, 4e-9), (2e-9, 6e-9, 4e-9)),       # the same on buf's supply
    ((2e-9, -3e-9, 4e-9), (2e-9, -3e-9, 4e-9)),     # a supply that delivers current: a wrong sign
])
def test_power_down_current_unsettled_or_wrong_sign_fails(end, check):
    with pytest.raises(SystemExit):
        buf.power_down_current(pd_output(end, check))


def test_power_down_current_missing_or_doubled_fails():
    text = pd_output()
    with pytest.raises(SystemExit):
        buf.power_down_current(text.replace("ib_check", "ix_check"))
    with pytest.raises(SystemExit):
        buf.power_down_current(text + "i(vddd)[last] = -1e-9\n")


def test_deck_modes(tmp_path):
    h, n = tmp_path / "h.spice", tmp_path / "n.spice"
    run, start, pd = (buf.deck(21, 0.567, h, n, "x", mode) for mode in ("run", "start", "power_down"))
    assert "Vpd pd 0 0\n" in run and "Vpd pd 0 {vdd}\n" in start and "Vpd pd 0 {vdd}\n" in pd
    # the bias cell's pd is its own only in the power-down deck: the VCO runs in the other two
    assert "Xbias vss vbn" in run and "Xbias vss vbn" in start and "Xbias pd vbn" in pd
    assert "Ikick" in run and "Ikick" in start and "Ikick" not in pd
    assert ".ic v(clk)=0 v(clkb)={vdd}" in run and ".ic" not in pd
    for text in (run, start, pd):
        assert "Xbuf outp outn pd clk clkb vddb vss buf" in text and "Xdiv clk r3 r2 r1 r0 pd fb vddd vss div" in text
        assert "rshunt" not in text
        # the codes and the bench's kit cells are on vddl, off the loop blocks' supplies
        assert "Xb3 r3 vddl vddl vss sg13g2_buf_1" in text
    assert "option method=gear" in pd and f"tran 1n {buf.PD_HOLD:.4g}" in pd
    with pytest.raises(ValueError):
        buf.deck(21, 0.567, h, n, "x", "off")
