"""Command bench `bias_dc`: the bias cell's start from power-down. Prints `start_ns = X`.

    python3 benches/bias_dc.py [--corner typical] [--temp T] [--vdd V] [--rundir DIR] [--netlist FILE]
                               [--zero]

The bias cell alone (xschem/bias.sch), its outputs loaded as the loop loads them while it starts. The
sequencer (rtl/seq.sv) lowers pd on leaving OFF for PRESET, with preset still high, so the loads are
the pump in preset and what preset joins to vmid (spice/pll.spice, xschem/cp.sch, xschem/lpf.sch):
  vbn     the pump's 16 nmos mirror units (8u/2u, units 1+1+2+4+8), switches off: drains at vss;
  vbp     the pump's 16 pmos mirror units (16u/2u), switches off: drains at vdd;
  vmid    the pump's preset switch (nmos 2u/0.13u gate high, pmos 4u/0.13u gate low) to the pump
          output (5 fF in the pump, 15 fF of wire) and the loop filter behind it (lpf: C1, R1 to C2,
          R3 to C3, its 20 fF and vtune's 15 fF of wire); the varactor's and the window comparator's
          gates on vtune are left out (small beside the filter's 150 pF);
  vbtail  the VCO's tail, 40 copies of the bias cell's diode MNT (5u/0.5u), drain on the pair's common
          source (held at 0.4 V);
  vthi, vtlo  the window comparator's input devices (nmos 2u/0.5u, pmos 4u/0.5u).
pd comes from an ideal source with 100 ps edges through 1 kohm (a small kit driver's output).

Runs, one ngspice process each, in this order:
  1. operating point with pd low: the final values of vbn, vbp, vbtail, vmid (and vthi, vtlo),
     printed as comments; then, in a run of its own, the currents of the start-up device MNI, the
     reference (MN2), MN1 and the start-up's pull-up MPS by their schematic names, as `# mni_ua = X`
     and so on; in a netlist without those names (the extracted layout's devices are X0, X1, ...)
     each is found by its connections (CONNECTIONS; in an extraction with wire resistance a net's
     pieces net__suffix count as the net) and a device drawn as parallel fingers is their sum; a
     netlist with neither prints `# mni_ua = not found`;
  2. transient: the operating point with pd high (the cell off, no current in the core, the filter at
     vdd as OFF leaves it; reached from that state, OFF_STATE, given as .nodeset), pd falls at T_PD, run to T_PD + T_RUN. start_ns is the time from pd's fall
     (the source's edge starting) to the last of vbn, vbp, vbtail and vmid entering, for good, a band
     of +-2% about its final value from run 1 (tools/settle.py). Each output's own time is printed as a
     comment, with its value at the end of the run (which must lie within the band: else it never
     settled and the bench fails).
  3. the same transient with preset low (vmid joined to nothing): each output's time as a comment, the
     cell's own start without the filter (a design check, not a figure). preset starts high and falls
     at T_PRESET, before pd, so that the filter is left at vdd (as OFF leaves it) by the same
     operating point as run 2's: held low from the start, the filter would float behind the two off
     switches on leakage alone, and at slow, -40 C ngspice reached that operating point only by
     falling back on gmin and source stepping (and then a transient ramp), which the bench refuses;
  4. with --zero only: the core held at zero current and released with pd low throughout (uic:
     n1 at vss, vbp at vdd, the start-up's node st at vss, the outputs at their off values): the start-up
     must start it as from pd; each output's time to settle is printed as a comment, with the last as
     `# zero_start_ns = X` (a design check, not a figure).

Every run's operating point must come from plain Newton iterations: a log that shows "singular
matrix" or a fallback (gmin stepping, source stepping, ngspice's transient ramp to an operating
point) fails the bench (FALLBACKS), as does any ngspice error.

Under sign-off the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST (the bias cell alone), SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_TEMP; outside it the bench writes its own header with tools/sim.prepare at
the corner (and --temp, default the corner's own) and takes the cell from build/xschem/bias.spice
(or --netlist). Exits non-zero when a simulation fails or a figure cannot be measured (a cell whose
start-up is cut off gives a transient that stays at zero current: "never settled").

Run time, one core: on the schematic 6.1 s wall at slow, 105 C (8.4 s with --zero); on the
capacitance-only extraction of tools/pex.py (19 PSP instances, as signoff/pll.toml's benches simulate
the cell) 6.9 to 7.3 s a corner and temperature; on signoff's own extraction with wire resistance,
which signoff/bias.toml simulates (a finger an instance, about a thousand resistors), 33 to 40 s
(design runs and signoff runs of signoff/bias.toml: notes/bias-layout-rails.md).
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import settle  # noqa: E402

T_PD = 100e-9          # pd's fall
T_PRESET = 50e-9       # preset's fall in run 3 (before pd's)
T_RUN = 16000e-9       # run after pd's fall: eight times the limit (the filter behind vmid is slow)
T_EDGE = 100e-12
R_PD = 1e3
MAX_STEP = 2e-9
TOL = 0.02
SETTLED = ("vbn", "vbp", "vbtail", "vmid")
OUTPUTS = SETTLED + ("vthi", "vtlo")
INNER = ("n1", "st")
# by schematic name: the start-up device, the reference (MN2 with RC), the diode MN1 and the
# start-up's pull-up MPS (its standing current)
PROBES = (("mni", "xmni", "nmos"), ("mn2", "xmn2", "nmos"), ("mn1", "xmn1", "nmos"), ("mps", "xmps", "pmos"))
# the same devices by their connections, for a netlist that does not keep the schematic's names
# (the extracted layout names its devices X0, X1, ... and draws MN2 as four fingers): the gate's
# net and the drain and source nets (either way round), as xschem/bias.sch connects them
CONNECTIONS = {"mni": ("st", {"vbp", "n1"}), "mn2": ("n1", {"vbp", "nr"}),
               "mn1": ("n1", {"n1", "vss"}), "mps": ("pd", {"st", "vdd"})}

LOADS = """\
* the pump in preset: its mirror units with their switches off
xlbn 0 vbn 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=16
xlbp vdd vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=16
* the pump's preset switch joins vmid to its output and the loop filter
xltn cpout preset vmid 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xltp cpout presetb vmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cwout cpout 0 {5f*cap_cpara}
cw_cp cpout 0 {15f*cap_cpara}
xc1 cpout 0 cap_cmim w=10u l=10u m=7
xr1 cpout lz 0 rppd w=1u l=47.21u m=1 b=0
xc2 lz 0 cap_cmim w=20u l=20u m=244
xr3 cpout vtune 0 rppd w=1u l=47.21u m=1 b=0
xc3 vtune 0 cap_cmim w=10u l=10u m=6
cwvt vtune 0 {20f*cap_cpara}
cw_vt vtune 0 {15f*cap_cpara}
* the VCO's tail: 40 copies of MNT, drain on the pair's common source
xltail vtail vbtail 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=40
vtail vtail 0 0.4
* the window comparator's inputs
xlhi 0 vthi 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xllo vdd vtlo vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
"""


# what ngspice prints when an operating point needs more than Newton's iterations (lower case)
FALLBACKS = ("singular matrix", "gmin stepping", "source stepping", "transient op")
# the cell's state with pd high, as its power-down devices set it (xschem/bias.sch): n1, vbn, vbtail,
# st, pdb and nr at vss, vbp at vdd, the divider at vdd (MNDV off), and the filter at vdd through the
# preset switch; given as .nodeset to the operating points of runs 2 and 3 (a start from this state,
# not a constraint: Newton's iterations go on from it to the solution). Without it, on the extraction
# with wire resistance at slow, 105 C, ngspice found the operating point only through gmin stepping.
OFF_STATE = {"vbn": "0", "vbp": "{vdd}", "vbtail": "0", "vmid": "{vdd}", "vthi": "{vdd}", "vtlo": "{vdd}",
             "cpout": "{vdd}", "lz": "{vdd}", "vtune": "{vdd}"}
OFF_INNER = {"n1": "0", "st": "0", "nr": "0", "pdb": "0", "dbot": "{vdd}"}


def deck(header, netlist, title, pd, control, extra="", preset=True):
    if preset:
        levels = ("{vdd}", "0")
    else:
        # high at the operating point, low from T_PRESET on (presetb the other way)
        t1, t2 = f"{T_PRESET:.6e}", f"{T_PRESET + T_EDGE:.6e}"
        levels = (f"pwl(0 {{vdd}} {t1} {{vdd}} {t2} 0)", f"pwl(0 0 {t1} 0 {t2} {{vdd}})")
    return f"""* bias_dc bench: {title}
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
vpreset preset 0 {levels[0]}
vpresetb presetb 0 {levels[1]}
vpd pds 0 {pd}
rpd pds pd {R_PD:g}
xbias pd vbn vbp vbtail vmid vthi vtlo vdd 0 bias
{LOADS}{extra}.control
{control}
.endc
.end
"""


def run(rundir, name, text, env):
    """Run one deck; return its output. A failed run or an ngspice error raises MeasureError."""
    (rundir / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=rundir, env=env, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (rundir / f"{name}.log").write_text(out)
    if done.returncode != 0:
        raise settle.MeasureError(f"ngspice failed on {name} (see {rundir / name}.log)")
    for word in ("timestep too small", "no such command", "error") + FALLBACKS:
        if word in out.lower():
            raise settle.MeasureError(f"ngspice reported '{word}' on {name} (see {rundir / name}.log)")
    return out


def read_values(path, names):
    """{name: float} from lines `name = value` that a deck echoed into PATH; every name must be there."""
    if not path.is_file():
        raise settle.MeasureError(f"no values file {path}")
    values = {}
    for line in path.read_text().splitlines():
        if " = " in line:
            key, _, text = line.partition(" = ")
            try:
                values[key.strip()] = float(text.split()[0])
            except (ValueError, IndexError):
                raise settle.MeasureError(f"{path}: not a number: {line!r}") from None
    missing = [n for n in names if n not in values]
    if missing:
        raise settle.MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def cell_devices(netlist):
    """[(instance, kind, drain, gate, source)] of the kit MOS devices in the netlist's .subckt bias."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1:2] == ["bias"]
        elif low.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    devices = []
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("x") and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[0], words[5][-4:], words[1], words[2], words[3]))
    return devices


