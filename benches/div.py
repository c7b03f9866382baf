"""Command bench `div`: the highest input frequency at which the divider divides right at every ratio
from 20 to 29, driven as in the loop. Prints `fmax_ghz = X`.

Each deck: a VCO stand-in (a differential sine around 1.2 V through 75 ohm a side, at the VCO's own
single-side swing at this corner and temperature, SWING below; the bench's only ideal source in the
clock path; buf's inputs are coupled through capacitors, so the common mode does not matter) drives buf; buf's clk clocks div; each buf output carries
about 50 fF of cap_cmim for the ADC's clock pin. fb is loaded as in the loop: two sg13g2_dfrbp_1 clock
pins (the phase detector's flops, here toggling) and one sg13g2_buf_1 input (the logic's clock). That
buffer clocks a 4-bit ripple counter of sg13g2_dfrbp_1 whose outputs reach ratio[3:0] through
sg13g2_buf_1, so the ratio changes once per fb cycle 0.2-0.7 ns after fb rises, as the MASH's would,
and steps through the codes from 3. The counter is an XSPICE stand-in for the logic (bench only; its
delays are set), started at code 3 so that codes 4..13 (N = 20..29) follow at once. Each fb period must last 16 + the code that stood during
the period before it (the divider's one-period pipeline) input periods; only periods of codes 4..13
(N = 20..29) are judged, and each of those codes must be seen.

Search: 3.9 GHz, then up in 0.6 GHz steps (to 6 GHz at most) until a failure, then halving the interval
between the highest pass and the lowest failure down to 0.15 GHz; if 3.9 GHz fails, down in 0.6 GHz steps.
fmax is the highest passing frequency below the lowest failing one (so it is low by up to 0.15 GHz).
Each run lasts about 300 input periods with a time step of at most 1/50 of an input period, after its
start run; a corner and temperature takes 4 runs where fmax comes out at 3.9, 4.05 or 5.7 GHz and 6 at
5.4 GHz. A corner and temperature took 7.4 to 9.2 minutes in the CI run of commit 1f70095 (nine runs
sharing the 8 cores), and 330 to 454 s with four side by side on a shared machine (`python3
benches/div.py CORNER DIR TEMP` at commit fbf990d): about 1.3 to 1.5 minutes a run there; 12.5 to 20
minutes with the former ratio register of kit latches.

Operating points: each deck is preceded by its start run (model/blocks.py run_started: the same
circuit with buf and the divider in power-down, switched on from 0 V; its node voltages the operating
point's start), the divider's nodes held at their start values through the operating point (.ic: the
states its power-down gives them; the TSPC cells' and the latches' dynamic nodes have no DC level of
their own), and no shunt from the nodes to ground (the former 100 Mohm, rshunt=1e8, gave a 5 fF
dynamic node a 0.5 us time constant and masked its leakage). pd (buf's and the divider's) is low in the run. An
operating point that reports a singular matrix or falls back to gmin stepping, source stepping or a
transient operating point fails the run.

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_TEMP; outside it, `python3 benches/div.py [CORNER [RUNDIR [TEMP [SCALE]]]]` prepares a header with
tools/sim.py (TEMP defaults to the corner's own; SCALE, 1 by default, multiplies the drive, e.g. 0.8 to
check the margin against a smaller VCO swing). `python3 benches/div.py --vco-swing CORNER TEMP [RUNDIR]`
measures the VCO's swing for SWING from buf's bench deck. Exits non-zero when a simulation fails, a
figure cannot be measured or the bench holds no swing for the corner and temperature.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402
import blocks  # noqa: E402

# The VCO's single-side swing at buf's input (V; (max - min) / 2 of v(outp) from 8 ns to the end of the
# deck, about 8 ns; v(outn) agrees to 1 mV) on its highest coarse band (31) at the top of its tuning range
# (vtune 0.9 V, the vco bench's VT_HIGH; fine code 8), so at the highest frequency the divider sees (the
# frequency noted with each figure). Transistors, schematic: benches/buf.py's own deck (the real VCO with
# its bias cell driving buf, the divider on clk) at band 31, vtune 0.9 V, each corner and temperature,
# on commit 93fe14d's VCO, bias and buffer cells, run by a design script not kept in the repository at
# each corner and temperature, on the tree of commit 1566576, where this was written (the same deck and
# measure as `python3 benches/div.py --vco-swing CORNER TEMP`, which gave the same figure where rerun,
# see notes/div-temperature-ends.md). Rerun with
# `--vco-swing` at all six points on the cells of commit a976e41 (the present VCO and buffer, the bias cell
# with its wider ladder and the same tail): the same six figures to the digits shown. The least is
# at the slow corner cold; the divider also divides right at 80% of it there and at the fast corner hot.
# With the 5-bit fine bank at its middle code 16 (CF 24.45u), `--vco-swing slow -40` gave the same 0.338 V
# a side, at 3.717 GHz.
SWING_BAND, SWING_VTUNE = 31, 0.9
SWING = {
    ("typical", -40): 0.474,  # 3.842 GHz
    ("typical", 105): 0.549,  # 3.818 GHz
    ("slow", -40): 0.338,     # 3.716 GHz
    ("slow", 105): 0.422,     # 3.703 GHz
    ("fast", -40): 0.550,     # 3.972 GHz
    ("fast", 105): 0.686,     # 3.936 GHz
}
RSRC = 75          # ohm per side
PERIODS = 12       # fb periods: codes 3..13 and the period that judges code 13
LO, HI = 3.9, 6.0
STEP, RESOLUTION = 0.6, 0.15


def swing(corner, temp):
    """The VCO's single-side swing (V) at buf's input at CORNER and TEMP (C), from SWING."""
    key = (corner, int(round(float(temp))))
    if key not in SWING or abs(float(temp) - key[1]) > 1e-6 or SWING[key] is None:
        raise SystemExit(f"div: no VCO swing for corner {corner} at {temp} C")
    value = SWING[key]
    if not 0.1 <= value <= 1.0:
        raise SystemExit(f"div: VCO swing {value} V for corner {corner} at {temp} C is out of range")
    return value


def side_swing(time, v, start):
    """Single-side swing (V) of V: (max - min) / 2 over TIME >= START, which must hold at least four
    cycles (crossings of its mean) of a finite waveform."""
    import numpy as np
    time, v = np.asarray(time, dtype=float), np.asarray(v, dtype=float)
    if time.shape != v.shape or time.ndim != 1:
        raise edges.MeasureError("time and waveform differ in shape")
    keep = time >= start
    if keep.sum() < 16:
        raise edges.MeasureError(f"fewer than 16 samples after {start:g} s")
    t, w = time[keep], v[keep]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(w))):
        raise edges.MeasureError("non-finite samples")
    if edges.crossings(t, w, float(np.mean(w)), "rise").size < 4:
        raise edges.MeasureError("fewer than four cycles after the start")
    return float((w.max() - w.min()) / 2)


def vco_swing(corner, temp, rundir):
    """Run benches/buf.py's deck on band SWING_BAND at SWING_VTUNE; returns (f_hz, swing_p, swing_n)."""
    import sim
    sys.path.insert(0, str(ROOT / "benches"))
    import buf
    rundir = Path(rundir).resolve()
    sim.prepare(corner, rundir, temp=temp)
    cells = rundir / "buf_cells.spice"
    cells.write_text("".join((ROOT / "build/xschem" / f"{c}.spice").read_text() for c in buf.CELLS))
    text = buf.deck(SWING_BAND, SWING_VTUNE, rundir / "header.spice", cells, "swing")
    if "wrdata swing.dat v(clk) v(clkb)" not in text:
        raise SystemExit("div: buf's deck has changed; the swing deck cannot be made from it")
    text = text.replace("wrdata swing.dat v(clk) v(clkb)", "wrdata swing.dat v(outp) v(outn)")
    (rundir / "swing.dat").unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(rundir))
    try:
        blocks.run_started(rundir, "swing", text, env, held=buf.HELD,
                           start_text=buf.deck(SWING_BAND, SWING_VTUNE, rundir / "header.spice", cells, "swing", "start"))
    except blocks.BlockError as err:
        raise SystemExit(f"div: the swing deck: {err}")
    time, (outp, outn) = edges.read_wrdata(rundir / "swing.dat", 2)
    keep = time >= buf.START
    rises = edges.crossings(time[keep], (outp - outn)[keep], 0.0, "rise")
    if rises.size < 4:
        raise SystemExit("div: the VCO does not oscillate in the swing deck")
    freq = (rises.size - 1) / (rises[-1] - rises[0])
    return freq, side_swing(time, outp, buf.START), side_swing(time, outn, buf.START)


