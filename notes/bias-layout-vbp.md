# Bias cell layout: vbp a few mV higher on the extracted netlist

**Seen:** bias_dc's operating point, extracted layout (signoff run of signoff/bias.toml) against the schematic
with its wire loads (`python3 benches/bias_dc.py --corner C --temp T --netlist FILE --rundir DIR` on the
schematic as it stood before the layout, on the tree of commit ed649bd, where this note was written): vbp 3 to 4 mV higher on the layout (typical, -40 C: 0.5719 against
0.5682 V), while vbn, vbtail and n1 agree within 0.7 mV and the reference (MN2's current) within 0.5% at
every corner at -40 and 105 C (slow, -40 C: 19.47 against 19.38 uA).

**Cause:** the pmos unit of the mirror (schematic: one 16u/2u device, ng=1) is drawn as two 8u/2u fingers
around a shared drain, which the extraction gives as two 8u devices. The model's narrow-width terms set a
slightly different threshold at 8u than at 16u, so the diode MP2 needs a little less gate drive for the same
current. Every unit of the mirror (MP1 to MP4) is drawn alike, so the mirror's ratios and the currents it
sets are unchanged (vbn, vbtail).

**Fix:** none needed; recorded so that the figure is not taken for a wiring fault.
