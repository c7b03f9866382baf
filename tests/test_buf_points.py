"""Tests of tools/buf_points.py: known answers, the choice nearest mid-rail in both orders, bad input."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import buf_points as bp  # noqa: E402

HEADER = "deck,band,fine,vtune,f_ghz,isup_ma,vd_peak_v,vp_max_v,vp_min_v,vp_mean_v\n"


def table(tmp_path, curves, name="vco_table.csv", order=None, extra=""):
    """A vco_table.csv whose band b has f = curves[b](v) at 0.3, 0.6 and 0.9 V."""
    lines = []
    for band in (order or sorted(curves)):
        for v in bp.VTUNES:
            lines.append(f"bands,{band},8,{v},{curves[band](v):.6f},4.0,0.8,1.6,0.8,1.2\n")
    lines.append("fine,16,8,0.6,3.6,4.0,0.8,1.6,0.8,1.2\n")
    path = tmp_path / name
    path.write_text(HEADER + "".join(lines) + extra + "# band nearest 3.645 GHz at 0.6 V: 16\n")
    return path


def line(f0, k):
    return lambda v: f0 + k * v


def test_linear_curve_known_vtune(tmp_path):
    # one band, 3.45 + 0.1 v: 3.51 GHz at 0.6 V exactly, 3.48 GHz at 0.3 V
    bands = bp.read_bands(table(tmp_path, {5: line(3.45, 0.1)}))
    assert bp.pick(bands, 3.51) == (5, 0.6)
    assert bp.pick(bands, 3.48) == (5, 0.3)


def test_parabola_known_vtune(tmp_path):
    # f = 3.4 + 0.2 v^2: 3.51 GHz at v = sqrt(0.55) = 0.7416 V (a straight line through the ends gives 0.725)
    bands = bp.read_bands(table(tmp_path, {0: lambda v: 3.4 + 0.2 * v * v}))
    band, vtune = bp.pick(bands, 3.51)
    assert band == 0 and vtune == pytest.approx(0.742, abs=1e-3)


def test_falling_curve_sign(tmp_path):
    # a curve that falls with vtune must still give the right root, not its mirror
    bands = bp.read_bands(table(tmp_path, {3: line(3.60, -0.15)}))
    assert bp.pick(bands, 3.51) == (3, 0.6)


@pytest.mark.parametrize("order", [[10, 11], [11, 10]])
def test_picks_band_nearest_mid_rail_in_both_orders(tmp_path, order):
    # band 10 reaches 3.51 GHz at 0.8 V, band 11 at 0.5 V: band 11 is nearer 0.6 V
    curves = {10: line(3.43, 0.1), 11: line(3.46, 0.1)}
    bands = bp.read_bands(table(tmp_path, curves, order=order))
    assert bp.pick(bands, 3.51) == (11, 0.5)


def test_out_of_reach_fails(tmp_path):
    bands = bp.read_bands(table(tmp_path, {0: line(3.45, 0.1)}))
    with pytest.raises(bp.PointError):
        bp.pick(bands, 3.69)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bp.PointError):
        bp.read_bands(tmp_path / "none.csv")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(bp.PointError):
        bp.read_bands(table(tmp_path, {0: line(3.45, 0.1)}, extra="bands,x,8,0.6,3.5,4,0.8,1.6,0.8,1.2\n"))


def test_band_missing_a_point_fails(tmp_path):
    path = table(tmp_path, {0: line(3.45, 0.1)})
    path.write_text("".join(l for l in path.read_text().splitlines(keepends=True) if not l.startswith("bands,0,8,0.9")))
    with pytest.raises(bp.PointError):
        bp.read_bands(path)


def test_no_frequency_fails(tmp_path):
    with pytest.raises(bp.PointError):
        bp.read_bands(table(tmp_path, {0: lambda v: float("nan")}))


def test_main_prints_table(tmp_path, capsys):
    path = table(tmp_path, {4: line(3.45, 0.1), 20: line(3.63, 0.1)})
    bp.main(["buf_points", f"slow:-40={path}"])
    out = capsys.readouterr().out
    assert "('slow', -40): ((4, 0.6), (20, 0.6))," in out


def test_main_bad_argument_fails(tmp_path):
    with pytest.raises(SystemExit):
        bp.main(["buf_points", "slow=nothing"])


def test_the_range_rows_points_are_not_used(tmp_path):
    # the vco bench's first and last bands also hold 0.35 and 0.85 V points: a parabola through the three
    # points of 0.3, 0.6 and 0.9 V, not a fit through all five (the extra points here lie off that curve)
    extra = ("bands,0,16,0.35,3.9,4.0,0.8,1.6,0.8,1.2\n"
             "bands,0,16,0.85,3.1,4.0,0.8,1.6,0.8,1.2\n")
    bands = bp.read_bands(table(tmp_path, {0: line(3.45, 0.1)}, extra=extra))
    assert sorted(bands[0]) == [0.3, 0.6, 0.9]
    assert bp.pick(bands, 3.51) == (0, 0.6)
