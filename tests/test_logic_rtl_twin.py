"""uvula_ctrl's RTL (Icarus) against its twin (model/logic_twin.py), cycle for cycle, on stimuli that
reach the paths the logic bench's loop cases seldom take: the band search's nearest-band choice (the
upper neighbour, a tie, band 0 verified against band 1, no band fitting), loss of lock by a single
cycle slip and by a small frequency error, relock without the search, the 5-bit fine code through the
registers and the drift tracker to both of its ends.

The twin runs first, in a closed loop with a synthetic oscillator (clk_fb edges a reference period
from the codes that the twin drives); its inputs, period by period, are the stimulus of
tests/rtl/tb_uvula_twin.sv, and every period's outputs (and prdata, pslverr) must match."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import logic_twin as lt

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in ["rst_sync.sv", "fb_count.sv", "mash111.sv", "ratio_fb.sv", "regs.sv", "seq.sv",
                                  "band_search.sv", "lock_det.sv", "drift.sv", "uvula_ctrl.sv"]]
TB = ROOT / "tests/rtl/tb_uvula_twin.sv"


class Drive:
    """The twin in a closed loop; records each period's inputs and the outputs expected of the RTL."""

    def __init__(self, rate, seed=1, regs=None):
        self.t = lt.CtrlTwin(regs)
        self.rate = rate          # rate(band): clk_fb edges a reference period while not locked
        self.locked = False       # a loop in lock: one edge a period, spread across the reference edge
        self.dead = False
        self.spread = 0.15
        self.acc = 0.37
        self.k = 0.0
        self.prev_ph = None
        self.rng = np.random.default_rng(seed)
        self.prev = (0, 0, 0)
        self.queue = []
        self.phase = None
        self.lines = []
        self.want = []
        self.hi = self.lo = 0

    def edges(self):
        t = self.t
        if self.dead or t.pd:
            return 0
        if self.locked:
            self.k += 1
            ph = self.k + self.spread * (2 * self.rng.random() - 1)
            prev = self.prev_ph if self.prev_ph is not None else ph - 1
            self.prev_ph = ph
            return math.floor(ph) - math.floor(prev)
        a = self.acc + self.rate(t.band)
        n = math.floor(a) - math.floor(self.acc)
        self.acc = a
        return n

    def apb(self, op, addr, data=0):
        self.queue.append((op, addr, data))

    def run(self, ncyc, until=None):
        t = self.t
        for k in range(ncyc):
            t.tick(*self.prev)
            outs = t.outputs()
            ps = pe = pw = 0
            pa = pd = 0
            rd = err = 0
            if self.phase is not None:
                op, pa, pd = self.phase
                ps, pe, pw = 1, 1, int(op == "w")
                if op == "w":
                    err = t.apb_write(pa, pd)
                else:
                    rd, err = t.apb_read(pa)
                    pd = 0
                self.phase = None
            elif self.queue:
                self.phase = self.queue.pop(0)
                op, pa, pd = self.phase
                ps, pw = 1, int(op == "w")
                if op != "w":
                    pd = 0
            n = self.edges()
            if not 0 <= n <= 2:
                raise ValueError(f"{n} clk_fb edges in one period: the bench places 0 to 2")
            self.lines.append(f"{n} {self.hi} {self.lo} {ps} {pe} {pw} {pa:02x} {pd:08x}")
            self.want.append(tuple(outs) + (rd, err))
            self.prev = (n, self.hi, self.lo)
            if until is not None and until(t):
                return k + 1
        return ncyc

    def drain(self):
        self.run(2 * len(self.queue) + 2)


def simulate(d, tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    vvp = tmp_path / "tw.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_uvula_twin", "-o", str(vvp), *map(str, RTL), str(TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "stim.txt").write_text("\n".join(d.lines) + "\n")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp_path)
    assert f"periods {len(d.lines)}" in run.stdout, run.stdout + run.stderr
    got = [tuple(int(v) if v.isdigit() else None for v in line.split())
           for line in (tmp_path / "rtl_out.txt").read_text().splitlines()]
    return got


def compare(d, tmp_path):
    got = simulate(d, tmp_path)
    assert len(got) == len(d.want)
    bad = [(k + 1, g, w) for k, (g, w) in enumerate(zip(got, d.want)) if g != w]
    assert not bad, f"{len(bad)} of {len(got)} periods differ (period, rtl, twin), first: {bad[:3]}"
    return got


def test_compare_catches_a_difference(tmp_path):
    """The comparison's own check: one expected output changed must fail it."""
    d = Drive(lambda b: 1.0)
    d.run(300)
    d.want[200] = d.want[200][:1] + (d.want[200][1] ^ 1,) + d.want[200][2:]
    with pytest.raises(AssertionError, match="1 of 300 periods differ"):
        compare(d, tmp_path)


