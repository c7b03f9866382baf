"""Loop-filter design of UVULA-TICK from the measured oscillator gain and pump current.

The loop is a type-II, third-order charge-pump PLL. The pump (current Icp, A) drives the passive
filter of the lpf cell:

    in --+-- C1 --- vss          (ripple capacitor)
         +-- R1 -- C2 --- vss    (integrating capacitor and stabilising zero)
         +-- R3 --+-- vtune      (extra pole against reference ripple)
                  C3 --- vss

Its transimpedance Z(s) = vtune / Icp sets the open loop

    G(s) = (Icp / 2 pi) * Z(s) * Kvco / (N * s)   [Icp / 2 pi in A/rad: the detector and pump gain;
                                                   Kvco in rad/s/V; phase at the detector]

and the closed loop H(s) = N G / (1 + G) from reference phase to output phase. The design places
the zero wz = 1/(R1 C2) a factor `a` below the crossover wc and the pole of C1 with R1 the same
factor above it, which puts the peak of the phase at wc; the R3-C3 pole sits a factor `b` above
wc. C2 then follows from |G(j wc)| = 1. The crossover is searched so that the closed-loop -3 dB
bandwidth is the specification's 1.5 MHz. This module evaluates the transfer functions exactly
(all five elements, C3 loading included), so the bandwidth and phase margin it reports are those
of the drawn network, not of the approximations used to place it.

In the loop the filter's two nodes carry more than its own capacitors: the pump's output and its
wire on `in`, the varactor, the window monitor's input and vtune's wire on vtune, each a capacitance
to ground at the loop's frequencies. with_loads() adds them (to C1 and to C3), so that the same
G(s) is that of the filter as the loop loads it.
"""
import math
import sys

import numpy as np


def impedance(s, r1, c1, c2, r3, c3):
    """vtune / Icp of the lpf network at complex frequency s (rad/s)."""
    z_zero = r1 + 1 / (s * c2)
    z_c1 = 1 / (s * c1)
    z_tail = r3 + 1 / (s * c3)                 # R3 then C3 to ground, seen from the pump node
    z_node = 1 / (1 / z_c1 + 1 / z_zero + 1 / z_tail)
    return z_node * (1 / (s * c3)) / z_tail    # divider R3 - C3 to vtune


def with_loads(values, c_in, c_vtune):
    """The filter's (R1, C1, C2, R3, C3) with a load capacitance C_IN on its input (the pump's node, in
    parallel with C1) and C_VTUNE on vtune (in parallel with C3), both to ground (F, non-negative)."""
    r1, c1, c2, r3, c3 = (float(v) for v in values)
    for name, c in (("c_in", c_in), ("c_vtune", c_vtune)):
        if not (isinstance(c, (int, float)) and math.isfinite(c) and c >= 0):
            raise ValueError(f"{name} = {c!r} is not a non-negative capacitance")
    return (r1, c1 + float(c_in), c2, r3, c3 + float(c_vtune))


def open_loop(f, icp, kvco_hz_per_v, n, values):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    kpd = icp / (2 * np.pi)                  # A/rad: the pump delivers Icp for a whole cycle of phase
    kv = 2 * np.pi * kvco_hz_per_v           # rad/s/V
    return kpd * impedance(s, *values) * kv / (n * s)


def crossover_and_margin(icp, kvco_hz_per_v, n, values):
    """(fc Hz, phase margin deg) from a fine log sweep of |G| through 1."""
    f = np.logspace(3, 9, 60001)
    g = open_loop(f, icp, kvco_hz_per_v, n, values)
    mag = np.abs(g)
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open loop has no unity-gain crossover in 1 kHz..1 GHz")
    k = below[0]
    # interpolate in log-log between k-1 and k
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(mag[k - 1]), math.log(mag[k])
    fc = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
    phase = np.angle(open_loop(fc, icp, kvco_hz_per_v, n, values), deg=True)
    return fc, 180.0 + float(phase)


def closed_loop_bw(icp, kvco_hz_per_v, n, values):
    """-3 dB frequency (Hz) of |H/N| = |G/(1+G)|, searched downward from the top of the sweep."""
    f = np.logspace(3, 9, 60001)
    g = open_loop(f, icp, kvco_hz_per_v, n, values)
    h = np.abs(g / (1 + g))
    above = np.nonzero(h >= 1 / math.sqrt(2))[0]
    if len(above) == 0:
        raise ValueError("the closed loop never reaches -3 dB")
    k = above[-1]
    if k + 1 >= len(f):
        raise ValueError("the closed loop is still above -3 dB at 1 GHz")
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    y0, y1 = math.log(h[k]), math.log(h[k + 1])
    target = math.log(1 / math.sqrt(2))
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def place(icp, kvco_hz_per_v, n, fc, a=4.0, b=10.0, r3=None):
    """Filter values for a crossover fc: zero at fc/a, C1 pole at a*fc, R3-C3 pole at b*fc."""
    wc = 2 * math.pi * fc
    kv = 2 * math.pi * kvco_hz_per_v
    wz, wp = wc / a, wc * a
    # |G(j wc)| = 1 with the two-pole approximation:
    # (Icp/2pi) Kv/(N wc^2) * (1/(C1+C2)) * |1+j wc/wz|/|1+j wc/wp| = 1
    ctot = icp / (2 * math.pi) * kv / (n * wc * wc) * math.hypot(1, wc / wz) / math.hypot(1, wc / wp)
    # wp = (C1+C2)/(R1 C1 C2) and wz = 1/(R1 C2): wp/wz = 1 + C2/C1
    c1 = ctot / (wp / wz)
    c2 = ctot - c1
    r1 = 1 / (wz * c2)
    if r3 is None:
        r3 = r1
    c3 = 1 / (b * wc * r3)
    return (r1, c1, c2, r3, c3)


def design(icp, kvco_hz_per_v, n, f3db=1.5e6, a=4.0, b=10.0):
    """Search the crossover so that the exact closed-loop -3 dB bandwidth is f3db."""
    lo, hi = f3db / 4, f3db * 2
    for _ in range(60):
        fc = math.sqrt(lo * hi)
        values = place(icp, kvco_hz_per_v, n, fc, a, b)
        if closed_loop_bw(icp, kvco_hz_per_v, n, values) > f3db:
            hi = fc
        else:
            lo = fc
    values = place(icp, kvco_hz_per_v, n, math.sqrt(lo * hi), a, b)
    fc, pm = crossover_and_margin(icp, kvco_hz_per_v, n, values)
    return values, fc, pm, closed_loop_bw(icp, kvco_hz_per_v, n, values)


def main(argv):
    if len(argv) not in (4, 6):
        raise SystemExit("usage: loop_design.py ICP_A KVCO_HZ_PER_V N [A B]")
    icp, kvco, n = (float(x) for x in argv[1:4])
    a, b = (float(x) for x in argv[4:6]) if len(argv) == 6 else (4.0, 10.0)
    values, fc, pm, bw = design(icp, kvco, n, 1.5e6, a, b)
    names = ("R1", "C1", "C2", "R3", "C3")
    for name, value in zip(names, values):
        print(f"{name} = {value:.4g}")
    print(f"fc_mhz = {fc / 1e6:.4f}\npm_deg = {pm:.2f}\nbw_mhz = {bw / 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv)
