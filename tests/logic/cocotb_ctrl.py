"""cocotb cases of the logic bench (benches/logic.py runs them in Icarus on uvula_ctrl).

Each case resets the logic, closes its loops around the edge-by-edge loop model (model/pll_model.py,
LoopModel, with the block parameters of tests/cases/model_typical.json, and one cold start with the fast
corner's, tests/cases/model_fast.json) and runs the logic's twin
(model/logic_twin.py) beside it on the same inputs. One coroutine drives every input, so the order
of events is fixed:

  - clk_ref: period P = 6666 ps (the bench's clock; the model keeps its own 150 MHz time).
  - Each reference period, right after the clk_ref edge, the bench reads the logic's outputs and
    compares them with the twin's after the same edge (every differing cycle is a failure), hands the
    codes to the model, steps the model by one reference period, and places the model's clk_fb rising
    edges at the same fraction of the bench's period (kept 2 ps away from a clk_ref edge), and the
    model's hi and lo on the pins for the next edge. The twin's next tick gets the same edge count and
    the same hi and lo.
  - APB transfers: setup in one period, access in the next; prdata and pslverr are read in the
    middle of the access period and compared with the twin's and with the expected values.
  - Every clk_fb rising edge, the bench reads ratio (and the fb-side copy of N and the fb reset)
    just before the edge; after the case the ratio sequence is checked against a MASH 1-1-1
    computed here, edge for edge.

The logic's fine code is FINE_W = 5 bits (middle 16); the model's fine bank is its block table
(vco.fine_hz, pll_model.N_FINE codes, middle vco.fine_mid). The bench hands the model the logic's code
as the same offset from the middle (model code = fine - 16 + fine_mid), which is the logic's code
itself once the model's table has 32 codes with 16 the middle; a code outside the model's table
stops the case (no clipping).

Results go to the JSON file named by LOGIC_RESULTS: for each case, its failures and notes.
"""
import copy
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(ROOT))

from model import logic_twin as lt          # noqa: E402
from model import pll_model                 # noqa: E402
from model.pll_model import LoopModel       # noqa: E402

