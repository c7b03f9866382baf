# Pump layout: the kit's DRC on the first builds of layout/cp.tcl (cause and fix of each rule)

**Seen:** the first GDS that layout/cp.tcl wrote passed lvs and pex (signoff/cp.toml) and failed drc in
eight rules of the kit's KLayout deck (`signoff run signoff/cp.toml` on the layout of commit c01f932):

- **V1.a / V1.b (158 and 175 places):** Via1 cuts of 0.275 um and cuts 0.2 um apart on the gate
  contact rows. The script put its own Via1 on the top gate contact row; the MOS generator already puts
  a Via1 with a small Metal2 pad on every gate contact (its `viagate` default is 100; only `viasrc 0
  viadrn 0` were set), and the two overlapped. Fix: no own Via1 on the gates; the script's Metal2 gate
  bar lies over the generator's pads.
- **M2.d (36 places):** the generator's Metal2 pads on the *bottom* gate contact row of one-finger
  devices stood alone (about 0.06 um2 against 0.144). Fix: a Metal2 bar over both gate contact rows.
  Tracks with one stub only were 0.4 x 0.3 um: tracks are now at least 0.6 um long.
- **M1.e (69 places):** the rail under each row was drawn over the rings' bottom edge, which made the
  ring's Metal1 0.44 um wide along the whole row, 0.185 um from the generator's bottom gate contact row
  (the wide-metal space is 0.22 um over a run of more than 1 um). Fix: the rail runs 0.36 um below the
  rings, with a 0.4 um strap up to each ring.
- **M2.b (4 places):** on the 1 um wide devices (MCN, MCP) the source bar came 0.19 um from the
  generator's gate-via pads of the bottom row. Fix: bars 0.24 um high at +-0.23 um from the device's
  middle for w = 1 um.
- **M5.f (30 places):** the decap arrays' Metal5 strap was 0.5 um from the 20 um bottom plates (0.6 um
  where one side is wider than 5 um over more than 10 um). Fix: the strap 0.7 um below the plates,
  joined to the generator's tabs by 0.8 um extensions.
- **TV1.d (5 places):** the kick capacitors' TopMetal1 tab ended 0.34 um past its TopVia1 (0.42 um
  needed). Fix: the tab 0.54 um past the cut.
- **TM1.a (4 places):** the decap arrays' TopMetal1 strap ended 0.02 um short of the last column's tab
  (a 1.62 um wide neck). Fix: the strap ends flush with the tab (array centre + 77.12 um).

Two stub conflicts found by the script's own check of Metal3 stubs (en3 against enb2 at the standard
cells, dnb against vmid in the output rows): fixed by placing one standard cell in each gap between the
pmos switches' gate stubs and by moving MTN. After these, drc, lvs and pex passed (`signoff run
signoff/cp.toml` on the layout of commit 8f21e85, where this note was written, and again on the final
placement, commit 674a9e9).
