v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cbank_fine: leaf cell; this xschem schematic is its source

4-bit binary-weighted switched-capacitor fine bank (ports outp outn fine[3]..fine[0] vdd vss).
Code: higher fine code = higher frequency. fine[k]=1 switches 2^k units OFF; the middle code 8 leaves
7 units on. Same unit as the coarse bank, scaled down (bit k holds m=2^k copies):
  CA/CB: cap_cmim 1.4u x 1.4u (about 3 fF) from outp to xk and from outn to yk.
  MS: sg13_lv_nmos w=1u l=0.13u, differential switch between xk and yk, gate onk (Q of the unit about 25).
  MDx/MDy: sg13_lv_nmos w=0.15u l=0.13u to vss and MUx/MUy: sg13_lv_pmos w=0.15u l=2u to vdd, gate onk:
    plates at 0 V when on, at vdd when off (reverse-biased switch junctions).
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from fine[k] to onk.
  Device voltages, worst over the cycle (stress mode of benches/vco.py: tail from the bias cell, bands 31 and 0, fine codes 15 and 0,
    vtune 0.3 to 0.9 V and 0.1 V, every corner at -40 and 105 C; transistors (schematic), on these cells):
    an off unit's MS, MDx/MDy, MUx/MUy gate-drain 1.61 V at fast, 105 C (band 31, fine 15, vtune 0.9 V),
    0.04 V under the kit's 1.65 V gate-source rating (SG13G2 Process Specification, Sections 2.1 and
    2.2); drain to bulk 1.63 V (junction breakdown 12 V); MIN/MIP 1.29 V; CA/CB 1.95 V against the MIM's
    15 V (Section 2.12).