P = 6666            # bench clk_ref period, ps
HALF = P // 2
FREF = 150e6
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
PARAMS = json.loads(Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests/cases/model_typical.json")).read_text())
FAST_PARAMS = json.loads(Path(os.environ.get("LOGIC_FAST_PARAMS", ROOT / "tests/cases/model_fast.json")).read_text())
ONLY = [c for c in os.environ.get("LOGIC_CASES", "").split(",") if c]

OUT_SIGS = ("band", "fine", "icp", "preset", "pd", "lock", "lol", "cal_fail", "cal_done")
W = 20


def model_fine(fine, params):
    """The model's fine code for the logic's: the same offset from the middle code."""
    mid = pll_model.as_params(params).vco.fine_mid
    code = int(fine) - lt.FINE_MID + mid
    if not 0 <= code < pll_model.N_FINE:
        raise ValueError(f"the logic's fine code {fine} (offset {int(fine) - lt.FINE_MID} from {lt.FINE_MID}) is "
                         f"outside the model's fine table (codes 0..{pll_model.N_FINE - 1}, middle {mid})")
    return code


def frac_of(n):
    """(nint, frac) for ratio n: frac = round((n - nint) 2^20)."""
    nint = int(math.floor(n))
    return nint, int(round((n - nint) * 2**W))


def ratio_word(nint, frac):
    return (nint << 20) | frac


def mash_check(records):
    """records: (rst_fb_n, nint_fb, frac_fb, ratio) read just before each clk_fb rising edge.
    Returns the number of edges whose ratio differs from a MASH 1-1-1 computed from the same inputs."""
    m = 1 << W
    r1 = r2 = r3 = 0
    c1d = [0, 0]
    c2d = [0, 0]
    c3d = [0, 0]
    dn = 0
    expect = None          # ratio expected before the next edge
    bad = 0
    for rst, nint, frac, ratio in records:
        if expect is not None and ratio != expect:
            bad += 1
        if not rst:
            r1 = r2 = r3 = 0
            c1d, c2d, c3d = [0, 0], [0, 0], [0, 0]
            dn = 0
            expect = None
            continue
        n = nint + dn
        expect = min(max(n, 20), 29) - 16
        s1, s2, s3 = frac + r1, r1 + r2, r2 + r3
        c1, c2, c3 = s1 >> W, s2 >> W, s3 >> W
        dn = c1d[1] + (c2d[0] - c2d[1]) + (c3 - 2 * c3d[0] + c3d[1])
        r1, r2, r3 = s1 % m, s2 % m, s3 % m
        c1d = [c1, c1d[0]]
        c2d = [c2, c2d[0]]
        c3d = [c3, c3d[0]]
    return bad


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.fail = 0
        self.notes = []
        self.mismatch_cycles = 0
        self.h = {s: getattr(dut, s) for s in OUT_SIGS}
        self.fb_carry = []          # clk_fb writes (time after the period start, value) past the period
        self.apb_queue = []
        self.apb_phase = None
        self.apb_log = []
        self.ratio_log = []
        self.cycle = 0
        self.fb_next = 0
        self.hi_next = 0
        self.lo_next = 0
        self.model = None
        self.fb_dead = False
        self.temp_fn = None
        self.t_prev = None
        self.fb_drop = 0            # clk_fb rising edges to withhold from the logic (a slip)
        self.params = PARAMS

    def check(self, ok, what):
        if not ok:
            self.fail += 1
            self.notes.append(what)
            self.dut._log.error(f"{self.name}: {what}")
        return ok

    def read(self, sig):
        v = sig.value
        try:
            return int(v)
        except ValueError:
            return None

    async def reset(self, regs=None, params=None, n=24.3):
        """rst_n low for 4 periods with clk_ref running and clk_fb idle, released mid-period."""
        d = self.dut
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.hi.value = 0
        d.lo.value = 0
        d.clk_fb.value = 0
        d.rst_n.value = 0
        for _ in range(4):
            d.clk_ref.value = 1
            await Timer(HALF, unit="ps")
            d.clk_ref.value = 0
            await Timer(P - HALF, unit="ps")
        await Timer(10, unit="ps")
        d.rst_n.value = 1
        await Timer(P - 10, unit="ps")
        self.twin = lt.CtrlTwin(regs)
        nint, frac = frac_of(n)
        self.params = params or PARAMS
        self.model = LoopModel(self.params, nint=nint, frac=frac, w=W)
        self.t_prev = None
        self.fb_next = self.hi_next = self.lo_next = 0
        self.fb_carry = []

    def apb(self, op, addr, data=0, expect_err=None, expect_data=None):
        self.apb_queue.append((op, addr, data, expect_err, expect_data))

    async def run(self, ncyc, until=None):
        """Advance ncyc reference periods (or until until(self) is true); returns the cycles run."""
        d = self.dut
        for k in range(ncyc):
            # ---- the clk_ref edge
            d.clk_ref.value = 1
            events = sorted(self.fb_carry)
            self.fb_carry = []
            t = 0
            # twin: this edge, with the inputs of the period just ended
            self.twin.tick(self.fb_next, self.hi_next, self.lo_next)
            await Timer(1, unit="ps")
            t = 1
            self.cycle += 1
            got = tuple(self.read(self.h[s]) for s in OUT_SIGS)
            want = self.twin.outputs()
            if got != want:
                self.mismatch_cycles += 1
                if self.mismatch_cycles <= 3:
                    diff = {s: (g, w) for s, g, w in zip(OUT_SIGS, got, want) if g != w}
                    self.notes.append(f"cycle {self.cycle}: RTL differs from twin (rtl, twin) {diff}")
                    d._log.error(f"{self.name}: cycle {self.cycle}: RTL differs from twin {diff}")
            # ---- APB: drive this period's phase
            access = None
            if self.apb_phase is not None:
                op, addr, data, e_err, e_data = self.apb_phase
                d.penable.value = 1
                access = self.apb_phase
                self.apb_phase = None
            elif self.apb_queue:
                self.apb_phase = self.apb_queue.pop(0)
                op, addr, data, _, _ = self.apb_phase
                d.psel.value = 1
                d.penable.value = 0
                d.pwrite.value = 1 if op == "w" else 0
                d.paddr.value = addr
                d.pwdata.value = data if op == "w" else 0
            else:
                d.psel.value = 0
                d.penable.value = 0
            # ---- the model: one reference period with the codes driven now
            o = self.twin
            m = self.model
            if self.temp_fn is not None:
                m.set_temp(self.temp_fn(self.cycle))
            m.set_codes(got[0] if got[0] is not None else 16,
                        model_fine(got[1] if got[1] is not None else lt.FINE_MID, self.params),
                        got[2] if got[2] is not None else 3, got[3] if got[3] is not None else 1,
                        got[4] if got[4] is not None else 1)
            r = m.step()
            tref = r["ref_time_s"]
            t0 = self.t_prev if self.t_prev is not None else tref - 1 / FREF
            tm = tref - t0
            self.t_prev = tref
            rises = []
            if not self.fb_dead:
                for tf in r["fb_times_s"]:
                    off = (tf - t0) / tm
                    if not (-1e-9 <= off < 1 + 1e-9):
                        raise RuntimeError(f"model fb edge at {tf} outside its period [{t0}, {tref})")
                    rises.append(min(max(int(round(off * P)), 2), P - 3))
            rises.sort()
            while self.fb_drop > 0 and rises:       # withheld edges: the logic sees one edge fewer
                rises.pop(0)
                self.fb_drop -= 1
            for i, tr in enumerate(rises):
                gap = (rises[i + 1] - tr) if i + 1 < len(rises) else P
                width = max(1, min(1500, gap // 2))
                events.append((tr, 1))
                events.append((tr + width, 0))
            self.fb_next = len(rises)
            self.hi_next = int(bool(r["hi"]))
            self.lo_next = int(bool(r["lo"]))
            self.vtune = r["vtune_v"]
            d.hi.value = self.hi_next
            d.lo.value = self.lo_next
            events.append((HALF, "half"))
            events.sort(key=lambda e: (e[0], 0 if e[1] == "half" else 1))
            for te, val in events:
                if te >= P:
                    self.fb_carry.append((te - P, val))
                    continue
                if te > t:
                    await Timer(te - t, unit="ps")
                    t = te
                if val == "half":
                    d.clk_ref.value = 0
                    if access is not None:
                        self.apb_check(access)
                        access = None
                else:
                    if val == 1:
                        self.ratio_log.append((self.read(d.u_ratio.rst_fb_n), self.read(d.u_ratio.nint_fb),
                                               self.read(d.u_ratio.frac_fb), self.read(d.ratio)))
                    d.clk_fb.value = val
            await Timer(P - t, unit="ps")
            if until is not None and until(self):
                return k + 1
        return ncyc

    def apb_check(self, access):
        op, addr, data, e_err, e_data = access
        err = self.read(self.dut.pslverr)
        rd = self.read(self.dut.prdata)
        rdy = self.read(self.dut.pready)
        self.check(rdy == 1, f"pready {rdy} at {op} 0x{addr:02x}")
        if op == "w":
            terr = self.twin.apb_write(addr, data)
            tdata = 0
        else:
            tdata, terr = self.twin.apb_read(addr)
        self.check(err == terr and rd == tdata,
                   f"APB {op} 0x{addr:02x} 0x{data:08x}: RTL (err {err}, data {rd}) twin (err {terr}, data {tdata})")
        if e_err is not None:
            self.check(err == e_err, f"APB {op} 0x{addr:02x} 0x{data:08x}: pslverr {err}, expected {e_err}")
        if e_data is not None:
            self.check(rd == e_data, f"APB read 0x{addr:02x}: 0x{rd if rd is not None else -1:x}, expected 0x{e_data:x}")
        self.apb_log.append((op, addr, data, err, rd))

    async def apb_drain(self):
        await self.run(2 * len(self.apb_queue) + 3, until=lambda b: not b.apb_queue and b.apb_phase is None)
        await self.run(1)

    def finish(self):
        if self.mismatch_cycles:
            self.fail += self.mismatch_cycles
            self.notes.append(f"{self.mismatch_cycles} cycles where the RTL's outputs differ from the twin's")
        bad = mash_check(self.ratio_log)
        self.check(bad == 0, f"{bad} of {len(self.ratio_log)} clk_fb edges with a ratio that differs from the MASH")
        res = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
        res[self.name] = {"failures": self.fail, "cycles": self.cycle, "notes": self.notes[:20]}
        RESULTS.write_text(json.dumps(res, indent=1))
        self.dut._log.info(f"{self.name}: {self.fail} failures, {self.cycle} cycles")


def wanted(name):
    return not ONLY or name in ONLY


def vco_f(params, band, vtune, temp):
    """Oscillator frequency at fine_mid, as the model has it (pll_model's tuning curves; bands the
    block measurement did not run are predicted there)."""
    from model import pll_model
    p = pll_model.as_params(params)
    return float(p.vco.freq(band, p.vco.fine_mid, vtune, temp))


async def cold_start(dut, name, n, params=None):
    """Cold start at N with the block parameters PARAMS (default the bench's, PARAMS): lock within the
    specification's 40 us (6000 cycles) from reset, the band nearest the target at vmid, its count in
    CALCNT, lock kept for 1500 cycles with vtune in the window and the mean divider ratio N."""
    b = Bench(dut, name)
    if not wanted(name):
        return
    nint, frac = frac_of(n)
    await b.reset(n=n, params=params)
    pp = b.params
    await b.run(4)
    b.apb("w", lt.A_RATIO, ratio_word(nint, frac), expect_err=0)
    b.apb("r", lt.A_RATIO, expect_data=ratio_word(nint, frac), expect_err=0)
    await b.apb_drain()
    start = 0
    ran = await b.run(9000, until=lambda x: x.twin.lock == 1)
    lock_cycle = b.cycle - start
    t_lock_us = lock_cycle / FREF * 1e6
    b.notes.append(f"N = {n}: lock after {lock_cycle} cycles, {t_lock_us:.2f} us (model time) from reset")
    b.check(b.twin.lock == 1 and b.read(dut.lock) == 1, f"N = {n}: no lock within 9000 cycles")
    b.check(lock_cycle <= 6000, f"N = {n}: lock after {t_lock_us:.2f} us, over the specification's 40 us")
    band = b.read(dut.band)
    target = n * FREF
    fb = vco_f(pp, band, pp["bias"]["vmid_v"], pp["temp_c"])
    b.notes.append(f"N = {n} ({pp['corner']}, {pp['temp_c']:g} C): band {band}, {fb / 1e9:.4f} GHz at vmid for "
                   f"{target / 1e9:.4f} GHz; search {'with band 0 verified (six windows)' if b.twin.s[lt.I_VERIFY] else 'in five windows'}")
    b.check(abs(fb / target - 1) < (lt.SB_TOL + 1) / lt.SB_M,
            f"N = {n}: band {band} is {100 * (fb / target - 1):.2f}% from the target at vmid")
    # nearest band: no neighbour lies nearer the target at vmid by more than one count of the search
    for nb in (band - 1, band + 1):
        if 0 <= nb <= 31:
            fn = vco_f(pp, nb, pp["bias"]["vmid_v"], pp["temp_c"])
            b.notes.append(f"N = {n}: band {nb} at vmid {100 * (fn / target - 1):+.3f}% (band {band} "
                           f"{100 * (fb / target - 1):+.3f}%)")
            b.check(abs(fb - target) <= abs(fn - target) + target / lt.SB_M,
                    f"N = {n}: band {nb} is nearer the target at vmid than the chosen band {band}")
    cnt, _ = b.twin.apb_read(lt.A_CALCNT)
    b.notes.append(f"N = {n}: CALCNT {cnt} (the chosen band's count)")
    b.check(abs(cnt - lt.SB_M * fb / target) <= 2.5,
            f"N = {n}: CALCNT {cnt} is not the chosen band's count ({lt.SB_M * fb / target:.1f} at vmid)")
    # stays locked: 1500 more cycles, no lol, vtune inside the window
    await b.run(1500)
    b.check(b.read(dut.lock) == 1 and b.read(dut.lol) == 0, f"N = {n}: lock lost after lock")
    b.check(b.read(dut.cal_done) == 1 and b.read(dut.cal_fail) == 0, f"N = {n}: cal_done/cal_fail wrong")
    bi = pp["bias"]
    b.notes.append(f"N = {n}: vtune {b.vtune:.4f} V in lock, {1e3 * (b.vtune - bi['vmid_v']):+.1f} mV from vmid")
    b.check(bi["vtlo_v"] < b.vtune < bi["vthi_v"], f"N = {n}: vtune {b.vtune:.3f} V outside the window")
    # mean divider ratio over the last fb edges
    last = [r[3] for r in b.ratio_log[-2048:]]
    mean_n = 16 + sum(last) / len(last)
    b.check(abs(mean_n - n) < 0.01, f"N = {n}: mean divider ratio {mean_n:.4f}")
    b.finish()


@cocotb.test()
async def cold_start_n23p4(dut):
    """Cold start at the low end of the output range, N = 23.4."""
    await cold_start(dut, "cold_start_n23p4", 23.4)


@cocotb.test()
async def cold_start_n24p6(dut):
    """Cold start at the high end of the output range, N = 24.6."""
    await cold_start(dut, "cold_start_n24p6", 24.6)


@cocotb.test()
async def cold_start_fast_n23p4(dut):
    """Cold start at N = 23.4 with the fast corner's block parameters (FAST_PARAMS, at its -40 C): every
    trial of the band search counts fast there, so band 0 is counted in a sixth window (its verify)
    before the nearer of bands 0 and 1 is chosen; the slowest path of the search to lock."""
    await cold_start(dut, "cold_start_fast_n23p4", 23.4, params=FAST_PARAMS)


@cocotb.test()
async def drift_ramp(dut):
    """Two cold starts at N = 24.3, one at -40 C and one at 105 C, each followed by a ramp to the other
    end of the temperature range and back, compressed in time (LOGIC_RAMP reference cycles a leg, 16000
    by default, instead of the specification's 100 ms): no loss of lock; every fine step goes the way
    that vtmon asked (up only after hi, down only after lo); hi or lo held longer than the filter and
    the hold-off, with the code not at its end, gives a step; and the two ramps together must make the
    tracker step at least once (a run that never leaves the window has not tested it). Two starts,
    because the band search ends on the band nearest its target: a start low in the window at -40 C
    can warm to 105 C without reaching vthi, and a start high in it at 105 C can cool without reaching
    vtlo."""
    name = "drift_ramp"
    if not wanted(name):
        return
    b = Bench(dut, name)
    ramp = int(os.environ.get("LOGIC_RAMP", "16000"))
    patience = lt.DR_HOLD + lt.DR_F + 8
    total = {"up": 0, "down": 0, "wrong": 0, "missed": 0}
    for t_start, t_other in ((-40.0, 105.0), (105.0, -40.0)):
        if b.ratio_log:
            # each start's clk_fb edges against the MASH from its own reset (finish() checks the last)
            bad = mash_check(b.ratio_log)
            b.check(bad == 0, f"{bad} of {len(b.ratio_log)} clk_fb edges before the second start with a ratio that "
                              "differs from the MASH")
            b.ratio_log = []
        await b.reset(n=24.3)
        b.model.set_temp(t_start)
        await b.run(9000, until=lambda x: x.twin.lock == 1)
        b.check(b.twin.lock == 1, f"no lock at {t_start:g} C before the ramp")
        c0 = b.cycle
        span = t_other - t_start

        def temp(c, c0=c0, t_start=t_start, span=span):
            x = c - c0
            return t_start + span * x / ramp if x < ramp else t_start + span * max(0.0, 1 - (x - ramp) / ramp)

        b.temp_fn = temp
        fine_start, v_start = b.read(dut.fine), b.vtune
        band = b.read(dut.band)
        hist = []                     # (hi, lo, fine) each cycle
        steps = {"up": 0, "down": 0, "wrong": 0, "missed": 0}
        run_hi = run_lo = 0
        lol_seen = 0
        fine_other = None
        for k in range(2 * ramp):
            await b.run(1)
            f = b.read(dut.fine)
            if hist and f != hist[-1][2]:
                recent = hist[-8:]
                if f == hist[-1][2] + 1 and any(h for h, _, _ in recent):
                    steps["up"] += 1
                elif f == hist[-1][2] - 1 and any(lo for _, lo, _ in recent):
                    steps["down"] += 1
                else:
                    steps["wrong"] += 1
            stepped = bool(hist) and f != hist[-1][2]
            run_hi = 0 if (stepped or not b.hi_next) else run_hi + 1
            run_lo = 0 if (stepped or not b.lo_next) else run_lo + 1
            if (run_hi > patience and f != lt.FINE_TOP) or (run_lo > patience and f != 0):
                steps["missed"] += 1
                run_hi = run_lo = 0
            hist.append((b.hi_next, b.lo_next, f))
            hist = hist[-16:]
            lol_seen |= b.read(dut.lol)
            if k == ramp - 1:
                fine_other = f
        b.temp_fn = None
        fine_end = b.read(dut.fine)
        b.notes.append(f"from {t_start:g} C: band {band}, vtune {v_start:.3f} V in lock; fine code {fine_start} at "
                       f"{t_start:g} C, {fine_other} at {t_other:g} C, {fine_end} back at {t_start:g} C; steps {steps}; "
                       f"vtune at the end {b.vtune:.3f} V")
        b.check(lol_seen == 0 and b.read(dut.lol) == 0, f"loss of lock during the ramp from {t_start:g} C")
        b.check(b.read(dut.lock) == 1, f"not locked at the end of the ramp from {t_start:g} C")
        for key in total:
            total[key] += steps[key]
    b.check(total["wrong"] == 0, f"{total['wrong']} fine steps against vtmon's hi/lo or by more than one")
    b.check(total["missed"] == 0, f"{total['missed']} times hi or lo held with no step")
    b.check(total["up"] + total["down"] > 0, "neither ramp made the tracker step: not exercised")
    b.finish()


@cocotb.test()
async def relock(dut):
    """Lock at N = 24.3; then clk_fb stops for 40 reference periods (the logic sees the divider
    stop; the model runs on): lol, preset, band search again, lock again at the same band. Then
    lol cleared by writing one to it, and a relock command: search and lock again."""
    name = "relock"
    if not wanted(name):
        return
    b = Bench(dut, name)
    await b.reset(n=24.3)
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.twin.lock == 1, "no first lock")
    band0 = b.read(dut.band)
    await b.run(500)
    c0 = b.cycle
    b.fb_dead = True
    await b.run(40)
    b.fb_dead = False
    await b.run(2 * lt.LD_M, until=lambda x: x.twin.lol == 1)
    b.check(b.read(dut.lol) == 1 and b.read(dut.lock) == 0, "no lol after clk_fb stopped for 40 periods")
    b.notes.append(f"lol {b.cycle - c0} cycles after clk_fb stopped")
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    band1 = b.read(dut.band)
    b.check(b.read(dut.lock) == 1, "no lock after the relock")
    b.check(abs(band1 - band0) <= 1, f"band {band1} after relock, {band0} before")
    b.notes.append(f"relocked {b.cycle - c0} cycles after clk_fb stopped, band {band0} -> {band1}")
    b.check(b.read(dut.lol) == 1, "lol not sticky")
    b.apb("w", lt.A_STATUS, 0x2, expect_err=0)
    b.apb("w", lt.A_CTRL, 0x7, expect_err=0)
    await b.apb_drain()
    await b.run(3)
    b.check(b.read(dut.lol) == 0, "lol not cleared by writing 1")
    b.check(b.read(dut.lock) == 0 and b.read(dut.preset) == 1, "relock command did not restart")
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.read(dut.lock) == 1 and abs(b.read(dut.band) - band1) <= 1, "no lock after a relock command")
    b.check(b.read(dut.lol) == 0, "lol raised by a relock command")
    b.finish()


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, refused writes (unknown address, out-of-range ratio, reserved bits,
    read-only registers): pslverr and nothing changed; manual overrides and the icp table."""
    name = "registers"
    if not wanted(name):
        return
    b = Bench(dut, name)
    await b.reset(n=24.3)
    await b.run(4)
    ctrl0 = 0x5
    ratio0 = ratio_word(24, 314573)
    man0 = 16 | (lt.FINE_MID << 8) | (3 << 16)
    b.apb("r", lt.A_CTRL, expect_data=ctrl0, expect_err=0)
    b.apb("r", lt.A_RATIO, expect_data=ratio0, expect_err=0)
    b.apb("r", lt.A_MANUAL, expect_data=man0, expect_err=0)
    for band in range(32):
        b.apb("r", lt.A_ICP + 4 * band, expect_data=lt.ICP_TABLE[band], expect_err=0)
    b.apb("r", lt.A_CALCNT, expect_data=0, expect_err=0)

    def readback(exp_ctrl, exp_ratio, exp_man, exp_tab):
        b.apb("r", lt.A_CTRL, expect_data=exp_ctrl, expect_err=0)
        b.apb("r", lt.A_RATIO, expect_data=exp_ratio, expect_err=0)
        b.apb("r", lt.A_MANUAL, expect_data=exp_man, expect_err=0)
        for band in (0, 5, 16, 31):
            b.apb("r", lt.A_ICP + 4 * band, expect_data=exp_tab[band], expect_err=0)

    tab = list(lt.ICP_TABLE)
    refused = [
        ("w", 0x14, 0x1), ("w", 0x3C, 0x1), ("w", 0x40, 0x1), ("w", 0x7C, 0x3), ("w", 0x81, 0x3), ("w", 0x06, 0x0),
        ("w", lt.A_RATIO, ratio_word(*frac_of(23.39))), ("w", lt.A_RATIO, ratio_word(*frac_of(24.61))),
        ("w", lt.A_RATIO, ratio_word(22, 0)), ("w", lt.A_RATIO, ratio_word(25, 0)),
        ("w", lt.A_RATIO, (1 << 25) | ratio_word(24, 1)),
        ("w", lt.A_CTRL, 0x8 | 0x1), ("w", lt.A_MANUAL, man0 | (1 << 5)), ("w", lt.A_MANUAL, man0 | (1 << 27)),
        ("w", lt.A_MANUAL, man0 | (1 << 13)),
        ("w", lt.A_STATUS, 0x1), ("w", lt.A_STATUS, 0x100), ("w", lt.A_CALCNT, 0x0),
        ("w", lt.A_ICP + 8, 0x10), ("w", lt.A_ICP + 8, 0x80000003),
    ]
    for op, addr, data in refused:
        b.apb(op, addr, data, expect_err=1)
    b.apb("r", 0x14, expect_err=1, expect_data=0)
    b.apb("r", 0x81, expect_err=1, expect_data=0)
    b.apb("r", 0x40, expect_err=1, expect_data=0)
    readback(ctrl0, ratio0, man0, tab)
    # accepted writes at the range's ends and read-back
    lo_w = ratio_word(*frac_of(23.4))
    hi_w = ratio_word(*frac_of(24.6))
    b.apb("w", lt.A_RATIO, lo_w, expect_err=0)
    b.apb("r", lt.A_RATIO, expect_data=lo_w, expect_err=0)
    b.apb("w", lt.A_RATIO, hi_w, expect_err=0)
    b.apb("r", lt.A_RATIO, expect_data=hi_w, expect_err=0)
    b.apb("w", lt.A_RATIO, ratio0, expect_err=0)
    # codes the plant's pump table holds (the block measurement covers codes 1..7), unlike the
    # reset value 3 so that the table's effect shows
    b.apb("w", lt.A_ICP + 4 * 7, 0x5, expect_err=0)
    tab[7] = 5
    b.apb("r", lt.A_ICP + 4 * 7, expect_data=5, expect_err=0)
    await b.apb_drain()
    # lock with the plant, then manual band 7: icp follows the table (5); then manual icp
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.read(dut.lock) == 1, "no lock in the register case")
    b.apb("r", lt.A_STATUS, expect_err=0)
    man1 = 7 | (lt.FINE_MID << 8) | (3 << 16) | (1 << 24)
    b.apb("w", lt.A_MANUAL, man1, expect_err=0)
    await b.apb_drain()
    await b.run(3)
    b.check(b.read(dut.band) == 7 and b.read(dut.icp) == 5, f"manual band 7: band {b.read(dut.band)} icp {b.read(dut.icp)}")
    man2 = 7 | (19 << 8) | (6 << 16) | (7 << 24)
    b.apb("w", lt.A_MANUAL, man2, expect_err=0)
    await b.apb_drain()
    await b.run(3)
    b.check(b.read(dut.fine) == 19 and b.read(dut.icp) == 6, "manual fine 19 (bit 12 of MANUAL) and icp 6 not driven")
    # refused writes change nothing here either
    b.apb("w", lt.A_MANUAL, man2 | (1 << 31), expect_err=1)
    b.apb("w", 0x20, 0, expect_err=1)
    readback(ctrl0, ratio0, man2, tab)
    b.apb("w", lt.A_MANUAL, man0, expect_err=0)
    b.apb("w", lt.A_CTRL, 0x4, expect_err=0)         # enable off
    await b.apb_drain()
    await b.run(3)
    b.check(b.read(dut.pd) == 1 and b.read(dut.lock) == 0, "enable 0 did not power down")
    b.apb("w", lt.A_CTRL, 0x5, expect_err=0)
    await b.apb_drain()
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.read(dut.lock) == 1, "no lock after enable again")
    b.apb("r", lt.A_STATUS, expect_err=0)
    b.apb("r", lt.A_CALCNT, expect_err=0)
    await b.apb_drain()
    b.finish()


def scaled(params, k):
    p = copy.deepcopy(params)
    p["vco"]["f_hz"] = [[[f * k for f in row] for row in band] for band in p["vco"]["f_hz"]]
    return p


async def cal_fail(dut, name, k, dead=False):
    """An oscillator that cannot reach the target (frequencies scaled by k, or no clk_fb at all):
    cal_fail within the search's bound, no lock, and the sequencer stays put (never hung)."""
    if not wanted(name):
        return
    b = Bench(dut, name)
    await b.reset(params=scaled(PARAMS, k), n=24.3)
    b.fb_dead = dead
    bound = 3 + lt.T_PRESET + 6 * (lt.SB_S + lt.SB_M) + 10
    await b.run(bound, until=lambda x: x.twin.cal_fail == 1)
    b.notes.append(f"cal_fail after {b.cycle} cycles (bound {bound}), band {b.read(dut.band)}")
    b.check(b.read(dut.cal_fail) == 1, f"no cal_fail within {bound} cycles")
    await b.run(2000)
    b.check(b.read(dut.cal_fail) == 1 and b.read(dut.lock) == 0 and b.read(dut.preset) == 1
            and b.read(dut.cal_done) == 0, "after cal_fail: not held in the fail state")
    b.finish()


@cocotb.test()
async def cal_fail_slow(dut):
    """Oscillator 10% slow in every band: no band reaches the target."""
    await cal_fail(dut, "cal_fail_slow", 0.90)


@cocotb.test()
async def cal_fail_fast(dut):
    """Oscillator 10% fast in every band: the search ends at band 0, counted once more, and fails."""
    await cal_fail(dut, "cal_fail_fast", 1.10)


@cocotb.test()
async def cal_fail_no_clock(dut):
    """No clk_fb at all (oscillator not starting): counts of 0, band 31, fail."""
    await cal_fail(dut, "cal_fail_no_clock", 1.0, dead=True)


async def lock_then(b, n=24.3):
    await b.reset(n=n)
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.twin.lock == 1 and b.read(b.dut.lock) == 1, "no lock")
    await b.run(1500)
    b.check(b.read(b.dut.lock) == 1 and b.read(b.dut.lol) == 0, "lock lost before the case's event")


