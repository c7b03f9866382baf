# Bias cell layout: dummies beside MN1 and MN2 that LVS counts as devices

**Seen:** the dummies MD1 and MD2 sat in their own guard rings beside the MN2 halves and shielded
nothing. Drawn instead as a dummy finger at either end of each core device's own diffusion (MN2's
halves as nf 4 with strips nr nr vbp nr nr, MN1 as nf 3 with n1 n1 vss vss, each dummy's gate on
the ring), LVS failed (`signoff run -j 1 signoff/bias.toml --only lvs,drc`): "sg13_lv_nmos: 14 in the
layout, 12 in the schematic (parallel ones as one); in the layout, port vss also has 2 sg13_lv_nmos
body, 2 sg13_lv_nmos gate".

**Cause:** a dummy is dropped only when its four terminals are on one net (MNB's, whose end strips
are vss, are). Every end strip of MN1 and MN2 is on n1, nr or vbp, and the body is vss, so a dummy
there is a device (drain and source on nr or n1, gate and body on vss) that the schematic does not
have. MN1 and MN2 share no net, so one diffusion for the three would need such a device between them
as well.

**Fix:** MN1 and MN2 are drawn without dummies (MD1 and MD2 gone, and the claim with them);
layout/bias.tcl's header says why. A dummy there would need a schematic change (an off device on nr,
n1 and vbp each). MNB keeps its end dummies, the mirror array its dummy units (all terminals on vdd).
