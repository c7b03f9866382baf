# VCO regulator: the loop rang at the slow corner cold (design runs)

**Seen:** with the regulator's compensation at 0.3 pF (cap_cmim 14u x 14u) and a 7 kohm zero resistor,
the regulated swing at the slow corner, -40 C, oscillated about its target with a period of about 8 ns
and +-0.1 V, never settling; at the fast corner it settled in about 6 ns. 20u x 20u with 5.4 kohm or
12u x 12u still rang; 28u x 28u with 4 kohm settled, in about 20 ns (design runs of the VCO with the
bias cell's tail, a design script not kept in the repository, on the tree of commit a37319b).

**Cause:** at the slow corner cold the coil's Q is about 17 (its series resistance falls with
temperature), so the tank's envelope answers a change of tail current more slowly (about 2Q/w, 1.5 ns)
and with more swing per mA, which raises the loop's gain and adds phase at its crossover; the zero
resistor in series with the capacitor also sets a pole with the gate of MTC.

**Fix:** CGC 24u x 24u (about 0.87 pF) with RZ 2u x 4u rhigh (about 2.7 kohm). The start-up from the
operating point takes about 20 ns to settle within 10 mV at the slow corner cold, faster elsewhere;
vco_core's text gives the settling as measured.
