"""MASH 1-1-1 (rtl/mash111.sv) and the divider ratio register (rtl/mash_ratio.sv), in Icarus.

The bench tests/rtl/tb_mash111.sv writes dn and ratio once a cycle; these tests check them against a
bit-exact model of the pipelined MASH 1-1-1, check that the mean of dn is the fraction and that dn
spans -3..+4 and no more, that ratio = NINT + dn - 16 one cycle later, that reset clears every
register, and that the logic synthesises in yosys with every flop on the asynchronous reset.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/mash111.sv", ROOT / "rtl/mash_ratio.sv"]
BENCH = ROOT / "tests/rtl/tb_mash111.sv"


def model(frac, w, n):
    """Pipelined MASH 1-1-1: stage k adds the registered residue of stage k-1; carries realigned;
    dn registered. Returns dn after each of n clock edges (dn before the first edge is 0)."""
    m = 1 << w
    r1 = r2 = r3 = 0
    c1d = [0, 0]
    c2d = [0, 0]
    c3d = [0, 0]
    out = []
    for _ in range(n):
        s1, s2, s3 = frac + r1, r1 + r2, r2 + r3
        c1, c2, c3 = s1 >> w, s2 >> w, s3 >> w
        y = c1d[1] + (c2d[0] - c2d[1]) + (c3 - 2 * c3d[0] + c3d[1])
        r1, r2, r3 = s1 % m, s2 % m, s3 % m
        c1d = [c1, c1d[0]]
        c2d = [c2, c2d[0]]
        c3d = [c3, c3d[0]]
        out.append(y)
    return out


def run_bench(tmp_path, ncyc, w=20, nint=24, frac=314573):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the logic bench cannot run")
    vvp = tmp_path / "tb.vvp"
    out = tmp_path / "tb.txt"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_mash111", f"-Ptb_mash111.W={w}", f"-Ptb_mash111.NINT={nint}",
                    f"-Ptb_mash111.FRAC={frac}", "-o", str(vvp), *map(str, RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+ncyc={ncyc}", f"+out={out}"], check=True, capture_output=True)
    lines = out.read_text().splitlines()
    assert not [l for l in lines if l.startswith("unknown")], "unknown output after reset"
    assert lines[0] == f"reset 0 {nint - 16}", lines[0]
    first = [tuple(map(int, l.split())) for l in lines[1:ncyc + 1]]
    assert lines[ncyc + 1] == f"reset 0 {nint - 16}", "second reset did not clear dn and ratio"
    assert lines[ncyc + 2] == "rerun"
    rerun = [tuple(map(int, l.split())) for l in lines[ncyc + 3:ncyc + 203]]
    assert lines[-1] == "sat 0", lines[-1]
    return [d for d, _ in first], [r for _, r in first], rerun, first


def test_mash_fraction_0p3(tmp_path):
    """N = 24.3: fraction 314573/2^20, the loop's default."""
    ncyc, frac, w = 100_000, 314573, 20
    dn, ratio, rerun, first = run_bench(tmp_path, ncyc, w, 24, frac)
    assert dn == model(frac, w, ncyc), "dn differs from the MASH 1-1-1 model"
    x = frac / 2**w
    # Mean: sum(dn) = (K - 2) x minus a second difference of the last residue, so |sum - K x| < 6.
    assert abs(sum(dn) - ncyc * x) < 6, sum(dn) - ncyc * x
    assert abs(sum(dn) / ncyc - 0.3) < 1e-4
    assert min(dn) == -3 and max(dn) == 4, (min(dn), max(dn))
    # ratio = NINT + dn - 16, registered one cycle after dn.
    assert ratio[0] == 8
    assert all(r == 8 + d for r, d in zip(ratio[1:], dn[:-1]))
    assert min(ratio) == 5 and max(ratio) == 12
    assert rerun == first[:200], "the run after a second reset differs from the first"


def test_mash_exact_mean_over_one_period(tmp_path):
    """W = 8, odd fraction 77/256: the sequence repeats every 2^(W+1) cycles and its sum over one
    period is exactly period * 77/256."""
    w, frac, period = 8, 77, 512
    ncyc = 3 * period + 10
    dn, ratio, _, _ = run_bench(tmp_path, ncyc, w, 24, frac)
    assert dn == model(frac, w, ncyc)
    seq = dn[10:]
    assert seq[:period] == seq[period:2 * period] == seq[2 * period:3 * period]
    assert all(seq[:p] != seq[p:2 * p] for p in range(1, period) if period % p == 0), "period shorter than 2^(W+1)"
    assert sum(seq[:period]) * 256 == period * frac
    assert min(dn) >= -3 and max(dn) <= 4


@pytest.mark.parametrize("frac", [1, 2**20 - 1, 2**19])
def test_mash_range_extreme_fractions(tmp_path, frac):
    ncyc = 20_000
    dn, ratio, _, _ = run_bench(tmp_path, ncyc, 20, 24, frac)
    assert dn == model(frac, 20, ncyc)
    assert min(dn) >= -3 and max(dn) <= 4
    assert abs(sum(dn) - ncyc * frac / 2**20) < 6


def test_mash_ratio_nint23(tmp_path):
    """N = 23.7 (NINT 23, frac round(0.7 * 2^20)): ratio = 7 + dn, from 4 (N = 20) up."""
    ncyc, frac = 50_000, 734003
    dn, ratio, _, _ = run_bench(tmp_path, ncyc, 20, 23, frac)
    assert ratio[0] == 7
    assert all(r == 7 + d for r, d in zip(ratio[1:], dn[:-1]))
    assert min(ratio) == 4 and max(ratio) == 11
    assert abs(sum(ratio) / ncyc - (23.7 - 16)) < 2e-4


@pytest.mark.parametrize("nint", [22, 26])
def test_mash_ratio_rejects_nint_outside_range(tmp_path, nint):
    done = subprocess.run(["iverilog", "-g2012", "-s", "mash_ratio", f"-Pmash_ratio.NINT={nint}",
                           "-o", str(tmp_path / "bad.vvp"), *map(str, RTL)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "NINT must be 23..25" in done.stdout + done.stderr


def test_mash_synthesises_with_async_reset(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    script = (f"read_verilog -sv {RTL[0]} {RTL[1]}; synth -top mash_ratio; check -assert; "
              f"select -assert-none t:$_DLATCH*; stat")
    done = subprocess.run(["yosys", "-q", "-p", script, "-p", "tee -o " + str(tmp_path / "stat.txt") + " stat"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    stat = (tmp_path / "stat.txt").read_text()
    assert "=== design hierarchy ===" in stat, stat
    flops = {}
    for line in stat.split("=== design hierarchy ===")[1].splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[1].startswith("$_") and "DFF" in parts[1]:
            flops[parts[1]] = flops.get(parts[1], 0) + int(parts[0])
    # Every flop has an asynchronous active-low reset (PN0 clears, PN1 presets ratio to NINT - 16).
    assert flops and set(flops) <= {"$_DFF_PN0_", "$_DFF_PN1_"}, flops
    # 3 x 20 residue bits, 6 carry delays, 4 of dn, 4 of ratio (the sticky flag has no load).
    assert sum(flops.values()) == 74, flops
    assert flops.get("$_DFF_PN1_") == 1, flops   # ratio resets to 8 = 4'b1000