def net_of(node):
    """The net a node belongs to: an extraction with wire resistance names the pieces of net n1
    n1__label9xt3 and so on (Magic's), which are all n1."""
    return node.split("__")[0]


def off_nodeset(netlist):
    """The .nodeset line of OFF_STATE, with the cell's inner nets of OFF_INNER that the netlist names
    (an extracted netlist names only its labelled nets: n1, st and nr)."""
    names, inside = set(), False
    for raw in Path(netlist).read_text().splitlines():
        low = raw.strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1:2] == ["bias"]
        elif low.startswith(".ends"):
            inside = False
        elif inside and low and not low.startswith("*"):
            names.update(w for w in low.lstrip("+").split() if "=" not in w)
    values = [f"v({n})={v}" for n, v in OFF_STATE.items()]
    values += [f"v(xbias.{n})={v}" for n, v in OFF_INNER.items() if n in names]
    return ".nodeset " + " ".join(values) + "\n"


def probe_devices(netlist):
    """{probe: [instances]}: the schematic's instance where the netlist has it, else every device
    of that kind with the probe's connections (parallel fingers of one device); [] if none."""
    devices = cell_devices(netlist)
    names = {d[0] for d in devices}
    found = {}
    for key, dev, kind in PROBES:
        if dev in names:
            found[key] = [dev]
            continue
        gate, ends = CONNECTIONS[key]
        found[key] = [d[0] for d in devices if d[1] == kind and net_of(d[3]) == gate
                      and {net_of(d[2]), net_of(d[4])} == ends]
    return found


