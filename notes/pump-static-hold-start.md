# Pump bench: four typical samples and one fast sample stop on the hold check after the sink got its cascode (not fixed)

**Seen:** with the cascoded sink (xschem/cp.sch of the pump_match redesign, notes/pump-match-output-voltage.md),
benches/pump.py at the typical corner stopped on its hold check at vthi for samples 1, 3, 5 and 9: the
filter's input lay 8.1 to 8.2 mV above the hold as the window of one of the two runs that bracket the
zero opened (0.7105 V for 0.7024 V at sample 1), against the bench's 8 mV, so the bench printed no
value for those samples (runs /work/runs/pump19/spe/typical_s1, _s3, _s5, _s9; transistors, schematic).
The other six typical samples, all ten slow and nine of the ten fast ones ran through (fast sample 9
stopped the same way at vmid: 0.6401 V for 0.6321 V). Over all the runs of the
searches the filter's input opened its window -0.7 to +8.2 mV off the hold at typical, +1.4 to +7.9 mV
at fast and -3.5 to +5.2 mV at slow, the most at vthi and at the most negative pin offset of a search
(about -12 to -17 ps, where the first cycle itself puts about +1.5 fC in). The pump before the redesign, same bench and
sample (typical, sample 1, run /work/runs/pump19/old/typical_s1, its schematic of commit 93fe14d netlisted
there): +1.8, +1.0 and +0.6 mV at vtlo, vmid and vthi nearest the zero (static phase error +15.2 ps),
against +3.0, +5.1 and +6.9 mV now: the new pump adds about 1 to 6 mV, the most at vthi.

**Cause (from the circuit; the split between the two parts was not measured):** the run starts from an
operating point with both switches off for ever. MRP holds ncs at vdd, so MON's lower terminal is the
cascode node xn, and MON (gate vqbn) fills xn from ncs by its subthreshold current until only leakage
balances it: at the operating point xn sits higher than it ever gets in the loop, where each pulse pulls
it back down. At the first dn pulse MON must first pull xn down to its on-state level before MONC
carries current from the output, so the first pulse takes less charge from the filter than the later
ones, and the filter's input starts the window high. In the loop this happens only once, when the pump
leaves its preset; the static phase error measured over the later cycles holds it already.

**Not fixed.** Ways out, none tried: raise xn's on-state level towards its idle one (a narrower MBN
lifts vcn; the headroom at 0.35 V allows about 0.2 V on xn); or start the bench's pump as between two
pulses in the loop, as its detector already starts idle (an initial condition on xcp.xn, or settling
cycles with the filter held, then released), which is a change to the bench's method and needs its
own evidence. The bench's 8 mV is not eased.