def setup():
    """(header, netlist, rundir, vdd, corner, temp, scale) from sign-off's environment or from tools/sim.prepare."""
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                    Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                    os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), 1.0)
        except (KeyError, ValueError) as err:
            raise SystemExit(f"div: sign-off environment incomplete ({err})")
    import sim
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    temp = float(sys.argv[3]) if len(sys.argv) > 3 else float(sim.corner(corner)["temp"])
    scale = float(sys.argv[4]) if len(sys.argv) > 4 else 1.0
    rundir = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build/sim" / f"div.{corner}.{temp:g}").resolve()
    sim.prepare(corner, rundir, temp=temp)
    # only the cells this bench holds (a stray netlist in build/xschem must not break it)
    cells = rundir / "div_cells.spice"
    cells.write_text("".join((ROOT / "build/xschem" / f"{c}.spice").read_text() for c in ("buf", "tspc23")))
    return rundir / "header.spice", cells, rundir, float(sim.corner(corner)["vdd"]), corner, temp, scale


def deck(fin, header, netlist, name, tstop, vdd, amp, delay0=150e-12, power_down=False):
    """The deck at FIN; with POWER_DOWN the same circuit with buf's and the divider's pd high (the
    state the run starts from: its start run)."""
    tmax = 1.0 / (fin * 50)
    return f"""* div bench at {fin / 1e9:.3f} GHz
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice/div.spice'}"
Vddb vddb 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vss vss 0 0
Vrst rstb 0 PWL(0 0 1n 0 1.05n {{vdd}})
* VCO stand-in: differential sine of the VCO's swing at this corner and temperature through a source impedance
Vsp sp 0 SIN(1.2 {amp:.4g} {fin} 0 0 0)
Vsn sn 0 SIN(1.2 {amp:.4g} {fin} 0 0 180)
Rsp sp inp {RSRC}
Rsn sn inn {RSRC}
* pd (buf's and the divider's) low: the logic's level; high only in the start run's deck
Vpd pd 0 {vdd if power_down else 0:g}
Xbuf inp inn pd clk clkb vddb vss buf
XCadcp clk vss cap_cmim w=5.6u l=5.6u
XCadcn clkb vss cap_cmim w=5.6u l=5.6u
Xdiv clk r3 r2 r1 r0 pd fb vddd vss div
* fb loads: phase-detector flops (toggling) and the logic's clock buffer
Xpfu qu qun fb qun rstb vddl vss sg13g2_dfrbp_1
Xpfd qd qdn fb qdn rstb vddl vss sg13g2_dfrbp_1
Xlck lclk fb vddl vss sg13g2_buf_1
* ratio source: a stand-in for the MASH, a 4-bit ripple up-counter (XSPICE, 150 ps a stage) clocked
* by the logic clock, whose bits reach ratio[3:0] through kit buffers
Aclk [lclk] [dclk] adcb
A0 dq0n dclk NULL NULL dq0 dq0n tff1
A1 dq1n dq0n NULL NULL dq1 dq1n tff1b
A2 dq2n dq1n NULL NULL dq2 dq2n tff
A3 dq3n dq2n NULL NULL dq3 dq3n tff
Adac [dq0 dq1 dq2 dq3] [q0 q1 q2 q3] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model tff d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0)
.model tff1 d_dff(clk_delay={delay0:.4g} set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=1)
.model tff1b d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=1)
.model dacb dac_bridge(out_low=0 out_high={vdd:g} out_undef=0.6 input_load=1e-15 t_rise=40p t_fall=40p)
Xb0 r0 q0 vddl vss sg13g2_buf_1
Xb1 r1 q1 vddl vss sg13g2_buf_1
Xb2 r2 q2 vddl vss sg13g2_buf_1
Xb3 r3 q3 vddl vss sg13g2_buf_1
* the divider's clock starts low (clkb high), as the loop's reset state; the divider's nodes start from
* its power-down state (the start run, held through the operating point)
.ic v(clk)=0 v(clkb)={{vdd}}
.control
option method=trap
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
meas tran ibuf avg i(vddb) from={tstop * 0.3:.4g} to={tstop:.4g}
meas tran idiv avg i(vddd) from={tstop * 0.3:.4g} to={tstop:.4g}
echo "ibuf_a = $&ibuf" > {name}.meas
echo "idiv_a = $&idiv" >> {name}.meas
wrdata {name}.dat v(fb) v(clk) v(r0) v(r1) v(r2) v(r3) v(qu)
.endc
.end
"""


