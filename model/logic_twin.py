"""Cycle-level twin of uvula_ctrl's control: seq, band_search, lock_det, drift, the registers' reset
values and their write rules, one call per clk_ref cycle.

It reproduces the RTL (rtl/uvula_ctrl.sv and its modules) cycle for cycle, output for output, so
that the loop model can run the logic's calibrations at the model's speed and the logic bench can
hold the two equal. Timing, as in the RTL:

  - CtrlTwin() is the state just after rst_n rises (every register at its reset value). The first
    tick is the first clk_ref rising edge after that. The clk_ref logic leaves reset at the second
    edge (its reset synchroniser), so ticks 1 and 2 change nothing.
  - tick(fb_edges, hi, lo): fb_edges is the number of clk_fb rising edges since the previous clk_ref
    edge (an fb edge at the same instant as a clk_ref edge belongs to the period that this edge
    starts); hi and lo are vtmon's outputs as sampled at this clk_ref edge. The clk_fb counter
    ignores the first two clk_fb edges after reset (its own reset synchroniser).
  - The edge count reaches the logic two edges later (fb_count's Gray counter and two flops, then a
    difference), hi and lo two edges later (two flops), and every output to the analog is a flop of
    the logic's state, one edge later again. After tick k the outputs are those that the RTL drives
    between clk_ref edges k and k + 1.
  - apb_write(addr, data) is a write whose access phase ends at the next tick's edge (returns
    pslverr, as the RTL answers it during the access phase); apb_read(addr) returns (prdata,
    pslverr) as the RTL answers a read in the access phase before the next edge.

The core, twin_step(state, fb_edges, hi, lo), is a numba function on an int64 state array, so that
a numba loop (the model's long drift run) can call it directly; CtrlTwin wraps it.

Start-up timing, as in the RTL (rtl/seq.sv, rtl/band_search.sv): the clk_ref logic leaves reset at tick
2 and OFF at tick 3; PRESET holds T_PRESET ticks, so that the band search's first trial (band 16) counts
from T_PRESET + SB_S ticks after pd's fall; each trial is SB_S settle ticks and SB_M counted ticks, five
trials, or six when every trial is fast and band 0 is counted once more (verify); the search's done and
seq's move to ACQ take 2 ticks, lock_det's run LD_K x LD_M ticks and the lock output one more. With the
loop in lock from the preset's release that is 3 + T_PRESET + W (SB_S + SB_M) + 2 + LD_K LD_M + 1 ticks
from reset to lock: 5366 (35.77 us) for W = 5 and 5886 (39.24 us) for W = 6, under the 40 us (6000
ticks) of the specification's cold start.

ICP_TABLE is the band-to-icp reset table, read from the line ICP_TABLE_RESET of rtl/regs.sv.

The fine code is FINE_W = 5 bits (0..FINE_TOP = 31, FINE_MID = 16 the middle), as uvula_ctrl's
parameter FINE_W. The lock detector's state is the run of e (fb edges less reference cycles), its
lowest and highest value (ld_e, ld_elo, ld_ehi) and the run's length (ld_run); CALCNT (last_cnt) is
the count of the band that the last search ended on.
"""
import re
from pathlib import Path

import numpy as np
from numba import njit

ROOT = Path(__file__).resolve().parents[1]
REGS_SV = ROOT / "rtl" / "regs.sv"

# Parameters of the RTL (a test compares them with the RTL's parameter defaults).
T_PRESET = 1736     # seq: preset cycles before the search (vtune's settling from the preset: seq.sv)
ACQ_WIN = 16        # seq: lock_det windows allowed for acquisition
MAX_TRIES = 3       # seq: acquisition attempts before FAIL
SB_S = 8            # band_search: settle cycles per trial (the count pipeline and the band change)
SB_M = 512          # band_search: counting window
SB_TOL = 4          # band_search: accepted |count - M|
LD_M = 256          # lock_det: window
LD_K = 4            # lock_det: windows of one run with e's span within one, for lock
DR_F = 4            # drift: filter length
DR_HOLD = 1024      # drift: hold-off after a step
FINE_W = 5          # uvula_ctrl: fine code width
FINE_MID = 1 << (FINE_W - 1)    # the middle code, 16
FINE_TOP = (1 << FINE_W) - 1    # the top code, 31
MANUAL_RW = 0x070F001F | (FINE_TOP << 8)    # MANUAL's writable bits

