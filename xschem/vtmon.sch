v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtmon: leaf cell; this xschem schematic is its source

Clocked window comparator for the drift tracker, clk at 150 MHz (the reference), a decision at each
rising clk edge, held until the next one (36 transistors; the former cell had 48).
hi = vtune > vthi (drawn top): StrongARM latch with an nmos input pair (MH1 vtune, MH2 vthi, 2u/0.5u;
inputs near vthi, 0.67 to 0.74 V over the corners), tail MHT (gate clk), cross-coupled MH3/MH4 (nmos)
and MH5/MH6 (pmos), precharge pmos MHP0/MHP1 (gate clk) on the outputs ha/hb. While clk is low the
pair's drains hx1/hx2 charge through MH3/MH4 to about vdd - Vtn, so they need no precharge devices of
their own (the former cell had two, and two more on the lo side): without them the kick on vthi and
vtlo is smaller at every corner (below). ha falls when vtune > vthi and sets a kit nand2 SR latch
(XHS/XHR): hi = 1 until hb falls. ha and hb enter the latch at the nand2's B input (the nmos at vss),
whose gate capacitance does not depend on the latch's state: on the A input (the nmos at the output),
as in the former cell, ha and hb were loaded unequally by the held state, and the comparator kept its
last decision until vtune was 12.6 to 13.7 mV past vthi (typical, 27 C, a ramp of vtune in a design
deck not kept in the repository, on the cell as it stood before commit 232ed2e), so vtune 10 mV above
vthi read hi = 0 at typical 105 C and 10 mV below it read hi = 1 at fast, -40 and 105 C (the check deck
below with that cell).
MH3-MH6 2u (from 1u): a little less mismatch offset (mismatch samples 1 and 3 at typical: hi's
threshold -10.3 and +16.7 mV, against -13.0 and +18.4 with 1u; vtune ramps in a design deck not kept in
the repository, on the tree of commit 232ed2e, where this was written).
lo = vtune < vtlo (drawn below): the complementary StrongARM with a pmos input pair (ML1 vtune, ML2
vtlo, 4u/0.5u; inputs near vtlo, 0.48 to 0.53 V over the corners, low for an nmos pair), tail MLT (gate
clkb from a kit inv_1, XCKB), cross-coupled ML3/ML4 (pmos) and ML5/ML6 (nmos), nmos precharge MLP0/MLP1
to vss on la/lb. la rises when vtune < vtlo and sets a kit nor2 SR latch (XLS/XLR, la and lb at the
nor2's A input, the pmos at vdd): lo = 1 until lb rises.
Drawing: each StrongARM is drawn as two mirrored halves about its centre line (the vtune side left, the
threshold side right), stacks upright, the tail on the centre line (at the bottom for hi, at the top
for lo), the precharge devices outside the halves, and the cross-coupled pairs joined by the crossing
wires in the middle (no junction where they cross). Each SR latch is right of its comparator, its two
gates one above the other with the cross-coupled wires around them (one crossing each, without a
junction); ha and la, the left outputs, run over the top of their comparator to the latch. vtune is
wired to MH1 and is a port label at ML1; vthi, vtlo, clk (MHP0, MHP1, MHT) and clkb (MLT, MLP0, MLP1)
are labels at the gates; clkb comes from XCKB at the left.
The latches drive hi and lo themselves (the logic's input, a kit inv_1 and its wire): the former kit
buf_2 drivers are gone; the levels stay within 0.08 V of the rails between decisions at every corner,
and the edges that the check deck caught took 76 to 127 ps (20-80%; 20 to 39 ps with the buf_2).
Checked with the monitor's check deck (benches/vtmon_check.spice: the reference input's driver, the bias
cell, the loop filter's vtune node, kit inv_1 loads) at every corner at -40 and 105 C, vtune 10 mV
either side of each threshold: every decision right; kick peak to peak 2.7 to 5.3 mV on vthi, 2.7 to
6.8 mV on vtlo, 4.7 to 9.5 mV on vtune (`python3 tools/sim.py CORNER benches/vtmon_check.spice DIR`,
the other temperature end through sim.prepare, on the tree of commit 232ed2e, where this was written),
against 4.0 to 7.3, 3.3 to 7.4 and 6.5 to 12.0 mV with the former cell in the same deck (as it
stood before commit 232ed2e).
vtune sees only the gates of MH1 and ML1 (l=0.5u for offset): the kick is the charge of their gate
capacitance as the internal nodes swing, returned at the next edge (no net charge per cycle).
Figures are transistors (schematic).} 860 -1160 0 0 0.3 0.3 {}
T {hi: vtune > vthi (StrongARM, nmos pair) and its nand2 SR latch} -200 -1140 0 0 0.3 0.3 {}
T {lo: vtune < vtlo (StrongARM, pmos pair) and its nor2 SR latch} -200 -80 0 0 0.3 0.3 {}
C {ipin.sym} -560 -800 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -560 -1160 0 0 {name=p_vthi lab=vthi}
C {ipin.sym} -560 -1120 0 0 {name=p_vtlo lab=vtlo}
C {ipin.sym} -560 -620 0 0 {name=p_clk lab=clk}
C {opin.sym} 700 -980 0 0 {name=p_hi lab=hi}
C {opin.sym} 700 -180 0 0 {name=p_lo lab=lo}
C {iopin.sym} -560 -1060 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -560 -1020 0 0 {name=p_vss lab=vss}
N -560 -620 -480 -620 {lab=clk}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -440 -620 0 0 {name=XCKB VDD=vdd VSS=vss}
N -400 -620 -360 -620 {lab=clkb}
C {lab_pin.sym} -360 -620 0 1 {name=l_XCKB_y sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -1000 0 0 {name=MHP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -1030 -240 -1050 {lab=vdd}
C {lab_pin.sym} -240 -1050 0 1 {name=l_MHP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -1000 0 0 {name=l_MHP0_g sig_type=std_logic lab=clk}
C {lab_pin.sym} -240 -1000 0 1 {name=l_MHP0_b sig_type=std_logic lab=vdd}
N -240 -970 -240 -950 {lab=ha}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -1000 0 1 {name=MH5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -1030 -100 -1050 {lab=vdd}
C {lab_pin.sym} -100 -1050 0 0 {name=l_MH5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -1000 0 0 {name=l_MH5_b sig_type=std_logic lab=vdd}
N -100 -970 -100 -960 {lab=ha}
N -100 -960 -100 -950 {lab=ha}
N -100 -950 -100 -930 {lab=ha}
N -100 -960 40 -960 {lab=ha}
N -100 -950 -240 -950 {lab=ha}
N -240 -950 -320 -950 {lab=ha}
N -320 -950 -320 -1080 {lab=ha}
N -320 -1080 400 -1080 {lab=ha}
N 400 -1080 400 -960 {lab=ha}
N 400 -960 460 -960 {lab=ha}
C {lab_wire.sym} -240 -950 0 0 {name=l_ha sig_type=std_logic lab=ha}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -900 0 1 {name=MH3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -900 0 0 {name=l_MH3_b sig_type=std_logic lab=vss}
N -100 -870 -100 -830 {lab=hx1}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -800 0 0 {name=MH1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -560 -800 -140 -800 {lab=vtune}
C {lab_pin.sym} -100 -800 0 1 {name=l_MH1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -1000 0 0 {name=MH6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -1030 100 -1050 {lab=vdd}
C {lab_pin.sym} 100 -1050 0 1 {name=l_MH6_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -1000 0 1 {name=l_MH6_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -1000 0 1 {name=MHP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 -1030 240 -1050 {lab=vdd}
C {lab_pin.sym} 240 -1050 0 0 {name=l_MHP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -1000 0 1 {name=l_MHP1_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 -1000 0 0 {name=l_MHP1_b sig_type=std_logic lab=vdd}
N 240 -970 240 -950 {lab=hb}
N 100 -970 100 -950 {lab=hb}
N 100 -950 100 -940 {lab=hb}
N 100 -940 100 -930 {lab=hb}
N 100 -940 -40 -940 {lab=hb}
N 100 -950 240 -950 {lab=hb}
N 240 -950 360 -950 {lab=hb}
N 360 -950 360 -840 {lab=hb}
N 360 -840 460 -840 {lab=hb}
C {lab_wire.sym} 240 -950 0 0 {name=l_hb sig_type=std_logic lab=hb}
N -40 -1000 -40 -940 {lab=hb}
N -40 -940 -40 -900 {lab=hb}
N -40 -1000 -60 -1000 {lab=hb}
N -40 -900 -60 -900 {lab=hb}
N 40 -1000 40 -960 {lab=ha}
N 40 -960 40 -900 {lab=ha}
N 40 -1000 60 -1000 {lab=ha}
N 40 -900 60 -900 {lab=ha}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -900 0 0 {name=MH4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -900 0 1 {name=l_MH4_b sig_type=std_logic lab=vss}
N 100 -870 100 -830 {lab=hx2}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -800 0 1 {name=MH2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -800 0 1 {name=l_MH2_g sig_type=std_logic lab=vthi}
C {lab_pin.sym} 100 -800 0 0 {name=l_MH2_b sig_type=std_logic lab=vss}
N -100 -770 -100 -750 {lab=ht}
N 100 -770 100 -750 {lab=ht}
N -100 -750 0 -750 {lab=ht}
N 0 -750 100 -750 {lab=ht}
N 0 -750 0 -720 {lab=ht}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -690 0 0 {name=MHT w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -690 0 0 {name=l_MHT_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 -690 0 1 {name=l_MHT_b sig_type=std_logic lab=vss}
N 0 -660 0 -640 {lab=vss}
C {lab_pin.sym} 0 -640 0 1 {name=l_MHT_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 520 -980 0 0 {name=XHS VDD=vdd VSS=vss}
N 580 -980 600 -980 {lab=hi}
N 600 -980 700 -980 {lab=hi}
N 600 -980 600 -920 {lab=hi}
N 600 -920 440 -920 {lab=hi}
N 440 -920 440 -880 {lab=hi}
N 440 -880 460 -880 {lab=hi}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 520 -860 0 0 {name=XHR VDD=vdd VSS=vss}
N 580 -860 620 -860 {lab=hqb}
N 620 -860 620 -1040 {lab=hqb}
N 620 -1040 440 -1040 {lab=hqb}
N 440 -1040 440 -1000 {lab=hqb}
N 440 -1000 460 -1000 {lab=hqb}
C {lab_wire.sym} 620 -860 0 0 {name=l_hqb sig_type=std_logic lab=hqb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -520 0 0 {name=MLT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -550 0 -570 {lab=vdd}
C {lab_pin.sym} 0 -570 0 1 {name=l_MLT_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -520 0 0 {name=l_MLT_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 -520 0 1 {name=l_MLT_b sig_type=std_logic lab=vdd}
N 0 -490 0 -470 {lab=lt}
N -100 -470 0 -470 {lab=lt}
N 0 -470 100 -470 {lab=lt}
N -100 -470 -100 -450 {lab=lt}
N 100 -470 100 -450 {lab=lt}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -420 0 0 {name=ML1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -420 0 0 {name=l_ML1_g sig_type=std_logic lab=vtune}
C {lab_pin.sym} -100 -420 0 1 {name=l_ML1_b sig_type=std_logic lab=vdd}
N -100 -390 -100 -350 {lab=ly1}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -320 0 1 {name=ML3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -320 0 0 {name=l_ML3_b sig_type=std_logic lab=vdd}
N -100 -290 -100 -280 {lab=la}
N -100 -280 -100 -270 {lab=la}
N -100 -270 -100 -250 {lab=la}
N -100 -280 40 -280 {lab=la}
N -100 -270 -240 -270 {lab=la}
N -240 -270 -240 -250 {lab=la}
N -240 -270 -240 -600 {lab=la}
N -240 -600 420 -600 {lab=la}
N 420 -600 420 -320 {lab=la}
N 420 -320 460 -320 {lab=la}
C {lab_wire.sym} -240 -270 0 0 {name=l_la sig_type=std_logic lab=la}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -220 0 0 {name=MLP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -220 0 0 {name=l_MLP0_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} -240 -220 0 1 {name=l_MLP0_b sig_type=std_logic lab=vss}
N -240 -190 -240 -170 {lab=vss}
C {lab_pin.sym} -240 -170 0 1 {name=l_MLP0_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -220 0 1 {name=ML5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -220 0 0 {name=l_ML5_b sig_type=std_logic lab=vss}
N -100 -190 -100 -170 {lab=vss}
C {lab_pin.sym} -100 -170 0 0 {name=l_ML5_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 1 {name=ML2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -420 0 1 {name=l_ML2_g sig_type=std_logic lab=vtlo}
C {lab_pin.sym} 100 -420 0 0 {name=l_ML2_b sig_type=std_logic lab=vdd}
N 100 -390 100 -350 {lab=ly2}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -320 0 0 {name=ML4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -320 0 1 {name=l_ML4_b sig_type=std_logic lab=vdd}
N 100 -290 100 -270 {lab=lb}
N 100 -270 100 -260 {lab=lb}
N 100 -260 100 -250 {lab=lb}
N 100 -260 -40 -260 {lab=lb}
N 100 -270 240 -270 {lab=lb}
N 240 -270 240 -250 {lab=lb}
N 240 -270 380 -270 {lab=lb}
N 380 -270 380 -200 {lab=lb}
N 380 -200 460 -200 {lab=lb}
C {lab_wire.sym} 240 -270 0 0 {name=l_lb sig_type=std_logic lab=lb}
N -40 -320 -40 -260 {lab=lb}
N -40 -260 -40 -220 {lab=lb}
N -40 -320 -60 -320 {lab=lb}
N -40 -220 -60 -220 {lab=lb}
N 40 -320 40 -280 {lab=la}
N 40 -280 40 -220 {lab=la}
N 40 -320 60 -320 {lab=la}
N 40 -220 60 -220 {lab=la}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -220 0 0 {name=ML6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -220 0 1 {name=l_ML6_b sig_type=std_logic lab=vss}
N 100 -190 100 -170 {lab=vss}
C {lab_pin.sym} 100 -170 0 1 {name=l_ML6_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -220 0 1 {name=MLP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -220 0 1 {name=l_MLP1_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 240 -220 0 0 {name=l_MLP1_b sig_type=std_logic lab=vss}
N 240 -190 240 -170 {lab=vss}
C {lab_pin.sym} 240 -170 0 0 {name=l_MLP1_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 -300 0 0 {name=XLS VDD=vdd VSS=vss}
N 580 -300 620 -300 {lab=lqb}
N 620 -300 620 -140 {lab=lqb}
N 620 -140 440 -140 {lab=lqb}
N 440 -140 440 -160 {lab=lqb}
N 440 -160 460 -160 {lab=lqb}
C {lab_wire.sym} 620 -300 0 0 {name=l_lqb sig_type=std_logic lab=lqb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 -180 0 0 {name=XLR VDD=vdd VSS=vss}
N 580 -180 600 -180 {lab=lo}
N 600 -180 700 -180 {lab=lo}
N 600 -180 600 -240 {lab=lo}
N 600 -240 440 -240 {lab=lo}
N 440 -240 440 -280 {lab=lo}
N 440 -280 460 -280 {lab=lo}
