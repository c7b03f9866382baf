# pfd: the later pulse was a runt, and the charge a cycle bent through zero

**Seen:** the pump bench's offset decks on the cell of commit a18d2d3 at slow (ss, 1.14 V, 105 C, icp 3,
the output at 0.6 V, no mismatch; the pump and the bias cell extracted): the charge a cycle was 2.04
times as steep within +-60 ps of its zero as from 150 to 300 ps (221.7 against 108.9 uA, least-squares
slopes), and the switch of the later pulse never turned fully on: upb stopped at 0.20 V at zero offset
and at 0.29 V with fb 60 ps first, dn at 1.02 V with ref 300 ps first (vdd 1.14 V). Runs: `python3
benches/pump.py --corner slow --icp 3 --vhold 0.6 --sweep ... --rundir DIR` at a18d2d3 and the same decks
with the offsets moved and the nodes written out (a design script, not kept in the repository). The
loop model in lock on the charge table measured there folded the modulator's noise into 2.83 ps of
jitter at slow (notes/model-jitter-detector-fold.md).

**Cause:** the chain from the request node to the pump's switches was too slow for the shortest pulse.
The request bu stays low for about 260 to 300 ps at slow (the reset's loop: the nor2, two inverters,
the flop's clearing), while su (bu through a kit inv_2 loaded by an inv_4 and, through a pass gate, an
inv_8) rose over about 300 ps, reaching 1.04 V in that time, the pass gate's output reached 1.08 V at
typical, and the inv_8 line drivers on about 140 fF took about 200 ps an edge at slow. The short pulse
was cut before the last stages settled, by an amount that depended on how close the two edges came:
the earlier pulse, long, had settled, the later one had not. With the pulses full but the chain still
slow the same thing showed as a smaller bend: with the kit inv_4 as the request buffer and inv_16 line
drivers the shortest pulse came out 14 ps shorter than a long one at typical (a bend of 9%).

**Fix (xschem/pfd.sch):** the request buffer a kit inv_8, the four line drivers kit inv_16, the
complement lines straight from the buffered request through the inv_16 (no pass gate), the true path's
middle inverter of own devices (pmos 3.36u, the kit inv_4's nmos) to balance the two switches' charge,
and a faster reset loop (MNU2/MNU3 3u, MNU1 2u, MPU4 4.8u, a kit nor2_2), so that the chain settles
well within the shortest pulse and the pulse is no longer than needed. Variants tried on the same decks
(slow, 105 C, icp 3, least-squares slopes within +-60 ps over 150 to 300 ps; pulse widths at zero):

| variant | near over far | dn pulse at zero (at vdd/2) | zero |
|---|---|---|---|
| a18d2d3 (inv_2 buffer, pass gates, inv_8) | 2.04 | 277 ps, a runt (dn to 1.06 V, upb to 0.20 V) | -3.7 ps |
| inv_4 buffer, pass gates, inv_8 | 1.13 | 352 ps | +39.7 ps |
| inv_4 buffer, pass gates (2.24u/3u), inv_8, reset without its two inverters | 1.40 | 301 ps, a runt (upb to 0.11 V, dn to 1.06 V) | +7.4 ps |
| inv_4 buffer, pass gates (6.72u/4u), inv_16 | 1.23 | 349 ps | 0.0 ps |
| inv_4 buffer, inv_16 from su, kit inv_4 in the true path | 1.06 | 361 ps | +22.4 ps |
| the same, true path pmos 3.36u | 1.07 | 388 ps | -4.9 ps |
| the same, MPU4 3.2u | 1.09 | 326 ps | -0.6 ps |
| the same, reset gate taken from upb and dnb, no inverters | 1.01 | 507 ps | -5.0 ps |
| inv_8 buffer, MNU2/3 3u, MNU1 2u, MPU4 4.8u, nor2_1 | 1.01 | 350 ps | -0.5 ps |
| the same with a nor2_2 (the cell now) | 1.06 | 317 ps | -0.9 ps |

The overlap multiplies the pump's up/down mismatch into static phase error. With the MPU4 3.2u
variant the row's ten samples at slow reached +27.98 ps (sample 5, icp 3, vtlo; `signoff sim
signoff/pll.toml pump --corner slow` on that variant's netlist), against the row's 30 ps; the cell now
gives +19.80 ps on that sample (`python3 benches/pump.py --corner slow --seed 5 --cells DIR`, which
gave the same +27.976 ps as signoff's sample 5 on the former variant). Taking the reset from the lines
themselves made the transfer straight but the pulses half as long again.
