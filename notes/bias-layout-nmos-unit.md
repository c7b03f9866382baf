# Bias cell layout: MN1 and MN2 drawn at twice their width

**Seen:** LVS: "XMN1 is sg13_lv_nmos W=8 L=2 in the schematic and W=16 L=2 in the layout; XMN2 is W=32 in the
schematic and W=64 in the layout".

**Cause:** the core's nmos units were drawn like the pmos units, two 8u fingers around a shared drain (16u),
but the schematic's MN1 is one 8u/2u device and MN2 four of them (the pmos unit, 16u/2u, is two fingers).

**Fix:** one 8u/2u finger for each nmos unit: dummy, MN2 (two fingers), MN1 (one), MN2 (two), dummy.
