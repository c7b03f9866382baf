# VCO regulator: a detector in moderate inversion moved the target with temperature (design runs)

**Seen:** with the detector's followers at 2u/0.5u (about 10 uA each) or 4u/0.13u, the regulated
single-side swing at the fast corner was 0.31 V at -40 C and 0.19 V at 105 C (2u/0.5u, reference a rhigh
drop from vdd), or 0.37 V at -40 C against more than 0.41 V at 105 C (4u/0.13u against a replica at the
same density): the detector's ph rose by only about half of a rise in the swing (design runs of the VCO
with the bias cell's tail, a design script not kept in the repository, on the tree of commit a37319b).

**Cause:** in moderate inversion the two followers conduct through most of the cycle, so ph follows
the mean of a square law rather than the peaks; the shortfall between the tank's peak and ph is then
a large part of the swing and changes with the devices' current density and mobility, hence with
temperature.

**Fix:** followers 8u/0.13u (weak inversion: they conduct only near the peaks and the shortfall is a
few nUt), the reference a replica follower MR at 8 times their average current density (its larger
Vgs takes out the shortfall's rise with temperature), and the target set by a rhigh drop carrying a
bias-cell current between ph and pk. The regulated swing then lies within 0.255 to 0.337 V at every
corner, temperature, band, fine code and vtune of the stress mode (vco_core's text).
