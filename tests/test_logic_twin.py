"""The logic's twin (model/logic_twin.py) on inputs with known answers: the band search on a
synthetic oscillator, lock and loss of lock, the drift tracker's direction, the registers' refusals."""
import math

import numpy as np
import pytest

from model import logic_twin as lt


class Osc:
    """clk_fb edges per reference period for a divided oscillator whose ratio to the reference is
    rate(band): a phase accumulator. With locked set, the oscillator runs at the reference's rate
    exactly (a loop in lock) and its edges sit at the reference edges, moved by a deterministic spread
    of up to +-spread cycles (as the MASH moves them): the count of a period is then 0, 1 or 2."""

    def __init__(self, rate, spread=0.12, seed=3):
        self.rate = rate
        self.acc = 0.37
        self.locked = False
        self.spread = spread
        self.k = 0
        self.prev = None
        self.rng = np.random.default_rng(seed)

    def edges(self, band, on=True):
        if not on:
            return 0
        if self.locked:
            self.k += 1
            ph = self.k + self.spread * (2 * self.rng.random() - 1)
            prev = self.prev if self.prev is not None else ph - 1
            self.prev = ph
            return math.floor(ph) - math.floor(prev)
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


SEARCH_BOUND = 3 + lt.T_PRESET + 5 * (lt.SB_S + lt.SB_M) + 2


def search(rate, extra=0):
    t = lt.CtrlTwin()
    osc = Osc(rate)
    bound = SEARCH_BOUND + extra
    n = run(t, osc, bound + 10, until=lambda x: x.cal_done or x.cal_fail)
    return t, osc, n, bound


@pytest.mark.parametrize("cross, want", [(12.3, 12), (12.7, 13), (3.3, 3), (3.7, 4), (27.2, 27), (30.8, 31),
                                         (31.3, 31)])
def test_band_search_ends_on_the_band_nearest_the_target(cross, want):
    """rate(b) = 1 + 0.01 (b - cross): about 5 counts a band, so that the band whose count lies nearest
    M is round(cross); the former rule (the highest band whose count is at most M) gave floor(cross).
    CALCNT reads that band's count, and the search keeps its time bound."""
    t, osc, n, bound = search(lambda b: 1 + 0.01 * (b - cross))
    assert t.cal_done == 1 and t.cal_fail == 0
    assert n <= bound
    run(t, osc, 2)
    assert t.band == want
    cnt, err = t.apb_read(lt.A_CALCNT)
    assert err == 0 and abs(cnt - 512 * (1 + 0.01 * (want - cross))) < 1.01
    assert t.preset == 0           # released for acquisition


@pytest.mark.parametrize("cross, want", [(0.7, 1), (-0.3, 0)])
def test_band_search_verifies_band_0_and_picks_the_nearer_of_0_and_1(cross, want):
    """Every trial fast: band 0 is counted once more (a sixth window), and the nearer of bands 0 and 1
    is the result."""
    t, osc, n, bound = search(lambda b: 1 + 0.01 * (b - cross), extra=lt.SB_S + lt.SB_M)
    assert t.cal_done == 1 and t.cal_fail == 0 and n <= bound
    assert n > SEARCH_BOUND        # the verify window ran
    run(t, osc, 2)
    assert t.band == want


@pytest.mark.parametrize("rate, want", [(lambda b: 2.0 if b >= 16 else 1.0, 15),
                                        (lambda b: 2.0 if b >= 24 else 1.0, 23)])
def test_a_trial_s_window_counts_only_periods_on_its_own_band(rate, want):
    """One edge a period on the bands below the step, two above it: every trial below counts exactly
    M = 512 (kept) only if its window holds no period of the trial before it, which was two edges a
    period; one such period would give 513 and clear the bit. The search ends on the band below the
    step with CALCNT 512."""
    t, osc, n, bound = search(rate)
    assert t.cal_done == 1 and n <= bound
    run(t, osc, 2)
    assert t.band == want and t.apb_read(lt.A_CALCNT) == (512, 0)


def test_band_search_tie_keeps_the_band_at_or_below_the_target():
    """Counts exactly 511 at band 12 and 513 at band 13: a tie, kept on band 12 (count at most M). With
    513 at 13 and 510 at 12, band 13 is nearer."""
    t, osc, n, _ = search(lambda b: 1 + (2 / 512) * (b - 12.5))
    run(t, osc, 2)
    assert t.band == 12 and t.apb_read(lt.A_CALCNT) == (511, 0)
    t, osc, n, _ = search(lambda b: (510 + 3 * (b - 12)) / 512 if b >= 12 else (510 - 3 * (12 - b)) / 512)
    run(t, osc, 2)
    assert t.band == 13 and t.apb_read(lt.A_CALCNT) == (513, 0)