RATIO_MIN = 24536678    # floor(23.4 * 2^20)
RATIO_MAX = 25794970    # ceil(24.6 * 2^20)

# Sequencer states
OFF, PRESET, SEARCH, ACQ, LOCKED, FAIL = range(6)

# APB addresses
A_CTRL, A_RATIO, A_MANUAL, A_STATUS, A_CALCNT, A_ICP = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x80


def read_icp_table(path=REGS_SV):
    """The 32 codes of `localparam logic [3:0] ICP_TABLE_RESET [32] = '{...};`, band 0 first."""
    text = Path(path).read_text()
    m = re.search(r"^\s*localparam\s+logic\s+\[3:0\]\s+ICP_TABLE_RESET\s+\[32\]\s*=\s*'\{([^}]*)\}\s*;", text, re.M)
    if not m:
        raise ValueError(f"{path}: no line 'localparam logic [3:0] ICP_TABLE_RESET [32] = '{{...}};'")
    codes = [int(v, 0) for v in m.group(1).split(",")]
    if len(codes) != 32 or not all(0 <= c <= 15 for c in codes):
        raise ValueError(f"{path}: ICP_TABLE_RESET must hold 32 codes of 0..15, got {codes}")
    return codes


ICP_TABLE = read_icp_table()

# ---- state array layout
_names = """rref fb_skip g s1 s2 p hi1 hi2 lo1 lo2
enable auto_relock relock nint frac man_band man_fine man_icp man_band_en man_fine_en man_icp_en
st timer acq_cnt tries lol cal_done cal_fail
sb_st sb_band bi sb_timer sb_cnt cnt_kept kept verify sb_done sb_ok last_cnt cnt_fast fast_band any_fast
ld_timer ld_run ld_e ld_elo ld_ehi ld_locked ld_lol ld_win
fine hcnt lcnt hold sat_hi sat_lo
band_q fine_q icp_q preset_q pd_q lock_q
pw_valid pw_addr pw_data""".split()
IDX = {n: i for i, n in enumerate(_names)}
TAB0 = len(_names)          # 32 table entries follow
NSTATE = TAB0 + 32
globals().update({"I_" + n.upper(): i for n, i in IDX.items()})

REG_FIELDS = ("enable", "auto_relock", "nint", "frac", "man_band", "man_fine", "man_icp",
              "man_band_en", "man_fine_en", "man_icp_en")
RESET_REGS = {"enable": 1, "auto_relock": 1, "nint": 24, "frac": 314573, "man_band": 16, "man_fine": FINE_MID,
              "man_icp": 3, "man_band_en": 0, "man_fine_en": 0, "man_icp_en": 0}


def new_state(regs=None):
    """State array at reset; regs (a dict of REG_FIELDS and/or 'icp_table') overrides register values
    as if they had been written before the start."""
    s = np.zeros(NSTATE, dtype=np.int64)
    s[I_RREF] = 2
    s[I_FB_SKIP] = 2
    for k, v in RESET_REGS.items():
        s[IDX[k]] = v
    s[TAB0:TAB0 + 32] = ICP_TABLE
    s[I_SB_BAND] = 16
    s[I_BI] = 4
    s[I_FINE] = FINE_MID
    s[I_HOLD] = DR_HOLD - 1
    s[I_BAND_Q] = 16
    s[I_FINE_Q] = FINE_MID
    s[I_ICP_Q] = 3
    s[I_PRESET_Q] = 1
    s[I_PD_Q] = 1
    if regs:
        for k, v in regs.items():
            if k == "icp_table":
                if len(v) != 32:
                    raise ValueError("icp_table needs 32 codes")
                s[TAB0:TAB0 + 32] = [int(c) & 15 for c in v]
            elif k in RESET_REGS:
                s[IDX[k]] = int(v)
            else:
                raise KeyError(f"unknown register field {k!r}; fields: {REG_FIELDS + ('icp_table',)}")
    return s


