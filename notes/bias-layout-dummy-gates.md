# Bias cell layout: end dummies that shared the array's gate

**Seen:** LVS of the bias cell: "sg13_lv_pmos: 8 in the layout, 7 in the schematic (parallel ones as one)",
likewise one nmos too many, and "port vbp also has 1 sg13_lv_pmos gate", "port vbn also has 1 sg13_lv_nmos gate".

**Cause:** the mirror array (24 fingers of 8u/2u) and MNB (6 fingers) were drawn with the generator's
`conn_gates 1`, whose Metal1 bar joins every finger's gate. The end fingers, meant as dummies, had source and
drain on the rail but their gates on vbp (vbn): to LVS a real device, not a shorted dummy to drop.

**Fix:** both drawn with `conn_gates 0`: the script's own Metal1 bar joins the top gate contacts of the active
fingers only, and each dummy finger's bottom gate contact runs on Metal1 to the guard ring (proc `dummies`;
two fingers, one 16u unit, at either end of the mirror array, one finger at either end of MNB). Gate, source
and drain of each dummy are then on the ring's net, and LVS drops them.