def test_rtl_equals_twin_nearest_band_slip_relock_fine_codes(tmp_path):
    d = Drive(lambda b: 1 + 0.01 * (b - 12.7))
    d.run(9000, until=lambda t: t.preset == 0)
    assert d.t.band == 13                     # the upper neighbour, nearer the target
    d.locked = True
    d.run(3000, until=lambda t: t.lock)
    assert d.t.lock == 1
    d.run(500)
    d.k -= 1                                  # one edge missing: a single cycle slip
    d.run(20, until=lambda t: t.lol)
    assert d.t.lol == 1
    d.locked = False
    d.run(9000, until=lambda t: t.preset == 0)
    d.locked = True
    d.run(3000, until=lambda t: t.lock)
    assert d.t.lock == 1
    d.apb("r", lt.A_CALCNT)
    d.apb("r", lt.A_STATUS)
    man = 16 | (21 << 8) | (3 << 16) | (1 << 25)
    d.apb("w", lt.A_MANUAL, man)               # manual fine 21
    d.apb("r", lt.A_MANUAL)
    d.apb("w", lt.A_MANUAL, man | (1 << 13))   # bit 13: reserved, refused
    d.apb("w", lt.A_MANUAL, 16 | (31 << 8) | (3 << 16) | (1 << 25))   # bit 12 now a field bit
    d.apb("r", lt.A_STATUS)
    d.drain()
    assert d.t.fine == 31
    d.apb("w", lt.A_MANUAL, 16 | (16 << 8) | (3 << 16))
    d.drain()
    d.hi = 1                                  # the tracker up to its top code and sat_hi
    d.run(17 * (lt.DR_HOLD + 1) + 20)
    assert d.t.fine == 31 and d.t.sat_hi == 1
    d.hi = 0
    d.apb("r", lt.A_STATUS)
    d.apb("w", lt.A_STATUS, 0x10)
    d.apb("r", lt.A_STATUS)
    d.drain()
    d.lo = 1
    d.run(3 * (lt.DR_HOLD + 1))
    d.lo = 0
    d.run(20)
    assert d.t.fine == 28 and d.t.lock == 1
    compare(d, tmp_path)


def test_rtl_equals_twin_band_0_verified_and_tie(tmp_path):
    d = Drive(lambda b: 1 + 0.01 * (b - 0.7))
    d.run(9000, until=lambda t: t.preset == 0)
    assert d.t.band == 1                      # band 0 verified, band 1 nearer
    d.apb("r", lt.A_CALCNT)
    d.drain()
    d.apb("w", lt.A_CTRL, 0x7)                # relock: a new search, on counts that tie
    d.drain()
    d.rate = lambda b: 1 + (2 / 512) * (b - 12.5)
    d.run(9000, until=lambda t: t.preset == 0)
    assert d.t.band == 12
    d.apb("r", lt.A_CALCNT)
    d.drain()
    compare(d, tmp_path)


def test_rtl_equals_twin_no_band_fits_and_no_clock(tmp_path):
    d = Drive(lambda b: 1.1 * (1 + 0.0042 * (b - 16)))
    d.run(9000, until=lambda t: t.cal_fail)
    d.run(20)
    assert d.t.cal_fail == 1 and d.t.band == 0
    d.apb("r", lt.A_CALCNT)
    d.apb("w", lt.A_CTRL, 0x7)
    d.drain()
    d.dead = True
    d.run(3000, until=lambda t: t.state == lt.SEARCH)      # cal_fail clears as the search starts
    assert d.t.cal_fail == 0
    d.run(9000, until=lambda t: t.cal_fail)
    d.run(20)
    assert d.t.cal_fail == 1 and d.t.band == 31
    d.apb("r", lt.A_CALCNT)
    d.drain()
    compare(d, tmp_path)


def test_rtl_equals_twin_frequency_error_and_acquisition_alone(tmp_path):
    """auto_relock 0: a loss of lock from a 1000 ppm error leads to acquisition alone (no search)."""
    d = Drive(lambda b: 1 + 0.0042 * (b - 16.3))
    d.apb("w", lt.A_CTRL, 0x1)
    d.run(9000, until=lambda t: t.preset == 0)
    d.rate = lambda b: 1.001
    d.run(6000, until=lambda t: t.lock)
    assert d.t.lock == 1
    d.run(3000, until=lambda t: t.lol)
    assert d.t.lol == 1
    d.run(5)
    assert d.t.state == lt.ACQ
    d.run(1500)
    compare(d, tmp_path)