@njit(cache=False)
def write_refused(addr, data):
    """(known, refused) for a write of data at addr, by the register block's rules."""
    if (addr >> 7) == 1 and (addr & 3) == 0:
        return True, (data >> 4) != 0
    if addr == A_CTRL:
        return True, (data >> 3) != 0
    if addr == A_RATIO:
        v = data & 0x1FFFFFF
        return True, (data >> 25) != 0 or v < RATIO_MIN or v > RATIO_MAX
    if addr == A_MANUAL:
        return True, (data & ~MANUAL_RW & 0xFFFFFFFF) != 0
    if addr == A_STATUS:
        return True, (data & ~0x32 & 0xFFFFFFFF) != 0
    if addr == A_CALCNT:
        return True, True
    return False, False


@njit(cache=False)
def twin_step(s, fb_edges, hi, lo):
    """One clk_ref rising edge of uvula_ctrl (see the module docstring). Updates s in place."""
    # clk_fb domain: the counter ignores the first two edges after reset, then counts modulo 16.
    n = fb_edges
    if s[I_FB_SKIP] > 0:
        k = min(n, s[I_FB_SKIP])
        s[I_FB_SKIP] -= k
        n -= k
    g_new = (s[I_G] + n) & 15
    s[I_G] = g_new
    if s[I_RREF] > 0:           # clk_ref logic still in reset (its synchroniser)
        s[I_RREF] -= 1
        s[I_PW_VALID] = 0
        return

    # ---- current values
    delta = (s[I_S2] - s[I_P]) & 15
    hi_s = s[I_HI2]
    lo_s = s[I_LO2]
    enable = s[I_ENABLE]
    auto_relock = s[I_AUTO_RELOCK]
    relock = s[I_RELOCK]
    man_band_en = s[I_MAN_BAND_EN]
    man_fine_en = s[I_MAN_FINE_EN]
    st = s[I_ST]
    timer = s[I_TIMER]

    # pending APB write, taking effect at this edge
    wr = s[I_PW_VALID]
    wa = s[I_PW_ADDR]
    wd = s[I_PW_DATA]
    clr_lol = wr == 1 and wa == A_STATUS and (wd >> 1) & 1 == 1
    clr_hi = wr == 1 and wa == A_STATUS and (wd >> 4) & 1 == 1
    clr_lo = wr == 1 and wa == A_STATUS and (wd >> 5) & 1 == 1

    # ---- seq (combinational outputs from the current state)
    sb_start = enable == 1 and relock == 0 and st == PRESET and timer == T_PRESET - 1 and man_band_en == 0
    sb_run = st == SEARCH
    ld_en = st == ACQ or st == LOCKED
    fine_mid = st == OFF or st == PRESET or st == SEARCH
    lol_set = enable == 1 and relock == 0 and st == LOCKED and s[I_LD_LOL] == 1
    dr_en = st == LOCKED and man_fine_en == 0

    n_st = st
    n_timer = timer
    n_acq = s[I_ACQ_CNT]
    n_tries = s[I_TRIES]
    n_cal_done = s[I_CAL_DONE]
    n_cal_fail = s[I_CAL_FAIL]
    n_lol = 1 if (lol_set or (s[I_LOL] == 1 and not clr_lol)) else 0
    if enable == 0:
        n_st = OFF
    elif relock == 1:
        n_st = PRESET
        n_timer = 0
        n_tries = 0
    elif st == OFF:
        n_st = PRESET
        n_timer = 0
        n_tries = 0
    elif st == PRESET:
        if timer == T_PRESET - 1:
            if man_band_en == 1:
                n_st = ACQ
                n_acq = 0
            else:
                n_st = SEARCH
                n_cal_done = 0
                n_cal_fail = 0
        else:
            n_timer = timer + 1
    elif st == SEARCH:
        if s[I_SB_DONE] == 1:
            if s[I_SB_OK] == 1:
                n_st = ACQ
                n_acq = 0
                n_cal_done = 1
            else:
                n_st = FAIL
                n_cal_fail = 1
    elif st == ACQ:
        if s[I_LD_LOCKED] == 1:
            n_st = LOCKED
            n_tries = 0
        elif s[I_LD_WIN] == 1:
            if s[I_ACQ_CNT] != ACQ_WIN - 1:
                n_acq = s[I_ACQ_CNT] + 1
            elif s[I_TRIES] == MAX_TRIES - 1:
                n_st = FAIL
                n_cal_fail = 1
            else:
                n_tries = s[I_TRIES] + 1
                n_st = PRESET
                n_timer = 0
    elif st == LOCKED:
        if s[I_LD_LOL] == 1:
            if auto_relock == 1:
                n_st = PRESET
                n_timer = 0
            else:
                n_st = ACQ
                n_acq = 0
    elif st == FAIL:
        pass
    else:
        n_st = OFF

    # ---- band_search
    sb_st = s[I_SB_ST]
    n_sb_st = sb_st
    n_sb_band = s[I_SB_BAND]
    n_bi = s[I_BI]
    n_sb_timer = s[I_SB_TIMER]
    n_sb_cnt = s[I_SB_CNT]
    n_kept_cnt = s[I_CNT_KEPT]
    n_kept = s[I_KEPT]
    n_verify = s[I_VERIFY]
    n_sb_done = s[I_SB_DONE]
    n_sb_ok = s[I_SB_OK]
    n_last = s[I_LAST_CNT]
    n_cnt_fast = s[I_CNT_FAST]
    n_fast_band = s[I_FAST_BAND]
    n_any_fast = s[I_ANY_FAST]
    if sb_start:
        n_sb_st = 1
        n_sb_band = 16
        n_bi = 4
        n_sb_timer = 0
        n_sb_cnt = 0
        n_kept = 0
        n_any_fast = 0
        n_verify = 0
        n_sb_done = 0
        n_sb_ok = 0
    elif not sb_run:
        n_sb_st = 0
        n_sb_done = 0
    else:
        n_sb_done = 0
        if sb_st == 1:
            if s[I_SB_TIMER] == SB_S - 1:
                n_sb_st = 2
                n_sb_timer = 0
                n_sb_cnt = 0
            else:
                n_sb_timer = s[I_SB_TIMER] + 1
        elif sb_st == 2:
            c = (s[I_SB_CNT] + delta) & 0x1FFF
            if s[I_SB_TIMER] != SB_M - 1:
                n_sb_timer = s[I_SB_TIMER] + 1
                n_sb_cnt = c
            else:
                n_sb_timer = 0
                if s[I_VERIFY] == 1:
                    # band 0 counted once more; band 1 was the last trial, judged fast
                    cf = s[I_CNT_FAST]
                    if abs(cf - SB_M) < abs(c - SB_M):
                        n_sb_band = s[I_FAST_BAND]
                        n_last = cf
                    else:
                        n_last = c
                    n_sb_ok = 1 if abs(n_last - SB_M) <= SB_TOL else 0
                    n_sb_done = 1
                    n_sb_st = 0
                else:
                    code = s[I_SB_BAND]
                    bi = s[I_BI]
                    kept_n = s[I_KEPT]
                    ck = s[I_CNT_KEPT]
                    fast_n = s[I_ANY_FAST]
                    cf = s[I_CNT_FAST]
                    fb = s[I_FAST_BAND]
                    if c > SB_M:
                        code &= ~(1 << bi)
                        fast_n = 1
                        cf = c
                        fb = s[I_SB_BAND]
                    else:
                        kept_n = 1
                        ck = c
                    n_kept = kept_n
                    n_kept_cnt = ck
                    n_any_fast = fast_n
                    n_cnt_fast = cf
                    n_fast_band = fb
                    if bi != 0:
                        code |= 1 << (bi - 1)
                        n_bi = bi - 1
                        n_sb_st = 1
                    elif kept_n == 1:
                        # nearest band: b (code, count ck) or b + 1 (fb, count cf); a tie keeps b
                        if fast_n == 1 and abs(cf - SB_M) < abs(ck - SB_M):
                            code = fb
                            n_last = cf
                        else:
                            n_last = ck
                        n_sb_ok = 1 if abs(n_last - SB_M) <= SB_TOL else 0
                        n_sb_done = 1
                        n_sb_st = 0
                    else:
                        n_verify = 1
                        n_sb_st = 1
                    n_sb_band = code

    # ---- lock_det: the run of e = fb edges less reference cycles
    n_ld_timer = s[I_LD_TIMER]
    n_ld_run = s[I_LD_RUN]
    n_ld_e = s[I_LD_E]
    n_ld_elo = s[I_LD_ELO]
    n_ld_ehi = s[I_LD_EHI]
    n_locked = s[I_LD_LOCKED]
    n_ld_lol = s[I_LD_LOL]
    n_ld_win = s[I_LD_WIN]
    if not ld_en:
        n_ld_timer = 0
        n_ld_run = 0
        n_ld_e = 0
        n_ld_elo = 0
        n_ld_ehi = 0
        n_locked = 0
        n_ld_lol = 0
        n_ld_win = 0
    else:
        if s[I_LD_TIMER] == LD_M - 1:
            n_ld_timer = 0
            n_ld_win = 1
        else:
            n_ld_timer = s[I_LD_TIMER] + 1
            n_ld_win = 0
        e_n = s[I_LD_E] + delta - 1
        lo_n = min(s[I_LD_ELO], e_n)
        hi_n = max(s[I_LD_EHI], e_n)
        if hi_n - lo_n >= 2:                # a slip: the run restarts
            n_ld_e = 0
            n_ld_elo = 0
            n_ld_ehi = 0
            n_ld_run = 0
            n_ld_lol = s[I_LD_LOCKED]
            n_locked = 0
        else:
            n_ld_e = e_n
            n_ld_elo = lo_n
            n_ld_ehi = hi_n
            n_ld_lol = 0
            if s[I_LD_RUN] == LD_M * LD_K - 1:
                n_locked = 1
            else:
                n_ld_run = s[I_LD_RUN] + 1

    # ---- drift
    fine = s[I_FINE]
    hcnt = s[I_HCNT]
    lcnt = s[I_LCNT]
    hold = s[I_HOLD]
    set_hi = dr_en and hold == 0 and hcnt == DR_F and fine == FINE_TOP
    set_lo = dr_en and hold == 0 and hcnt != DR_F and lcnt == DR_F and fine == 0
    n_sat_hi = 1 if (set_hi or (s[I_SAT_HI] == 1 and not clr_hi)) else 0
    n_sat_lo = 1 if (set_lo or (s[I_SAT_LO] == 1 and not clr_lo)) else 0
    n_fine = fine
    n_hold = hold
    if not dr_en:
        n_hcnt = 0
        n_lcnt = 0
        n_hold = DR_HOLD - 1
        if fine_mid:
            n_fine = FINE_MID
    else:
        n_hcnt = (hcnt if hcnt == DR_F else hcnt + 1) if hi_s == 1 else 0
        n_lcnt = (lcnt if lcnt == DR_F else lcnt + 1) if lo_s == 1 else 0
        if hold != 0:
            n_hold = hold - 1
        elif hcnt == DR_F:
            if fine != FINE_TOP:
                n_fine = fine + 1
                n_hold = DR_HOLD - 1
        elif lcnt == DR_F:
            if fine != 0:
                n_fine = fine - 1
                n_hold = DR_HOLD - 1

    # ---- output flops (from the current state)
    n_band_q = s[I_MAN_BAND] if man_band_en == 1 else s[I_SB_BAND]
    n_fine_q = s[I_MAN_FINE] if man_fine_en == 1 else fine
    n_icp_q = s[I_MAN_ICP] if s[I_MAN_ICP_EN] == 1 else s[TAB0 + s[I_BAND_Q]]
    n_preset_q = 0 if (st == ACQ or st == LOCKED) else 1
    n_pd_q = 1 if st == OFF else 0
    n_lock_q = 1 if st == LOCKED else 0

    # ---- commit
    # fb_count's clk_ref side: p <= s2, s2 <= s1, s1 <= the count (binary here, Gray in the RTL)
    s[I_P] = s[I_S2]
    s[I_S2] = s[I_S1]
    s[I_S1] = g_new
    s[I_HI2] = s[I_HI1]
    s[I_HI1] = hi
    s[I_LO2] = s[I_LO1]
    s[I_LO1] = lo

    s[I_ST] = n_st
    s[I_TIMER] = n_timer
    s[I_ACQ_CNT] = n_acq
    s[I_TRIES] = n_tries
    s[I_LOL] = n_lol
    s[I_CAL_DONE] = n_cal_done
    s[I_CAL_FAIL] = n_cal_fail

    s[I_SB_ST] = n_sb_st
    s[I_SB_BAND] = n_sb_band
    s[I_BI] = n_bi
    s[I_SB_TIMER] = n_sb_timer
    s[I_SB_CNT] = n_sb_cnt
    s[I_CNT_KEPT] = n_kept_cnt
    s[I_KEPT] = n_kept
    s[I_VERIFY] = n_verify
    s[I_SB_DONE] = n_sb_done
    s[I_SB_OK] = n_sb_ok
    s[I_LAST_CNT] = n_last
    s[I_CNT_FAST] = n_cnt_fast
    s[I_FAST_BAND] = n_fast_band
    s[I_ANY_FAST] = n_any_fast

    s[I_LD_TIMER] = n_ld_timer
    s[I_LD_RUN] = n_ld_run
    s[I_LD_E] = n_ld_e
    s[I_LD_ELO] = n_ld_elo
    s[I_LD_EHI] = n_ld_ehi
    s[I_LD_LOCKED] = n_locked
    s[I_LD_LOL] = n_ld_lol
    s[I_LD_WIN] = n_ld_win

    s[I_FINE] = n_fine
    s[I_HCNT] = n_hcnt
    s[I_LCNT] = n_lcnt
    s[I_HOLD] = n_hold
    s[I_SAT_HI] = n_sat_hi
    s[I_SAT_LO] = n_sat_lo

    s[I_BAND_Q] = n_band_q
    s[I_FINE_Q] = n_fine_q
    s[I_ICP_Q] = n_icp_q
    s[I_PRESET_Q] = n_preset_q
    s[I_PD_Q] = n_pd_q
    s[I_LOCK_Q] = n_lock_q

    # registers: the relock pulse, then the write itself
    s[I_RELOCK] = 1 if (wr == 1 and wa == A_CTRL and (wd >> 1) & 1 == 1) else 0
    if wr == 1:
        if (wa >> 7) == 1 and (wa & 3) == 0:
            s[TAB0 + ((wa >> 2) & 31)] = wd & 15
        elif wa == A_CTRL:
            s[I_ENABLE] = wd & 1
            s[I_AUTO_RELOCK] = (wd >> 2) & 1
        elif wa == A_RATIO:
            s[I_NINT] = (wd >> 20) & 31
            s[I_FRAC] = wd & 0xFFFFF
        elif wa == A_MANUAL:
            s[I_MAN_BAND] = wd & 31
            s[I_MAN_FINE] = (wd >> 8) & FINE_TOP
            s[I_MAN_ICP] = (wd >> 16) & 15
            s[I_MAN_BAND_EN] = (wd >> 24) & 1
            s[I_MAN_FINE_EN] = (wd >> 25) & 1
            s[I_MAN_ICP_EN] = (wd >> 26) & 1
    s[I_PW_VALID] = 0


