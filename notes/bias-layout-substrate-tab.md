# Bias cell layout: the guard rings missed by their tabs (substrate apart from vss)

**Seen:** LVS: "port vss lacks 1 rppd end, 12 sg13_lv_nmos body"; the extracted bodies were a net of their own.

**Cause:** the tabs that tie each guard ring to its rail were placed from the device's bounding box, with the
ring's centre line taken 0.18 um inside it, as in the GDS. In Magic the bounding box of a generated nmos or
rppd is 0.28 um larger on every side than in the GDS it writes (the pmos box, the n-well, is the same in
both), so the ring lies 0.46 um inside Magic's box: the nmos and rppd tabs ended short of their rings.

**Fix:** the tabs at 0.46 um inside Magic's box for every device (proc `ring`); all rings then joined vss, the
one substrate ground, and the cell matched.