def operating_point(header, netlist, rundir, env):
    """{net: V} at pd low, and {probe: A or None} for the named devices."""
    names = OUTPUTS + INNER
    echo = "\n".join(f'echo "{n} = $&v({n if n in OUTPUTS else "xbias." + n})" >> bias_op.val' for n in names)
    control = f"op\n{echo}"
    (rundir / "bias_op.val").unlink(missing_ok=True)
    run(rundir, "bias_op.cir", deck(header, netlist, "operating point, pd low", 0, control), env)
    values = read_values(rundir / "bias_op.val", names)
    # the devices' currents by name, in a run of their own: a netlist whose devices are named
    # otherwise makes ngspice complain there, not in the runs that give the figures
    probes = {}
    kinds = {key: kind for key, _, kind in PROBES}
    members = probe_devices(netlist)
    lines = "\n".join(f'echo "{key}.{i} = $&@n.xbias.{dev}.nsg13_lv_{kinds[key]}[ids]" >> bias_ids.val'
                      for key in members for i, dev in enumerate(members[key]))
    (rundir / "bias_ids.val").unlink(missing_ok=True)
    try:
        run(rundir, "bias_ids.cir", deck(header, netlist, "device currents, pd low", 0, f"op\n{lines}"), env)
        found = read_values(rundir / "bias_ids.val", [])
    except settle.MeasureError:
        found = {}
    for key, _, _ in PROBES:
        # a device drawn as parallel fingers: the sum of their currents (each the same direction)
        parts = [found.get(f"{key}.{i}") for i in range(len(members[key]))]
        probes[key] = sum(abs(v) for v in parts) if parts and None not in parts else None
    return values, probes