@cocotb.test()
async def slip_one_cycle(dut):
    """Locked at N = 24.3 with the MASH running; then exactly one clk_fb edge is withheld from the logic
    (a single cycle slip; the model runs on unaware): lol must rise within a few cycles."""
    name = "slip_one_cycle"
    if not wanted(name):
        return
    b = Bench(dut, name)
    await lock_then(b)
    s = b.twin.s
    b.notes.append(f"e seen since lock: {int(s[lt.I_LD_ELO])}..{int(s[lt.I_LD_EHI])}")
    c0 = b.cycle
    b.fb_drop = 1
    await b.run(40, until=lambda x: x.twin.lol == 1)
    b.check(b.fb_drop == 0, "the withheld edge was not withheld")
    b.check(b.read(dut.lol) == 1, "no lol after a single cycle slip")
    b.notes.append(f"lol {b.cycle - c0} cycles after the slip")
    await b.run(3)
    b.check(b.read(dut.lock) == 0 and b.read(dut.preset) == 1, "no relock after the slip")
    await b.run(9000, until=lambda x: x.twin.lock == 1)
    b.check(b.read(dut.lock) == 1, "no lock again after the slip")
    b.finish()


@cocotb.test()
async def fine_step_no_lol(dut):
    """Locked at N = 24.3 with the MASH running; then the fine code steps by one unit (manual mode, up and
    back down, each held 3000 cycles) and the drift tracker's own step once the override is off: no lol,
    lock held throughout."""
    name = "fine_step_no_lol"
    if not wanted(name):
        return
    b = Bench(dut, name)
    await lock_then(b)
    f0 = b.read(dut.fine)
    lol_seen = 0
    for code in (f0 + 1, f0):
        b.apb("w", lt.A_MANUAL, 16 | (code << 8) | (3 << 16) | (1 << 25), expect_err=0)
        await b.apb_drain()
        await b.run(3)
        b.check(b.read(dut.fine) == code, f"manual fine {code} not driven")
        for _ in range(3000):
            await b.run(1)
            lol_seen |= b.read(dut.lol) or not b.read(dut.lock)
    b.apb("w", lt.A_MANUAL, 16 | (lt.FINE_MID << 8) | (3 << 16), expect_err=0)
    await b.apb_drain()
    for _ in range(3000):
        await b.run(1)
        lol_seen |= b.read(dut.lol) or not b.read(dut.lock)
    s = b.twin.s
    b.notes.append(f"fine {f0} -> {f0 + 1} -> {f0} (manual) -> tracker {b.read(dut.fine)}; e seen since lock "
                   f"{int(s[lt.I_LD_ELO])}..{int(s[lt.I_LD_EHI])}")
    b.check(not lol_seen, "lol or lock lost on a fine-bank step")
    b.finish()
