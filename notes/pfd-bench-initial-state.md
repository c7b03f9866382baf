# pfd: the pump bench's operating point stopped on "singular matrix" at slow, samples 8 and 10

- Seen: with the lean detector and the bench's initial state given on the request nodes alone
  (`.ic v(xpfd.bu)=vdd v(xpfd.bd)=vdd`), the first deck (the drive paths' delay) printed "Warning:
  singular matrix: check node xbias.net10" (sample 8) and "xbias.net8" (sample 10) at slow, then solved
  the operating point by gmin stepping; the bench treats the warning as a failure and stopped
  (transistors, schematic, `python3 benches/pump.py --corner slow --seed 8 --rundir DIR` and seed 10, on
  the tree before commit 51efab7, where this note was written). The other eight slow
  samples ran.
- Cause: not the bias cell that ngspice named: the same deck without the .ic, or with the whole idle
  state of the detector given, ran clean (that deck edited by hand and run in ngspice, not kept in the
  repository). Forcing bu and bd
  high while the nodes around them started at 0 V left a row of the first Newton matrix without
  conductance, as in notes/pump-current-deck-singular.md. The detector's flops hold their state, so
  with both clocks low the operating point has two solutions and the bench must give the idle one.
- Fix (bench): the .ic gives the whole idle state, consistent across each flop: au, ad and bu, bd high,
  su, sd low. Samples 8 and 10 at slow then ran without the warning. With that, fast sample 6 still
  met the warning once, at vmid ("check node xbias.net2"; the same bench at fast, seed 6, on the tree
  before commit ce75b39), so
  the bench's deck also carries `rshunt=1e12` (1 Tohm from every node to ground, no empty row left):
  that run's deck then ran clean and its charge per cycle moved by 0.005 fC (about 0.04 ps; that deck
  with and without the shunt, run by hand), and slow sample 9 gave -25.225 ps before and the same
  figure to 0.01 ps with it (-25.23 ps, xschem/pfd.sch). Of the runs of the present cell that
  xschem/pfd.sch gives (on the tree of commit ce75b39), fast samples 6 to 10, slow sample 9, the other
  temperature ends and the sweeps are with the shunt, the others without it.