class CtrlTwin:
    """uvula_ctrl's control, cycle for cycle. t = CtrlTwin(regs=None); o = t.tick(fb_edges, hi, lo);
    o.band, o.fine, o.icp, o.preset, o.pd, o.lock, o.lol, o.cal_fail, o.cal_done (o is t)."""

    OUTPUTS = ("band", "fine", "icp", "preset", "pd", "lock", "lol", "cal_fail", "cal_done")

    def __init__(self, regs=None):
        self.s = new_state(regs)

    def tick(self, fb_edges, hi, lo):
        twin_step(self.s, int(fb_edges), int(bool(hi)), int(bool(lo)))
        return self

    # outputs after the last tick
    band = property(lambda self: int(self.s[I_BAND_Q]))
    fine = property(lambda self: int(self.s[I_FINE_Q]))
    icp = property(lambda self: int(self.s[I_ICP_Q]))
    preset = property(lambda self: int(self.s[I_PRESET_Q]))
    pd = property(lambda self: int(self.s[I_PD_Q]))
    lock = property(lambda self: int(self.s[I_LOCK_Q]))
    lol = property(lambda self: int(self.s[I_LOL]))
    cal_fail = property(lambda self: int(self.s[I_CAL_FAIL]))
    cal_done = property(lambda self: int(self.s[I_CAL_DONE]))
    state = property(lambda self: int(self.s[I_ST]))
    sat_hi = property(lambda self: int(self.s[I_SAT_HI]))
    sat_lo = property(lambda self: int(self.s[I_SAT_LO]))

    def outputs(self):
        s = self.s
        return (int(s[I_BAND_Q]), int(s[I_FINE_Q]), int(s[I_ICP_Q]), int(s[I_PRESET_Q]), int(s[I_PD_Q]),
                int(s[I_LOCK_Q]), int(s[I_LOL]), int(s[I_CAL_FAIL]), int(s[I_CAL_DONE]))

    @property
    def regs(self):
        d = {k: int(self.s[IDX[k]]) for k in REG_FIELDS}
        d["icp_table"] = [int(v) for v in self.s[TAB0:TAB0 + 32]]
        return d

    def apb_write(self, addr, data):
        """A write whose access phase ends at the next tick. Returns pslverr (1 = refused)."""
        known, refused = write_refused(int(addr), int(data) & 0xFFFFFFFF)
        if not known or refused:
            return 1
        self.s[I_PW_VALID] = 1
        self.s[I_PW_ADDR] = int(addr)
        self.s[I_PW_DATA] = int(data) & 0xFFFFFFFF
        return 0

    def apb_read(self, addr):
        """(prdata, pslverr) of a read in the access phase before the next tick."""
        s = self.s
        addr = int(addr)
        if (addr >> 7) == 1 and (addr & 3) == 0:
            return int(s[TAB0 + ((addr >> 2) & 31)]), 0
        if addr == A_CTRL:
            return int(s[I_ENABLE] | (s[I_AUTO_RELOCK] << 2)), 0
        if addr == A_RATIO:
            return int((s[I_NINT] << 20) | s[I_FRAC]), 0
        if addr == A_MANUAL:
            return int(s[I_MAN_BAND] | (s[I_MAN_FINE] << 8) | (s[I_MAN_ICP] << 16) | (s[I_MAN_BAND_EN] << 24)
                       | (s[I_MAN_FINE_EN] << 25) | (s[I_MAN_ICP_EN] << 26)), 0
        if addr == A_STATUS:
            return int(s[I_LOCK_Q] | (s[I_LOL] << 1) | (s[I_CAL_FAIL] << 2) | (s[I_CAL_DONE] << 3)
                       | (s[I_SAT_HI] << 4) | (s[I_SAT_LO] << 5) | (s[I_ST] << 8) | (s[I_BAND_Q] << 16)
                       | (s[I_FINE_Q] << 24)), 0
        if addr == A_CALCNT:
            return int(s[I_LAST_CNT]), 0
        return 0, 1
