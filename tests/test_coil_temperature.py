"""The coil's series resistance over temperature (xschem/coil.sch) and the header that carries its
reference temperature (tools/sim.py coil_line and signoff_header).

The coil's Q is the corner parameter coil_q at the corner's own temperature coil_tq, and its series
resistance follows tc1 = 3.53e-3 /K about 27 C from there. At the slow corner (coil_q 10 at 105 C) one
half's resistance is 2 pi 3.6 GHz 0.75 nH / 10 = 1.6965 ohm at 105 C and 1.6965 (1 - 67 tc1) /
(1 + 78 tc1) = 1.0156 ohm at -40 C; a coefficient of the wrong sign, or twice the right one, or a
reference at 27 C would each miss these by more than 5 %. The run at -40 C sets the temperature both
ways that the benches do: by the header's .temp, and by `option temp` in the control block after a
header at 105 C (model/blocks.py's way)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402

COIL = ROOT / "build/xschem/coil.spice"
R105 = 2 * 3.14159265 * 3.6e9 * 0.75e-9 / 10
TC1 = 3.53e-3
RM40 = R105 * (1 + TC1 * (-40 - 27)) / (1 + TC1 * (105 - 27))


def half_resistance(folder, header, option_temp=None):
    deck = folder / "coil.sp"
    control = [f"option temp={option_temp}"] if option_temp is not None else []
    deck.write_text("\n".join([
        "* one half of the coil at DC", f'.include "{header}"', f'.include "{COIL}"',
        "xc a b ct 0 coil", "i1 0 a 1m", "vct ct 0 0", "rb b 0 1e9",
        ".control", *control, "op", "print v(a)", ".endc", ".end"]) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    lines = [ln for ln in out.stdout.splitlines() if ln.strip().startswith("v(a) =")]
    assert out.returncode == 0 and len(lines) == 1, out.stdout + out.stderr
    return float(lines[0].split("=")[1]) / 1e-3


def test_coil_resistance_follows_temperature_from_the_corner(tmp_path):
    assert COIL.is_file(), "run make netlist first"
    hot = sim.prepare("slow", tmp_path / "hot")                      # the corner's own 105 C
    cold = sim.prepare("slow", tmp_path / "cold", temp=-40)
    assert half_resistance(hot, hot / "header.spice") == pytest.approx(R105, rel=1e-4)
    assert half_resistance(cold, cold / "header.spice") == pytest.approx(RM40, rel=1e-4)
    assert half_resistance(hot, hot / "header.spice", option_temp=-40) == pytest.approx(RM40, rel=1e-4)


def test_header_carries_the_corners_own_temperature_not_the_runs():
    for name, temp in (("typical", 27), ("slow", 105), ("fast", -40)):
        text = sim.header(sim.corner(name), temp=0)
        assert f".param coil_tq={temp}\n" in text
        assert ".temp 0\n" in text


def test_signoff_header_adds_the_reference_to_signoffs_header(tmp_path):
    head = tmp_path / "header.spice"
    head.write_text("* fast\n.temp 105\n.param vdd=1.26\n.param coil_q=12\n")
    env = {"SIGNOFF_HEADER": str(head), "SIGNOFF_CORNER": "fast", "SIGNOFF_DIR": str(tmp_path / "run")}
    out = sim.signoff_header(env)
    text = out.read_text()
    assert text.startswith(head.read_text())                          # sign-off's header unchanged
    assert text.rstrip().endswith(".param coil_tq=-40")
    for missing in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        with pytest.raises(SystemExit):
            sim.signoff_header({k: v for k, v in env.items() if k != missing})
    with pytest.raises(SystemExit):
        sim.signoff_header(dict(env, SIGNOFF_CORNER="nominal"))       # no such corner


def test_a_deck_without_the_reference_fails(tmp_path):
    head = tmp_path / "header.spice"
    text = sim.header(sim.corner("slow"))
    head.write_text("".join(ln + "\n" for ln in text.splitlines() if "coil_tq" not in ln))
    deck = tmp_path / "coil.sp"
    deck.write_text(f'* no coil_tq\n.include "{head}"\n.include "{COIL}"\nxc a b ct 0 coil\ni1 0 a 1m\n'
                    "vct ct 0 0\nrb b 0 1e9\n.control\nop\nprint v(a)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert out.returncode != 0 and "coil_tq" in out.stdout + out.stderr