def expected_nearest(counts):
    """The band the search must end on for exact counts by band (non-decreasing): the nearest M,
    ties kept on the highest band at or below M, then on the lowest above."""
    return min(range(32), key=lambda b: (abs(counts[b] - 512), counts[b] > 512,
                                         b if counts[b] > 512 else -b))


@pytest.mark.parametrize("seed", range(12))
def test_band_search_nearest_on_random_monotonic_counts(seed):
    rng = np.random.default_rng(seed)
    steps = rng.integers(0, 6, 31)
    start = 512 - int(rng.integers(0, int(steps.sum()) + 1))
    counts = [start] + list(start + np.cumsum(steps))
    t, osc, n, bound = search(lambda b: counts[b] / 512, extra=lt.SB_S + lt.SB_M)
    run(t, osc, 2)
    want = expected_nearest(counts)
    assert t.band == want, (counts, t.band, want)
    assert t.apb_read(lt.A_CALCNT) == (counts[want], 0)
    assert (t.cal_done, t.cal_fail) == ((1, 0) if abs(counts[want] - 512) <= lt.SB_TOL else (0, 1))


@pytest.mark.parametrize("scale, band", [(0.9, 31), (1.1, 0)])
def test_band_search_fails_when_no_band_fits(scale, band):
    t = lt.CtrlTwin()
    osc = Osc(lambda b: scale * (1 + 0.0042 * (b - 16)))
    bound = 3 + lt.T_PRESET + 6 * (lt.SB_S + lt.SB_M) + 2
    n = run(t, osc, bound + 10, until=lambda x: x.cal_fail)
    assert t.cal_fail == 1 and t.cal_done == 0 and n <= bound
    run(t, osc, 3000)
    assert t.band == band and t.cal_fail == 1 and t.lock == 0 and t.preset == 1 and t.state == lt.FAIL
    cnt, _ = t.apb_read(lt.A_CALCNT)
    assert abs(cnt - 512 * scale * (1 + 0.0042 * (band - 16))) < 1.01     # the band it ended on


def test_preset_hold_before_the_first_trial():
    """pd falls when PRESET starts; the first trial's band (16) is set T_PRESET cycles later, and its
    count starts S cycles after that: T_PRESET + S = 1744 cycles, the hold of the seq header's
    derivation before the first counted window (1736 + 8)."""
    assert (lt.T_PRESET, lt.SB_S) == (1736, 8) and lt.T_PRESET + lt.SB_S == 1744
    t = lt.CtrlTwin()
    k_pd = k_search = None
    for k in range(1, 3000):
        t.tick(1, 0, 0)
        if k_pd is None and t.pd == 0:
            k_pd = k
        if k_search is None and t.state == lt.SEARCH:
            k_search = k
    # PRESET is entered one edge before pd's output flop falls and lasts T_PRESET edges
    assert k_search - k_pd == lt.T_PRESET - 1


@pytest.mark.parametrize("cross, windows", [(16.3, 5), (0.7, 6), (-0.3, 6)])
def test_cold_start_locks_within_40_us_of_reset_on_every_search_path(cross, windows):
    """From reset to the lock output with an oscillator that the loop holds at the target once the
    preset is released (the logic's own share of a cold start): five search windows for a band in the
    middle, six where every trial is fast and band 0 is verified, which takes exactly one window
    (S + M cycles) more. The longest path is within the specification's 40 us (6000 cycles)."""
    t = lt.CtrlTwin()
    osc = Osc(lambda b: 1 + 0.01 * (b - cross))
    n = run(t, osc, SEARCH_BOUND + lt.SB_S + lt.SB_M + 10, until=lambda x: x.preset == 0)
    assert t.preset == 0 and t.s[lt.I_VERIFY] == (windows == 6)
    osc.locked = True
    n += run(t, osc, 2 * lt.LD_K * lt.LD_M, until=lambda x: x.lock)
    assert t.lock == 1
    # reset synchroniser 2, OFF 1, PRESET T_PRESET, the windows, done and ACQ 2, the run K x M, lock 1
    assert n == 3 + lt.T_PRESET + windows * (lt.SB_S + lt.SB_M) + 2 + lt.LD_K * lt.LD_M + 1
    assert n <= 6000, f"{n} cycles, {n / 150:.2f} us from reset to lock (40 us: 6000)"


