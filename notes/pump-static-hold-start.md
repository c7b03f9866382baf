# Pump bench: four typical samples and one fast sample stop on the hold check after the sink got its cascode

**Seen:** with the cascoded sink (xschem/cp.sch of the pump_match redesign, notes/pump-match-output-voltage.md),
benches/pump.py at the typical corner stopped on its hold check at vthi for samples 1, 3, 5 and 9: the
filter's input lay 8.1 to 8.2 mV above the hold as the window of one of the two runs that bracket the
zero opened (0.7105 V for 0.7024 V at sample 1), against the bench's 8 mV, so the bench printed no
value for those samples (`python3 benches/pump.py --corner typical --seed N --rundir DIR`, seeds 1, 3, 5
and 9, on the tree of commit c8a8479; transistors, schematic).
The other six typical samples, all ten slow and nine of the ten fast ones ran through (fast sample 9
stopped the same way at vmid: 0.6401 V for 0.6321 V). Over all the runs of the
searches the filter's input opened its window -0.7 to +8.2 mV off the hold at typical, +1.4 to +7.9 mV
at fast and -3.5 to +5.2 mV at slow, the most at vthi and at the most negative pin offset of a search
(about -12 to -17 ps, where the first cycle itself puts about +1.5 fC in). The pump before the redesign, same bench and
sample (typical, sample 1, the same bench with `--cells DIR` on the pump's schematic of commit 93fe14d,
netlisted for that run): +1.8, +1.0 and +0.6 mV at vtlo, vmid and vthi nearest the zero (static phase error +15.2 ps),
against +3.0, +5.1 and +6.9 mV now: the new pump adds about 1 to 6 mV, the most at vthi.

**Cause (from the circuit; the split between the two parts was not measured):** the run starts from an
operating point with both switches off for ever. MRP holds ncs at vdd, so MON's lower terminal is the
cascode node xn, and MON (gate vqbn) fills xn from ncs by its subthreshold current until only leakage
balances it: at the operating point xn sits higher than it ever gets in the loop, where each pulse pulls
it back down. At the first dn pulse MON must first pull xn down to its on-state level before MONC
carries current from the output, so the first pulse takes less charge from the filter than the later
ones, and the filter's input starts the window high. In the loop this happens only once, when the pump
leaves its preset; the static phase error measured over the later cycles holds it already.

**Ways out considered:** raise xn's on-state level towards its idle one (a narrower MBN
lifts vcn; the headroom at 0.35 V allows about 0.2 V on xn); or start the bench's pump as between two
pulses in the loop, as its detector already starts idle (an initial condition on xcp.xn, or settling
cycles with the filter held, then released), which is a change to the bench's method and needs its
own evidence. The bench's 8 mV is not eased.

**Fix:** MBN, the diode that sets the cascode's gate vcn, from 1.5u/1u to 0.75u/1u, which lifts vcn and
with it xn's on-state level towards the level that MON fills it to while the pump idles, so the first
dn pulse after the idle takes nearly its full charge. The bench is unchanged (its 8 mV check stands).
On the fixed cell (design runs of benches/pump.py, seeds 1 to 10 at each corner, transistors
(schematic)) every sample runs: typical -12.97 to +4.01 ps, slow -16.83 to +8.16 ps, fast -9.07 to
+3.63 ps; the largest start of any run's window is 7.4 mV off the hold (fast, sample 9, vthi), 5.7 mV
at typical and 3.5 mV at slow. pump_match stays within 10% at every corner at -40 and 105 C (worst
6.53% at slow, 105 C, icp 3, 0.85 V, against 4.77% there with 1.5u; benches/pump_dc.py). A 1u MBN
(tried at typical samples 1 and 5) started 6.8 mV off at vthi.
