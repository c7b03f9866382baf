v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cbank_coarse: leaf cell; this xschem schematic is its source

5-bit binary-weighted switched-capacitor coarse bank (ports outp outn band[4]..band[0] vdd vss).
Code: higher band code = higher frequency. band[k]=1 switches 2^k units OFF, so code 0 (all units on)
is the lowest band and code 31 (all off) the highest.
Unit (bit k holds m=2^k copies of every device, so the weights are exact multiples):
  CA/CB: cap_cmim 3.94u x 3.94u (about 24 fF) from outp to node xk and from outn to node yk.
  MS: sg13_lv_nmos w=5.3u l=0.13u ng=3, the differential switch between xk and yk; its gate is onk.
    On-resistance about 190 ohm (95 ohm per side) keeps the unit's Q near 25 at 3.6 GHz; its off-state
    drain capacitance (about 5 fF) in series with the cap leaves about 19 fF per side of on/off change.
  MDx/MDy: sg13_lv_nmos w=0.3u l=0.13u from xk, yk to vss, gate onk: hold the plates at 0 V when on.
  MUx/MUy: sg13_lv_pmos w=0.15u l=0.4u from xk, yk to vdd, gate onk: when off they hold the plates at vdd,
    so the switch junctions are reverse biased (least off capacitance) and the switch stays off while
    the plates swing. About 50 kohm each: with the plate's 29 fF a time constant of about 1.5 ns, while
    the 62 pull-ups of an all-off bank cost about 5% of the tank's Q; weaker pull-ups save Q but slow
    band changes. After a band change the frequency settles over several of these time constants (the
    plate's junction capacitance falls as the plate rises); how long it takes is not measured in
    this project's runs.
  Off-state voltage: an off switch's plates follow the tank about vdd, so its drain and source rise
    above its 0 V gate by vdd plus about 0.7 of the tank's single-side amplitude. Worst over the cycle
    (stress mode of benches/vco.py: tail from the bias cell, bands 31 and 0, fine codes 15 and 0,
    vtune 0.3 to 0.9 V and 0.1 V, every corner at -40 and 105 C; transistors (schematic), on these cells):
    MS, MDx/MDy, MUx/MUy gate-drain 1.755 V at fast, 105 C (band 31, vtune 0.9 V; 1.67 V at fast, -40 C),
    BEYOND the kit's 1.65 V gate-source rating for the thin oxide (SG13G2 Process Specification, Sections
    2.1 NMOS and 2.2 PMOS), by 0.1 V at the fast corner hot, where the tail's current and the coil's Q
    give the largest swing (0.72 V a side); drain to bulk 1.77 V against the 12 V junction breakdown; MS
    drain-source 1.16 V; MIN/MIP 1.32 V. CA/CB 1.87 V and CF 1.37 V against the MIM's breakdown of at
    least 15 V (Section 2.12). Not yet brought within the rating (notes/vco-device-voltage.md).
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from band[k] to onk.
Sizing: the LSB changes the tank by about 19 fF per side, 0.46% of frequency in the highest band
at the typical corner, where a step is largest (a step is dC/2C and C is least there), so every
step stays under 0.5% at every corner; 31 steps span about 12.5% of frequency at the middle vtune. A wider span at this step limit would need more than 32 codes.
Fixed section CF: cap_cmim 24.7u x 24.7u (about 0.92 pF) between outp and outn, the tank capacitance
that the 0.5% step limit asks for besides the devices' own (the unit must stay under 1% of the
least tank capacitance), and which sets the band centre with the 1.5 nH coil.} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_outp lab=outp}
C {iopin.sym} -800 -760 0 0 {name=p_outn lab=outn}
C {ipin.sym} -800 -720 0 0 {name=p_band_4_ lab=band[4]}
C {ipin.sym} -800 -680 0 0 {name=p_band_3_ lab=band[3]}
C {ipin.sym} -800 -640 0 0 {name=p_band_2_ lab=band[2]}
C {ipin.sym} -800 -600 0 0 {name=p_band_1_ lab=band[1]}
C {ipin.sym} -800 -560 0 0 {name=p_band_0_ lab=band[0]}
C {iopin.sym} -800 -520 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l_MIN0_0 sig_type=std_logic lab=on0}
C {lab_pin.sym} -420 -800 0 0 {name=l_MIN0_1 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -380 -770 0 0 {name=l_MIN0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -800 0 0 {name=l_MIN0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -800 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -770 0 0 {name=l_MIP0_0 sig_type=std_logic lab=on0}
C {lab_pin.sym} -180 -800 0 0 {name=l_MIP0_1 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -140 -830 0 0 {name=l_MIP0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -800 0 0 {name=l_MIP0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 80 -800 0 0 {name=CA0 model=cap_cmim w=3.94u l=3.94u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -830 0 0 {name=l_CA0_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -770 0 0 {name=l_CA0_1 sig_type=std_logic lab=x0}
C {sg13g2_pr/cap_cmim.sym} 320 -800 0 0 {name=CB0 model=cap_cmim w=3.94u l=3.94u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l_CB0_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 -770 0 0 {name=l_CB0_1 sig_type=std_logic lab=y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MS0 w=5.3u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MS0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 540 -800 0 0 {name=l_MS0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 580 -770 0 0 {name=l_MS0_2 sig_type=std_logic lab=y0}
C {lab_pin.sym} 580 -800 0 0 {name=l_MS0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MDX0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l_MDX0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 780 -800 0 0 {name=l_MDX0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 820 -770 0 0 {name=l_MDX0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -800 0 0 {name=l_MDX0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MDY0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MDY0_0 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MDY0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MDY0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MDY0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MUX0 w=0.15u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MUX0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MUX0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MUX0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MUX0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MUY0 w=0.15u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l_MUY0_0 sig_type=std_logic lab=y0}
C {lab_pin.sym} -420 -600 0 0 {name=l_MUY0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} -380 -630 0 0 {name=l_MUY0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -600 0 0 {name=l_MUY0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MIN1_0 sig_type=std_logic lab=on1}
C {lab_pin.sym} -180 -600 0 0 {name=l_MIN1_1 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -140 -570 0 0 {name=l_MIN1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -600 0 0 {name=l_MIN1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -600 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -570 0 0 {name=l_MIP1_0 sig_type=std_logic lab=on1}
C {lab_pin.sym} 60 -600 0 0 {name=l_MIP1_1 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 100 -630 0 0 {name=l_MIP1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l_MIP1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 320 -600 0 0 {name=CA1 model=cap_cmim w=3.94u l=3.94u m=2 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l_CA1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -570 0 0 {name=l_CA1_1 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 560 -600 0 0 {name=CB1 model=cap_cmim w=3.94u l=3.94u m=2 spiceprefix=X}
C {lab_pin.sym} 560 -630 0 0 {name=l_CB1_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 -570 0 0 {name=l_CB1_1 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MS1 w=5.3u l=0.13u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l_MS1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 -600 0 0 {name=l_MS1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 820 -570 0 0 {name=l_MS1_2 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 -600 0 0 {name=l_MS1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MDX1 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MDX1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MDX1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MDX1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MDX1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=MDY1 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MDY1_0 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MDY1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MDY1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MDY1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MUX1 w=0.15u l=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MUX1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} -420 -400 0 0 {name=l_MUX1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} -380 -430 0 0 {name=l_MUX1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -400 0 0 {name=l_MUX1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MUY1 w=0.15u l=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 0 0 {name=l_MUY1_0 sig_type=std_logic lab=y1}
C {lab_pin.sym} -180 -400 0 0 {name=l_MUY1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} -140 -430 0 0 {name=l_MUY1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -400 0 0 {name=l_MUY1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l_MIN2_0 sig_type=std_logic lab=on2}
C {lab_pin.sym} 60 -400 0 0 {name=l_MIN2_1 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 100 -370 0 0 {name=l_MIN2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -400 0 0 {name=l_MIN2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l_MIP2_0 sig_type=std_logic lab=on2}
C {lab_pin.sym} 300 -400 0 0 {name=l_MIP2_1 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 340 -430 0 0 {name=l_MIP2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l_MIP2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 560 -400 0 0 {name=CA2 model=cap_cmim w=3.94u l=3.94u m=4 spiceprefix=X}
C {lab_pin.sym} 560 -430 0 0 {name=l_CA2_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 -370 0 0 {name=l_CA2_1 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=CB2 model=cap_cmim w=3.94u l=3.94u m=4 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l_CB2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -370 0 0 {name=l_CB2_1 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MS2 w=5.3u l=0.13u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MS2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MS2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MS2_2 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MS2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=MDX2 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MDX2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MDX2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MDX2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MDX2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MDY2 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l_MDY2_0 sig_type=std_logic lab=y2}
C {lab_pin.sym} -420 -200 0 0 {name=l_MDY2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} -380 -170 0 0 {name=l_MDY2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l_MDY2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=MUX2 w=0.15u l=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -170 0 0 {name=l_MUX2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} -180 -200 0 0 {name=l_MUX2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} -140 -230 0 0 {name=l_MUX2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -200 0 0 {name=l_MUX2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MUY2 w=0.15u l=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=l_MUY2_0 sig_type=std_logic lab=y2}
C {lab_pin.sym} 60 -200 0 0 {name=l_MUY2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 100 -230 0 0 {name=l_MUY2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l_MUY2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l_MIN3_0 sig_type=std_logic lab=on3}
C {lab_pin.sym} 300 -200 0 0 {name=l_MIN3_1 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 340 -170 0 0 {name=l_MIN3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l_MIN3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l_MIP3_0 sig_type=std_logic lab=on3}
C {lab_pin.sym} 540 -200 0 0 {name=l_MIP3_1 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 580 -230 0 0 {name=l_MIP3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_MIP3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CA3 model=cap_cmim w=3.94u l=3.94u m=8 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l_CA3_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 -170 0 0 {name=l_CA3_1 sig_type=std_logic lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1040 -200 0 0 {name=CB3 model=cap_cmim w=3.94u l=3.94u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 -230 0 0 {name=l_CB3_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 -170 0 0 {name=l_CB3_1 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MS3 w=5.3u l=0.13u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l_MS3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1260 -200 0 0 {name=l_MS3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1300 -170 0 0 {name=l_MS3_2 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1300 -200 0 0 {name=l_MS3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MDX3 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l_MDX3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} -420 0 0 0 {name=l_MDX3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} -380 30 0 0 {name=l_MDX3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l_MDX3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MDY3 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=l_MDY3_0 sig_type=std_logic lab=y3}
C {lab_pin.sym} -180 0 0 0 {name=l_MDY3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} -140 30 0 0 {name=l_MDY3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l_MDY3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MUX3 w=0.15u l=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l_MUX3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} 60 0 0 0 {name=l_MUX3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 100 -30 0 0 {name=l_MUX3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 0 {name=l_MUX3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MUY3 w=0.15u l=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_MUY3_0 sig_type=std_logic lab=y3}
C {lab_pin.sym} 300 0 0 0 {name=l_MUY3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 340 -30 0 0 {name=l_MUY3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l_MUY3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l_MIN4_0 sig_type=std_logic lab=on4}
C {lab_pin.sym} 540 0 0 0 {name=l_MIN4_1 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 580 30 0 0 {name=l_MIN4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l_MIN4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l_MIP4_0 sig_type=std_logic lab=on4}
C {lab_pin.sym} 780 0 0 0 {name=l_MIP4_1 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 820 -30 0 0 {name=l_MIP4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_MIP4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CA4 model=cap_cmim w=3.94u l=3.94u m=16 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l_CA4_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 30 0 0 {name=l_CA4_1 sig_type=std_logic lab=x4}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CB4 model=cap_cmim w=3.94u l=3.94u m=16 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_CB4_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 30 0 0 {name=l_CB4_1 sig_type=std_logic lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MS4 w=5.3u l=0.13u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l_MS4_0 sig_type=std_logic lab=x4}
C {lab_pin.sym} -420 200 0 0 {name=l_MS4_1 sig_type=std_logic lab=on4}
C {lab_pin.sym} -380 230 0 0 {name=l_MS4_2 sig_type=std_logic lab=y4}
C {lab_pin.sym} -380 200 0 0 {name=l_MS4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 0 {name=MDX4 w=0.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 0 {name=l_MDX4_0 sig_type=std_logic lab=x4}
C {lab_pin.sym} -180 200 0 0 {name=l_MDX4_1 sig_type=std_logic lab=on4}
C {lab_pin.sym} -140 230 0 0 {name=l_MDX4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 200 0 0 {name=l_MDX4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 0 {name=MDY4 w=0.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l_MDY4_0 sig_type=std_logic lab=y4}
C {lab_pin.sym} 60 200 0 0 {name=l_MDY4_1 sig_type=std_logic lab=on4}
C {lab_pin.sym} 100 230 0 0 {name=l_MDY4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 200 0 0 {name=l_MDY4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MUX4 w=0.15u l=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l_MUX4_0 sig_type=std_logic lab=x4}
C {lab_pin.sym} 300 200 0 0 {name=l_MUX4_1 sig_type=std_logic lab=on4}
C {lab_pin.sym} 340 170 0 0 {name=l_MUX4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_MUX4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MUY4 w=0.15u l=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l_MUY4_0 sig_type=std_logic lab=y4}
C {lab_pin.sym} 540 200 0 0 {name=l_MUY4_1 sig_type=std_logic lab=on4}
C {lab_pin.sym} 580 170 0 0 {name=l_MUY4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l_MUY4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CF model=cap_cmim w=24.7u l=24.7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l_CF_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l_CF_1 sig_type=std_logic lab=outn}