def locked_twin(spread=0.12):
    """A twin locked on an oscillator at exactly the target after the search, its edges spread
    across the reference edges."""
    t = lt.CtrlTwin()
    osc = Osc(lambda b: 1 + 0.0042 * (b - 16.3), spread=spread)
    run(t, osc, SEARCH_BOUND + 10, until=lambda x: x.preset == 0)
    assert t.preset == 0 and t.band == 16
    osc.locked = True
    n = run(t, osc, 2 * lt.LD_K * lt.LD_M, until=lambda x: x.lock)
    assert t.lock == 1
    return t, osc, n


def test_lock_after_k_windows_from_a_settled_loop():
    t, osc, n = locked_twin()
    # ACQ began one edge before the preset output fell; locked after K x M cycles there, lock one
    # output flop later
    assert n == lt.LD_K * lt.LD_M + 1


@pytest.mark.parametrize("edges", [0, 2])
def test_a_single_cycle_slip_raises_lol(edges):
    """One fb edge missing (or one extra) in lock: e leaves the pair it kept since lock."""
    t, osc, _ = locked_twin()
    run(t, osc, 1000)
    assert t.lock == 1 and t.lol == 0
    osc.k += edges - 1         # the oscillator's phase moves by one cycle and stays there
    n = run(t, osc, 20, until=lambda x: x.lol)
    assert t.lol == 1 and n <= 10        # the count pipeline, the detector and seq
    run(t, osc, 3)
    assert t.lock == 0 and t.preset == 1 and t.state == lt.PRESET


def test_lock_then_loss_of_lock_and_relock():
    t, osc, _ = locked_twin()
    assert t.band == 16 and t.lol == 0
    # the divider stops for 3 periods
    for _ in range(3):
        t.tick(0, 0, 0)
    run(t, osc, 5, until=lambda x: x.lol)
    assert t.lol == 1
    run(t, osc, 3)
    assert t.lock == 0 and t.preset == 1 and t.state == lt.PRESET
    osc.locked = False
    osc.k = 0
    osc.prev = None
    run(t, osc, SEARCH_BOUND + 10, until=lambda x: x.preset == 0)
    osc.locked = True
    run(t, osc, 3000, until=lambda x: x.lock)
    assert t.lock == 1 and t.lol == 1          # lol stays set until written


@pytest.mark.parametrize("spread", [0.0, 0.3, 0.49])
def test_lock_survives_phase_wander_under_one_cycle(spread):
    """Edges moved by up to +-spread cycles (a wander under one cycle in all): no lol."""
    t, osc, _ = locked_twin(spread)
    run(t, osc, 20 * lt.LD_M)
    assert t.lock == 1 and t.lol == 0


@pytest.mark.parametrize("ppm, locks", [(2500, False), (1000, True)])
def test_frequency_error_bound_of_lock(ppm, locks):
    """A constant frequency error above 2 / (K M) = 1953 ppm never gives lock; one below it may, and is
    then lost within 2e6 / ppm cycles of its run's start."""
    t = lt.CtrlTwin()
    osc = Osc(lambda b: 1 + 0.0042 * (b - 16.3))
    run(t, osc, SEARCH_BOUND + 10, until=lambda x: x.preset == 0)
    osc.rate = lambda b: 1 + ppm * 1e-6
    n = run(t, osc, 4 * lt.LD_K * lt.LD_M, until=lambda x: x.lock)
    assert bool(t.lock) == locks
    if locks:
        m = run(t, osc, int(2e6 / ppm) + 10, until=lambda x: x.lol)
        assert t.lol == 1 and m <= 2e6 / ppm


@pytest.mark.parametrize("hi, lo, step", [(1, 0, +1), (0, 1, -1)])
def test_drift_steps_towards_the_window(hi, lo, step):
    """hi (vtune high: oscillator slow) steps the fine code up, lo steps it down, once a hold-off."""
    t, osc, _ = locked_twin()
    f0 = t.fine
    assert f0 == lt.FINE_MID == 16
    run(t, osc, 3 * (lt.DR_HOLD + 1) + 10, hi=hi, lo=lo)
    assert t.fine == f0 + 3 * step
    assert t.lock == 1
    run(t, osc, 18 * (lt.DR_HOLD + 1), hi=hi, lo=lo)
    assert t.fine == (31 if step > 0 else 0)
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