Sizing: one unit changes the tank by about 2.5 fF per side, 0.03 to 0.06% of frequency near
3.6 GHz over the corners (under the 0.1% limit with margin); 15 units span about 0.6%, more than
a coarse step, for the drift tracker.} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_outp lab=outp}
C {iopin.sym} -800 -760 0 0 {name=p_outn lab=outn}
C {ipin.sym} -800 -720 0 0 {name=p_fine_3_ lab=fine[3]}
C {ipin.sym} -800 -680 0 0 {name=p_fine_2_ lab=fine[2]}
C {ipin.sym} -800 -640 0 0 {name=p_fine_1_ lab=fine[1]}
C {ipin.sym} -800 -600 0 0 {name=p_fine_0_ lab=fine[0]}
C {iopin.sym} -800 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l_MIN0_0 sig_type=std_logic lab=on0}
C {lab_pin.sym} -420 -800 0 0 {name=l_MIN0_1 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} -380 -770 0 0 {name=l_MIN0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -800 0 0 {name=l_MIN0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -800 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -770 0 0 {name=l_MIP0_0 sig_type=std_logic lab=on0}
C {lab_pin.sym} -180 -800 0 0 {name=l_MIP0_1 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} -140 -830 0 0 {name=l_MIP0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -800 0 0 {name=l_MIP0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 80 -800 0 0 {name=CA0 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -830 0 0 {name=l_CA0_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -770 0 0 {name=l_CA0_1 sig_type=std_logic lab=x0}
C {sg13g2_pr/cap_cmim.sym} 320 -800 0 0 {name=CB0 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l_CB0_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 -770 0 0 {name=l_CB0_1 sig_type=std_logic lab=y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MS0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 540 -800 0 0 {name=l_MS0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 580 -770 0 0 {name=l_MS0_2 sig_type=std_logic lab=y0}
C {lab_pin.sym} 580 -800 0 0 {name=l_MS0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MDX0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l_MDX0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 780 -800 0 0 {name=l_MDX0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 820 -770 0 0 {name=l_MDX0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -800 0 0 {name=l_MDX0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MDY0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MDY0_0 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MDY0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MDY0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MDY0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MUX0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MUX0_0 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MUX0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MUX0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MUX0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MUY0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l_MUY0_0 sig_type=std_logic lab=y0}
C {lab_pin.sym} -420 -600 0 0 {name=l_MUY0_1 sig_type=std_logic lab=on0}
C {lab_pin.sym} -380 -630 0 0 {name=l_MUY0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -600 0 0 {name=l_MUY0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MIN1_0 sig_type=std_logic lab=on1}
C {lab_pin.sym} -180 -600 0 0 {name=l_MIN1_1 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} -140 -570 0 0 {name=l_MIN1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -600 0 0 {name=l_MIN1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -600 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -570 0 0 {name=l_MIP1_0 sig_type=std_logic lab=on1}
C {lab_pin.sym} 60 -600 0 0 {name=l_MIP1_1 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 100 -630 0 0 {name=l_MIP1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l_MIP1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 320 -600 0 0 {name=CA1 model=cap_cmim w=1.4u l=1.4u m=2 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l_CA1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -570 0 0 {name=l_CA1_1 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 560 -600 0 0 {name=CB1 model=cap_cmim w=1.4u l=1.4u m=2 spiceprefix=X}
C {lab_pin.sym} 560 -630 0 0 {name=l_CB1_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 -570 0 0 {name=l_CB1_1 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MS1 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l_MS1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 -600 0 0 {name=l_MS1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 820 -570 0 0 {name=l_MS1_2 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 -600 0 0 {name=l_MS1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MDX1 w=0.15u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MDX1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MDX1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MDX1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MDX1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=MDY1 w=0.15u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MDY1_0 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MDY1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MDY1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MDY1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MUX1 w=0.15u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MUX1_0 sig_type=std_logic lab=x1}
C {lab_pin.sym} -420 -400 0 0 {name=l_MUX1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} -380 -430 0 0 {name=l_MUX1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -400 0 0 {name=l_MUX1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MUY1 w=0.15u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 0 0 {name=l_MUY1_0 sig_type=std_logic lab=y1}
C {lab_pin.sym} -180 -400 0 0 {name=l_MUY1_1 sig_type=std_logic lab=on1}
C {lab_pin.sym} -140 -430 0 0 {name=l_MUY1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -400 0 0 {name=l_MUY1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l_MIN2_0 sig_type=std_logic lab=on2}
C {lab_pin.sym} 60 -400 0 0 {name=l_MIN2_1 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 100 -370 0 0 {name=l_MIN2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -400 0 0 {name=l_MIN2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l_MIP2_0 sig_type=std_logic lab=on2}
C {lab_pin.sym} 300 -400 0 0 {name=l_MIP2_1 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 340 -430 0 0 {name=l_MIP2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l_MIP2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 560 -400 0 0 {name=CA2 model=cap_cmim w=1.4u l=1.4u m=4 spiceprefix=X}
C {lab_pin.sym} 560 -430 0 0 {name=l_CA2_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 -370 0 0 {name=l_CA2_1 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=CB2 model=cap_cmim w=1.4u l=1.4u m=4 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l_CB2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -370 0 0 {name=l_CB2_1 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MS2 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MS2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MS2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MS2_2 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MS2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=MDX2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MDX2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MDX2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MDX2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MDX2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MDY2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l_MDY2_0 sig_type=std_logic lab=y2}
C {lab_pin.sym} -420 -200 0 0 {name=l_MDY2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} -380 -170 0 0 {name=l_MDY2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l_MDY2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=MUX2 w=0.15u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -170 0 0 {name=l_MUX2_0 sig_type=std_logic lab=x2}
C {lab_pin.sym} -180 -200 0 0 {name=l_MUX2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} -140 -230 0 0 {name=l_MUX2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -200 0 0 {name=l_MUX2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MUY2 w=0.15u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=l_MUY2_0 sig_type=std_logic lab=y2}
C {lab_pin.sym} 60 -200 0 0 {name=l_MUY2_1 sig_type=std_logic lab=on2}
C {lab_pin.sym} 100 -230 0 0 {name=l_MUY2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l_MUY2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l_MIN3_0 sig_type=std_logic lab=on3}
C {lab_pin.sym} 300 -200 0 0 {name=l_MIN3_1 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 340 -170 0 0 {name=l_MIN3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l_MIN3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l_MIP3_0 sig_type=std_logic lab=on3}
C {lab_pin.sym} 540 -200 0 0 {name=l_MIP3_1 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 580 -230 0 0 {name=l_MIP3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_MIP3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CA3 model=cap_cmim w=1.4u l=1.4u m=8 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l_CA3_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 -170 0 0 {name=l_CA3_1 sig_type=std_logic lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1040 -200 0 0 {name=CB3 model=cap_cmim w=1.4u l=1.4u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 -230 0 0 {name=l_CB3_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 -170 0 0 {name=l_CB3_1 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MS3 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l_MS3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1260 -200 0 0 {name=l_MS3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1300 -170 0 0 {name=l_MS3_2 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1300 -200 0 0 {name=l_MS3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MDX3 w=0.15u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l_MDX3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} -420 0 0 0 {name=l_MDX3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} -380 30 0 0 {name=l_MDX3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l_MDX3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MDY3 w=0.15u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=l_MDY3_0 sig_type=std_logic lab=y3}
C {lab_pin.sym} -180 0 0 0 {name=l_MDY3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} -140 30 0 0 {name=l_MDY3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l_MDY3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MUX3 w=0.15u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l_MUX3_0 sig_type=std_logic lab=x3}
C {lab_pin.sym} 60 0 0 0 {name=l_MUX3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 100 -30 0 0 {name=l_MUX3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 0 {name=l_MUX3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MUY3 w=0.15u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_MUY3_0 sig_type=std_logic lab=y3}
C {lab_pin.sym} 300 0 0 0 {name=l_MUY3_1 sig_type=std_logic lab=on3}
C {lab_pin.sym} 340 -30 0 0 {name=l_MUY3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l_MUY3_3 sig_type=std_logic lab=vdd}
