"""Bit-exact model of the divider's MASH 1-1-1 (the SystemVerilog module mash111, W = 20) and of the
ratio register that it feeds (mash_ratio).

The modulator, clocked by the divider output fb:
    stage k adds the registered residue of stage k-1 (stage 1 adds frac) to its own residue r_k:
        s1 = frac + r1,   s2 = r1 + r2,   s3 = r2 + r3          (W-bit operands, W+1-bit sums)
        c_k = s_k >> W    (carry),   r_k <- s_k mod 2^W         (at the clock edge)
    carries realigned by a two-deep delay line, combined and registered:
        y  = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2)
        dn <- y           (dn in -3..+4; the mean of dn is frac / 2^W)
    an asynchronous reset clears r1..r3, the six carry delays and dn.

The ratio register (mash_ratio) takes NINT + dn at each fb edge (the dn standing before that edge), and
the divider's period that starts at fb edge n + 1 lasts the ratio that stood after fb edge n (the
divider's ratio latches, in the divider's own description). So, with e_0 the first fb edge after reset
and out[k] the dn that the modulator registers at edge e_k,

    length of fb period (e_n -> e_n+1) = NINT + out[n - 2]   VCO cycles   (out[-1] = out[-2] = 0).

`divide_ratios` gives that sequence; `Mash111` steps one clock at a time; `sequence` gives dn after each
of n clock edges from reset, in numba, for long runs.
"""
import numpy as np
from numba import njit

W_DEFAULT = 20


class Mash111:
    """One MASH 1-1-1 with the module's registers; clock() is one rising edge of its clock."""

    def __init__(self, frac, w=W_DEFAULT):
        if not (isinstance(w, (int, np.integer)) and 1 <= w <= 40):
            raise ValueError(f"MASH width W = {w!r}: expected an integer 1..40")
        if not (isinstance(frac, (int, np.integer)) and 0 <= frac < (1 << w)):
            raise ValueError(f"MASH fraction {frac!r}: expected an integer 0..2^{w}-1")
        self.frac, self.w = int(frac), int(w)
        self.reset()

    def reset(self):
        """Asynchronous reset: every register cleared."""
        self.r1 = self.r2 = self.r3 = 0
        self.c1d = [0, 0]
        self.c2d = [0, 0]
        self.c3d = [0, 0]
        self.dn = 0

    def clock(self):
        """One rising edge: returns dn registered at this edge."""
        w, m = self.w, (1 << self.w) - 1
        s1, s2, s3 = self.frac + self.r1, self.r1 + self.r2, self.r2 + self.r3
        c1, c2, c3 = s1 >> w, s2 >> w, s3 >> w
        y = self.c1d[1] + (self.c2d[0] - self.c2d[1]) + (c3 - 2 * self.c3d[0] + self.c3d[1])
        self.r1, self.r2, self.r3 = s1 & m, s2 & m, s3 & m
        self.c1d = [c1, self.c1d[0]]
        self.c2d = [c2, self.c2d[0]]
        self.c3d = [c3, self.c3d[0]]
        self.dn = y
        return y


@njit(cache=True)
def _sequence(frac, w, n):
    m = (1 << w) - 1
    r1 = r2 = r3 = 0
    c1a = c1b = c2a = c2b = c3a = c3b = 0
    out = np.empty(n, np.int64)
    for k in range(n):
        s1 = frac + r1
        s2 = r1 + r2
        s3 = r2 + r3
        c1 = s1 >> w
        c2 = s2 >> w
        c3 = s3 >> w
        out[k] = c1b + (c2a - c2b) + (c3 - 2 * c3a + c3b)
        r1 = s1 & m
        r2 = s2 & m
        r3 = s3 & m
        c1b = c1a
        c1a = c1
        c2b = c2a
        c2a = c2
        c3b = c3a
        c3a = c3
    return out


def sequence(frac, w=W_DEFAULT, n=1000):
    """dn registered at each of the first n clock edges after reset (dn before the first edge is 0)."""
    Mash111(frac, w)                        # validates frac and w
    if n < 0:
        raise ValueError("n must be >= 0")
    return _sequence(np.int64(frac), np.int64(w), np.int64(n))


def divide_ratios(nint, frac, w=W_DEFAULT, n=1000):
    """Length in VCO cycles of fb periods 0..n-1 (period k: fb edge e_k to e_k+1) from reset."""
    dn = sequence(frac, w, max(n - 2, 0))
    ratios = np.full(n, int(nint), np.int64)
    ratios[2:] += dn[:max(n - 2, 0)]
    return ratios