def simulate(fin, header, netlist, rundir, vdd, amp, delay0=150e-12, tag=""):
    """Run one deck; returns dict(pass, codes seen, failures, currents)."""
    name = f"div_{fin / 1e9:.3f}{tag}".replace(".", "p")
    tstop = 2e-9 + (32 + sum(16 + c for c in range(3, 3 + PERIODS))) / fin
    for old in (rundir / f"{name}.dat", rundir / f"{name}.meas"):
        old.unlink(missing_ok=True)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(rundir))
    try:
        blocks.run_started(rundir, name, deck(fin, header, netlist, name, tstop, vdd, amp, delay0), env,
                           held=("xdiv.",),
                           start_text=deck(fin, header, netlist, name, tstop, vdd, amp, delay0, power_down=True))
    except blocks.BlockError as err:
        raise SystemExit(f"div: at {fin / 1e9:.3f} GHz: {err}")
    return judge(rundir / f"{name}.dat", rundir / f"{name}.meas", fin, vdd)


def judge(datfile, measfile, fin, vdd):
    time, (fb, clk, r0, r1, r2, r3, qu) = edges.read_wrdata(datfile, 7)
    rises = edges.crossings(time, fb, vdd / 2, "rise")
    rises = rises[rises > 1.5e-9]
    if rises.size < PERIODS:
        return {"pass": False, "why": f"only {rises.size} fb rising edges", "rises": rises}
    # the code in force during period n, read 0.3 ns before rise n+1
    at = rises[1:] - 0.3e-9
    bits = [edges.logic_at(time, r, at, vdd) for r in (r0, r1, r2, r3)]
    codes = [int(b0 + 2 * b1 + 4 * b2 + 8 * b3) for b0, b1, b2, b3 in zip(*bits)]
    try:
        rows = edges.ratio_check(rises, fin, codes, base=16, lag=1)
    except edges.MeasureError as err:
        return {"pass": False, "why": str(err), "rises": rises}
    judged = [r for r in rows if 4 <= r[1] <= 13]
    wrong = [r for r in judged if r[2] != r[3]]
    seen = sorted({r[1] for r in judged})
    # the phase-detector flops must toggle on every fb pulse
    qt = edges.crossings(time, qu, vdd / 2, "rise")
    qt = qt[(qt > rises[1]) & (qt < rises[-1])]
    toggles_ok = abs(qt.size - (rises.size - 2) / 2) <= 1
    meas = dict(line.split(" = ") for line in Path(measfile).read_text().splitlines() if " = " in line)
    try:
        ibuf, idiv = -float(meas["ibuf_a"]), -float(meas["idiv_a"])
    except (KeyError, ValueError):
        raise SystemExit(f"div: supply current not measured ({measfile})")
    ok = not wrong and seen == list(range(4, 14)) and toggles_ok
    why = "" if ok else f"wrong {wrong[:3]} seen {seen} pfd-toggles {toggles_ok}"
    return {"pass": ok, "why": why, "rows": rows, "ibuf": ibuf, "idiv": idiv, "rises": rises}


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--vco-swing":
        if len(sys.argv) < 4:
            raise SystemExit("usage: python3 benches/div.py --vco-swing CORNER TEMP [RUNDIR]")
        corner, temp = sys.argv[2], float(sys.argv[3])
        rundir = (Path(sys.argv[4]) if len(sys.argv) > 4 else ROOT / "build/sim" / f"div_swing.{corner}.{temp:g}").resolve()
        freq, swing_p, swing_n = vco_swing(corner, temp, rundir)
        print(f"{corner} {temp:g} C band {SWING_BAND} vtune {SWING_VTUNE}: {freq / 1e9:.3f} GHz, "
              f"single-side swing outp {swing_p:.3f} V, outn {swing_n:.3f} V")
        return
    header, netlist, rundir, vdd, corner, temp, scale = setup()
    rundir.mkdir(parents=True, exist_ok=True)
    amp = swing(corner, temp) * scale
    print(f"# corner {corner}, {temp:g} C; buf driven at {amp:.3f} V a side"
          + (f" ({scale:g} of the VCO's swing)" if scale != 1.0 else " (the VCO's swing)"), flush=True)
    results = {}

    def test(f_ghz):
        f_ghz = round(f_ghz, 3)
        if f_ghz not in results:
            res = simulate(f_ghz * 1e9, header, netlist, rundir, vdd, amp)
            results[f_ghz] = res
            print(f"# {f_ghz:.3f} GHz: {'pass' if res['pass'] else 'FAIL ' + res['why']}"
                  + (f"; buf {res['ibuf'] * 1e3:.2f} mA, div {res['idiv'] * 1e3:.2f} mA" if "ibuf" in res else ""), flush=True)
        return results[f_ghz]["pass"]

    if test(LO):
        good, bad = LO, None
        f = LO
        while f + STEP <= HI + 1e-9:
            f += STEP
            if test(f):
                good = f
            else:
                bad = f
                break
        if bad is None:
            print(f"# every frequency up to {f:.2f} GHz passes; fmax is reported as the highest one run")
    else:
        bad, good = LO, None
        f = LO
        while f > 3.0:
            f -= STEP
            if test(f):
                good = f
                break
            bad = f
        if good is None:
            raise SystemExit("div: no frequency down to 3.0 GHz divides right")
    while bad is not None and bad - good > RESOLUTION + 1e-9:
        mid = (good + bad) / 2
        if test(mid):
            good = mid
        else:
            bad = mid
    print(f"fmax_ghz = {good:.3f}")


if __name__ == "__main__":
    main()
