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
last decision until vtune was 12.6 to 13.7 mV past vthi (typical, 27 C, a ramp of vtune,
/work/runs/w25-pfd/explore/ramp_base_typical), so vtune 10 mV above vthi read hi = 0 at typical 105 C
and 10 mV below it read hi = 1 at fast, -40 and 105 C (/work/runs/w25-pfd/vtchk/base_*).
MH3-MH6 2u (from 1u): a little less mismatch offset (mismatch samples 1 and 3 at typical: hi's
threshold -10.3 and +16.7 mV, against -13.0 and +18.4 with 1u; /work/runs/w25-pfd/vtramp).
lo = vtune < vtlo (drawn below): the complementary StrongARM with a pmos input pair (ML1 vtune, ML2
vtlo, 4u/0.5u; inputs near vtlo, 0.48 to 0.53 V over the corners, low for an nmos pair), tail MLT (gate
clkb from a kit inv_1, XCKB), cross-coupled ML3/ML4 (pmos) and ML5/ML6 (nmos), nmos precharge MLP0/MLP1
to vss on la/lb. la rises when vtune < vtlo and sets a kit nor2 SR latch (XLS/XLR, la and lb at the
nor2's A input, the pmos at vdd): lo = 1 until lb rises.
The latches drive hi and lo themselves (the logic's input, a kit inv_1 and its wire): the former kit
buf_2 drivers are gone; the levels stay within 0.08 V of the rails between decisions at every corner,
and the edges that the check deck caught took 76 to 127 ps (20-80%; 20 to 39 ps with the buf_2).
Checked with the monitor's check deck (benches/vtmon_check.spice: the reference input's driver, the bias
cell, the loop filter's vtune node, kit inv_1 loads) at every corner at -40 and 105 C, vtune 10 mV
either side of each threshold: every decision right; kick peak to peak 2.7 to 5.3 mV on vthi, 2.7 to
6.8 mV on vtlo, 4.7 to 9.5 mV on vtune (/work/runs/w25-pfd/vtchk/final_*), against 4.0 to 7.3, 3.3 to
7.4 and 6.5 to 12.0 mV with the former cell in the same deck (/work/runs/w25-pfd/vtchk/base_*).
vtune sees only the gates of MH1 and ML1 (l=0.5u for offset): the kick is the charge of their gate
capacitance as the internal nodes swing, returned at the next edge (no net charge per cycle).
Figures are transistors (schematic).} -800 -1900 0 0 0.3 0.3 {}
T {hi: vtune > vthi} -140 -1100 0 0 0.3 0.3 {}
T {lo: vtune < vtlo} -140 -640 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -800 -760 0 0 {name=p_vthi lab=vthi}
C {ipin.sym} -800 -720 0 0 {name=p_vtlo lab=vtlo}
C {ipin.sym} -800 -680 0 0 {name=p_clk lab=clk}
C {opin.sym} -800 -640 0 0 {name=p_hi lab=hi}
C {opin.sym} -800 -600 0 0 {name=p_lo lab=lo}
C {iopin.sym} -800 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -400 0 0 {name=XCKB VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -400 0 0 {name=l_XCKB_a sig_type=std_logic lab=clk}
C {lab_pin.sym} -360 -400 0 1 {name=l_XCKB_y sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -1000 0 0 {name=MHP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -1030 0 1 {name=l_MHP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -1000 0 0 {name=l_MHP0_g sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -1000 0 1 {name=l_MHP0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MH5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l_MH5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l_MH5_g sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 -1000 0 1 {name=l_MH5_b sig_type=std_logic lab=vdd}
N -100 -970 -100 -950 {lab=ha}
N 20 -970 20 -950 {lab=ha}
N -100 -950 20 -950 {lab=ha}
N 20 -950 20 -930 {lab=ha}
C {lab_pin.sym} -100 -950 0 0 {name=l_ha sig_type=std_logic lab=ha}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MH3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l_MH3_g sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 -900 0 1 {name=l_MH3_b sig_type=std_logic lab=vss}
N 20 -870 20 -830 {lab=hx1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MH1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l_MH1_g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 -800 0 1 {name=l_MH1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -1000 0 0 {name=MH6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -1030 0 1 {name=l_MH6_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1000 0 0 {name=l_MH6_g sig_type=std_logic lab=ha}
C {lab_pin.sym} 260 -1000 0 1 {name=l_MH6_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1000 0 0 {name=MHP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1030 0 1 {name=l_MHP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -1000 0 0 {name=l_MHP1_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 -1000 0 1 {name=l_MHP1_b sig_type=std_logic lab=vdd}
N 260 -970 260 -950 {lab=hb}
N 380 -970 380 -950 {lab=hb}
N 260 -950 380 -950 {lab=hb}
N 260 -950 260 -930 {lab=hb}
C {lab_pin.sym} 380 -950 0 1 {name=l_hb sig_type=std_logic lab=hb}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -900 0 0 {name=MH4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -900 0 0 {name=l_MH4_g sig_type=std_logic lab=ha}
C {lab_pin.sym} 260 -900 0 1 {name=l_MH4_b sig_type=std_logic lab=vss}
N 260 -870 260 -830 {lab=hx2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -800 0 0 {name=MH2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -800 0 0 {name=l_MH2_g sig_type=std_logic lab=vthi}
C {lab_pin.sym} 260 -800 0 1 {name=l_MH2_b sig_type=std_logic lab=vss}
N 20 -770 20 -740 {lab=ht}
N 260 -770 260 -740 {lab=ht}
N 20 -740 140 -740 {lab=ht}
N 140 -740 260 -740 {lab=ht}
N 140 -740 140 -720 {lab=ht}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -690 0 0 {name=MHT w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -690 0 0 {name=l_MHT_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 -690 0 1 {name=l_MHT_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -660 0 1 {name=l_MHT_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 560 -950 0 0 {name=XHS VDD=vdd VSS=vss}
C {lab_pin.sym} 500 -970 0 0 {name=l_XHS_a sig_type=std_logic lab=hqb}
C {lab_pin.sym} 500 -930 0 0 {name=l_XHS_b sig_type=std_logic lab=ha}
C {lab_pin.sym} 620 -950 0 1 {name=l_XHS_y sig_type=std_logic lab=hi}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 560 -820 0 0 {name=XHR VDD=vdd VSS=vss}
C {lab_pin.sym} 500 -840 0 0 {name=l_XHR_a sig_type=std_logic lab=hi}
C {lab_pin.sym} 500 -800 0 0 {name=l_XHR_b sig_type=std_logic lab=hb}
C {lab_pin.sym} 620 -820 0 1 {name=l_XHR_y sig_type=std_logic lab=hqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -560 0 0 {name=MLT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -590 0 1 {name=l_MLT_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -560 0 0 {name=l_MLT_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 140 -560 0 1 {name=l_MLT_b sig_type=std_logic lab=vdd}
N 140 -530 140 -510 {lab=lt}
N 20 -510 140 -510 {lab=lt}
N 140 -510 260 -510 {lab=lt}
N 20 -510 20 -490 {lab=lt}
N 260 -510 260 -490 {lab=lt}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=ML1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l_ML1_g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 -460 0 1 {name=l_ML1_b sig_type=std_logic lab=vdd}
N 20 -430 20 -390 {lab=ly1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=ML3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l_ML3_g sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 -360 0 1 {name=l_ML3_b sig_type=std_logic lab=vdd}
N 20 -330 20 -310 {lab=la}
N 20 -310 20 -290 {lab=la}
N -100 -310 20 -310 {lab=la}
N -100 -310 -100 -290 {lab=la}
C {lab_pin.sym} -100 -310 0 0 {name=l_la sig_type=std_logic lab=la}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -260 0 0 {name=MLP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -260 0 0 {name=l_MLP0_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} -100 -260 0 1 {name=l_MLP0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -230 0 1 {name=l_MLP0_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=ML5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l_ML5_g sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 -260 0 1 {name=l_ML5_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -230 0 1 {name=l_ML5_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -460 0 0 {name=ML2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -460 0 0 {name=l_ML2_g sig_type=std_logic lab=vtlo}
C {lab_pin.sym} 260 -460 0 1 {name=l_ML2_b sig_type=std_logic lab=vdd}
N 260 -430 260 -390 {lab=ly2}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -360 0 0 {name=ML4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -360 0 0 {name=l_ML4_g sig_type=std_logic lab=la}
C {lab_pin.sym} 260 -360 0 1 {name=l_ML4_b sig_type=std_logic lab=vdd}
N 260 -330 260 -310 {lab=lb}
N 260 -310 260 -290 {lab=lb}
N 260 -310 380 -310 {lab=lb}
N 380 -310 380 -290 {lab=lb}
C {lab_pin.sym} 380 -310 0 1 {name=l_lb sig_type=std_logic lab=lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -260 0 0 {name=ML6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -260 0 0 {name=l_ML6_g sig_type=std_logic lab=la}
C {lab_pin.sym} 260 -260 0 1 {name=l_ML6_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -230 0 1 {name=l_ML6_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -260 0 0 {name=MLP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -260 0 0 {name=l_MLP1_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 -260 0 1 {name=l_MLP1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -230 0 1 {name=l_MLP1_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 560 -460 0 0 {name=XLS VDD=vdd VSS=vss}
C {lab_pin.sym} 500 -480 0 0 {name=l_XLS_a sig_type=std_logic lab=la}
C {lab_pin.sym} 500 -440 0 0 {name=l_XLS_b sig_type=std_logic lab=lo}
C {lab_pin.sym} 620 -460 0 1 {name=l_XLS_y sig_type=std_logic lab=lqb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 560 -330 0 0 {name=XLR VDD=vdd VSS=vss}
C {lab_pin.sym} 500 -350 0 0 {name=l_XLR_a sig_type=std_logic lab=lb}
C {lab_pin.sym} 500 -310 0 0 {name=l_XLR_b sig_type=std_logic lab=lqb}
C {lab_pin.sym} 620 -330 0 1 {name=l_XLR_y sig_type=std_logic lab=lo}
