"""The logic's twin (model/logic_twin.py) on inputs with known answers: the band search on a
synthetic oscillator, lock and loss of lock, the drift tracker's direction, the registers' refusals."""
import math

import pytest

from model import logic_twin as lt


class Osc:
    """clk_fb edges per reference period for a divided oscillator whose ratio to the reference is
    rate(band): a phase accumulator."""

    def __init__(self, rate):
        self.rate = rate
        self.acc = 0.37

    def edges(self, band, on=True):
        if not on:
            return 0
        a = self.acc + self.rate(band)
        n = math.floor(a) - math.floor(self.acc)
        self.acc = a
        return n


def run(t, osc, ncyc, hi=0, lo=0, until=None):
    for k in range(ncyc):
        t.tick(osc.edges(t.band, on=not t.pd), hi, lo)
        if until is not None and until(t):
            return k + 1
    return ncyc


@pytest.mark.parametrize("cross", [12.3, 3.3, 27.2])
def test_band_search_finds_the_highest_band_not_too_fast(cross):
    """rate(b) = 1 + 0.0042 (b - cross): bands below cross are slower than the target. The search must
    end at floor(cross), the highest band whose count is at most M, within its time bound (cross has
    a fraction under 0.5, so that the next band counts at least M + 1.1 edges over a window)."""
    t = lt.CtrlTwin()
    osc = Osc(lambda b: 1 + 0.0042 * (b - cross))
    bound = 3 + lt.T_PRESET + 5 * (lt.SB_S + lt.SB_M) + 2
    n = run(t, osc, bound + 10, until=lambda x: x.cal_done or x.cal_fail)
    assert t.cal_done == 1 and t.cal_fail == 0
    assert n <= bound
    run(t, osc, 2)
    assert t.band == math.floor(cross)
    assert t.preset == 0           # released for acquisition


@pytest.mark.parametrize("scale, band", [(0.9, 31), (1.1, 0)])
def test_band_search_fails_when_no_band_fits(scale, band):
    t = lt.CtrlTwin()
    osc = Osc(lambda b: scale * (1 + 0.0042 * (b - 16)))
    bound = 3 + lt.T_PRESET + 6 * (lt.SB_S + lt.SB_M) + 2
    n = run(t, osc, bound + 10, until=lambda x: x.cal_fail)
    assert t.cal_fail == 1 and t.cal_done == 0 and n <= bound
    run(t, osc, 3000)
    assert t.band == band and t.cal_fail == 1 and t.lock == 0 and t.preset == 1 and t.state == lt.FAIL


def locked_twin():
    """A twin locked on an oscillator at exactly the target (rate 1 at band 16 after the search)."""
    t = lt.CtrlTwin()
    osc = Osc(lambda b: 1 + 0.0042 * (b - 16.5))
    run(t, osc, 9000, until=lambda x: x.lock)
    assert t.lock == 1
    osc.rate = lambda b: 1.0
    return t, osc


def test_lock_then_loss_of_lock_and_relock():
    t, osc = locked_twin()
    assert t.band == 16 and t.lol == 0
    # the divider stops for 3 periods: a window short by 3 edges
    for _ in range(3):
        t.tick(0, 0, 0)
    run(t, osc, lt.LD_M + 5, until=lambda x: x.lol)
    assert t.lol == 1
    run(t, osc, 3)
    assert t.lock == 0 and t.preset == 1 and t.state == lt.PRESET
    osc.rate = lambda b: 1 + 0.0042 * (b - 16.5)
    run(t, osc, 9000, until=lambda x: x.lock)
    assert t.lock == 1 and t.lol == 1          # lol stays set until written


def test_lock_survives_one_edge_of_error():
    t, osc = locked_twin()
    t.tick(0, 0, 0)                             # one edge missing in a window: |count - M| = 1
    run(t, osc, 4 * lt.LD_M)
    assert t.lock == 1 and t.lol == 0


@pytest.mark.parametrize("hi, lo, step", [(1, 0, +1), (0, 1, -1)])
def test_drift_steps_towards_the_window(hi, lo, step):
    """hi (vtune high: oscillator slow) steps the fine code up, lo steps it down, once a hold-off."""
    t, osc = locked_twin()
    f0 = t.fine
    assert f0 == 8
    run(t, osc, 3 * (lt.DR_HOLD + 1) + 10, hi=hi, lo=lo)
    assert t.fine == f0 + 3 * step
    assert t.lock == 1
    run(t, osc, 10 * (lt.DR_HOLD + 1), hi=hi, lo=lo)
    assert t.fine == (15 if step > 0 else 0)
    assert (t.sat_hi, t.sat_lo) == ((1, 0) if step > 0 else (0, 1))


def test_register_refusals_change_nothing():
    t = lt.CtrlTwin()
    before = t.regs
    assert t.apb_write(0x14, 1) == 1
    assert t.apb_write(lt.A_RATIO, (25 << 20)) == 1
    assert t.apb_write(lt.A_RATIO, (23 << 20) | 419429) == 1     # N just under 23.4
    assert t.apb_write(lt.A_CTRL, 0x9) == 1
    assert t.apb_write(lt.A_CALCNT, 0) == 1
    for _ in range(4):
        t.tick(0, 0, 0)
    assert t.regs == before
    assert t.apb_read(0x14) == (0, 1)
    assert t.apb_write(lt.A_RATIO, (23 << 20) | 419430) == 0     # 23.4 to the nearest 2^-20
    t.tick(0, 0, 0)
    assert t.regs["nint"] == 23 and t.regs["frac"] == 419430