def transient(header, netlist, rundir, env, name, zero=False, preset=True):
    """(time, {net: wave}) of a start: from pd's fall, or (zero) from the core held at zero current."""
    tstop = T_PD + T_RUN
    nets = SETTLED + ("pd",) + tuple(f"xbias.{n}" for n in INNER)
    if zero:
        pd = "0"
        # uic from the state that pd leaves: the core at zero current, st low, the outputs off
        extra = (".ic v(xbias.n1)=0 v(vbp)={vdd} v(xbias.st)=0 v(vbn)=0 v(vbtail)=0 v(vmid)={vdd} "
                 "v(vthi)={vdd} v(vtlo)={vdd} v(cpout)={vdd} v(lz)={vdd} v(vtune)={vdd} v(xbias.nr)=0\n")
        tran = f"tran 1n {tstop:.6e} 0 {MAX_STEP:.3e} uic"
    else:
        pd = f"pwl(0 {{vdd}} {T_PD:.6e} {{vdd}} {T_PD + T_EDGE:.6e} 0)"
        extra = off_nodeset(netlist)
        tran = f"tran 1n {tstop:.6e} 0 {MAX_STEP:.3e}"
    saves = " ".join(f"v({n})" for n in nets)
    control = f"save {saves}\n{tran}\nwrdata {name}.dat {saves}"
    (rundir / f"{name}.dat").unlink(missing_ok=True)
    run(rundir, f"{name}.cir", deck(header, netlist, "start" + (" from zero current" if zero else " from pd"),
                                      pd, control, extra, preset), env)
    t, waves = settle.read_wrdata(rundir / f"{name}.dat", len(nets))
    return t, dict(zip(SETTLED + ("pd",) + INNER, waves))


def start_time(t, waves, final, t_event):
    """(seconds from T_EVENT to the last of SETTLED settling, {net: seconds})."""
    times = {net: settle.settle_time(t, waves[net], final[net], t_event, tol=TOL) for net in SETTLED}
    return max(times.values()), times


def setup(args):
    """(header, netlist, rundir, env, corner, temp, vdd)."""
    env = dict(os.environ)
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            rundir = Path(os.environ["SIGNOFF_DIR"])
            return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), rundir, env,
                    os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_TEMP"]),
                    float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as err:
            raise SystemExit(f"bias_dc: sign-off environment incomplete ({err})")
    import sim
    entry = sim.corner(args.corner)
    temp = float(entry["temp"]) if args.temp is None else args.temp
    vdd = float(entry["vdd"]) if args.vdd is None else args.vdd
    rundir = Path(args.rundir or ROOT / "build/sim" / f"bias_dc.{args.corner}.{temp:g}").resolve()
    sim.prepare(args.corner, rundir, temp=temp)
    header = rundir / "header.spice"
    if args.vdd is not None:
        header.write_text(header.read_text() + f".param vdd={vdd}\n")
    source = Path(args.netlist).resolve() if args.netlist else ROOT / "build/xschem/bias.spice"
    if not source.is_file():
        raise SystemExit(f"bias_dc: no netlist {source} (run make netlist)")
    netlist = rundir / "bias_cell.spice"
    netlist.write_text(source.read_text())
    env["SPICE_USERINIT_DIR"] = str(rundir)
    return header, netlist, rundir, env, args.corner, temp, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None, help="supply (default the corner's)")
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--netlist", default=None, help="the bias cell's netlist (default build/xschem/bias.spice)")
    parser.add_argument("--zero", action="store_true", help="also start from the core held at zero current")
    args = parser.parse_args(argv)
    started = time.time()
    header, netlist, rundir, env, corner, temp, vdd = setup(args)
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        final, probes = operating_point(header, netlist, rundir, env)
        print(f"# corner {corner}, {temp:g} C, vdd {vdd:g} V; operating point with pd low: "
              + ", ".join(f"{n} {final[n]:.4f} V" for n in OUTPUTS + INNER))
        for key, value in probes.items():
            print(f"# {key}_ua = {value * 1e6:.4g}" if value is not None else f"# {key}_ua = not found",
                  flush=True)
        t, waves = transient(header, netlist, rundir, env, "bias_start")
        worst, times = start_time(t, waves, final, T_PD)
        for net in SETTLED:
            print(f"# {net}: settled within {TOL:.0%} of {final[net]:.4f} V at {times[net] * 1e9:.1f} ns, "
                  f"{waves[net][-1]:.4f} V at the end ({T_RUN * 1e9:g} ns after pd's fall)")
        # the cell's own start, the filter not joined (preset low): a comment, for the design
        to, wo = transient(header, netlist, rundir, env, "bias_start_own", preset=False)
        oworst, otimes = start_time(to, wo, final, T_PD)
        print("# preset low (vmid not joined to the filter): " + ", ".join(
            f"{net} {otimes[net] * 1e9:.1f} ns" for net in SETTLED) + f"; last {oworst * 1e9:.1f} ns")
        if args.zero:
            tz, wz = transient(header, netlist, rundir, env, "bias_zero", zero=True)
            zworst, ztimes = start_time(tz, wz, final, tz[0])
            print("# from zero current (pd low throughout): " + ", ".join(
                f"{net} {ztimes[net] * 1e9:.1f} ns" for net in SETTLED) + f"; zero_start_ns = {zworst * 1e9:.1f}")
    except settle.MeasureError as err:
        raise SystemExit(f"bias_dc: {err}")
    print(f"# run time {time.time() - started:.1f} s wall")
    print(f"start_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
