v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: leaf cell; this xschem schematic is its source

CML-to-CMOS converter and clock driver between the LC VCO's outputs (a sine of 0.4-0.6 V a side around
a common mode near vdd, 3.3-3.95 GHz) and the ADC's clock pin and the divider.

Topology (two equal paths; inn -> clk, inp -> clkb, so clk is high while inp > inn):
- cc: cap_cmim 10 x 10 um (about 150 fF) couples each side into the gate of stage 1 and blocks the VCO's
  common mode. Against stage 1's gate (about 12 fF) it passes about 90% of the swing.
- stage 1 (n 3 um / p 6 um) is self-biased by rf, rppd 0.5 x 40 um (about 20 kohm) from its output to its
  input: the gate then sits at the inverter's own switching point, so the sine is sliced at its mean and the
  duty starts near 50% at every corner without any bias circuit. rf times the coupling and gate capacitance
  (about 3 ns) settles the bias within tens of ns and leaves the high-pass corner below 0.1 GHz for large
  signals; the small-signal input resistance rf/(1+A) of about 2 kohm still puts the corner near 1 GHz,
  far under 3.3 GHz. Its square-wave feedback through rf is about 4% of the input.
- stage 2 (n 6 / p 12 um), with weak cross-coupled inverters (n 1.5 / p 3 um, both directions) between the
  two paths' stage-2 outputs: they pull the two paths to be complementary, which evens out the duty error
  that equal rise/fall skew gives both paths.
- stage 3 (n 16 / p 32 um, four fingers) drives each output: the ADC clock pin (about 50 fF) and on
  clk also the divider's first 2/3 cell and retiming flop (about 33 um of gate, 45 fF) and their wire,
  with edges of about 40 ps at the slow corner (a first sizing at 10/20 um, driven by a 4/8 um stage 2,
  gave near-sine 100-ps edges at 3.9 GHz there, too slow for the TSPC cells). Taper about 3 per stage.
P/N width ratio 2 in every stage, so each stage's switching point follows stage 1's; L = 0.13 um for speed.} -800 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_inp lab=inp}
C {ipin.sym} -800 -760 0 0 {name=p_inn lab=inn}
C {opin.sym} -800 -720 0 0 {name=p_clk lab=clk}
C {opin.sym} -800 -680 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -800 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -600 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=Ccp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -830 0 0 {name=l_Ccp_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -770 0 0 {name=l_Ccp_1 sig_type=std_logic lab=g1p}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -800 0 0 {name=MP1p w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -770 0 0 {name=l_MP1p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -180 -800 0 0 {name=l_MP1p_1 sig_type=std_logic lab=g1p}
C {lab_pin.sym} -140 -830 0 0 {name=l_MP1p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -800 0 0 {name=l_MP1p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -800 0 0 {name=MN1p w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -830 0 0 {name=l_MN1p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 60 -800 0 0 {name=l_MN1p_1 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 100 -770 0 0 {name=l_MN1p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -800 0 0 {name=l_MN1p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -800 0 0 {name=Rfp w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l_Rfp_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 320 -770 0 0 {name=l_Rfp_1 sig_type=std_logic lab=g1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -800 0 0 {name=MP2p w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -770 0 0 {name=l_MP2p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 540 -800 0 0 {name=l_MP2p_1 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 580 -830 0 0 {name=l_MP2p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l_MP2p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MN2p w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l_MN2p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 780 -800 0 0 {name=l_MN2p_1 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 820 -770 0 0 {name=l_MN2p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -800 0 0 {name=l_MN2p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -800 0 0 {name=MP3p w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MP3p_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MP3p_1 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MP3p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MP3p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=MN3p w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MN3p_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MN3p_1 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MN3p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MN3p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -600 0 0 {name=Ccn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -630 0 0 {name=l_Ccn_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} -400 -570 0 0 {name=l_Ccn_1 sig_type=std_logic lab=g1n}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -600 0 0 {name=MP1n w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -570 0 0 {name=l_MP1n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -180 -600 0 0 {name=l_MP1n_1 sig_type=std_logic lab=g1n}
C {lab_pin.sym} -140 -630 0 0 {name=l_MP1n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -600 0 0 {name=l_MP1n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MN1n w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_MN1n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 60 -600 0 0 {name=l_MN1n_1 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 100 -570 0 0 {name=l_MN1n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -600 0 0 {name=l_MN1n_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -600 0 0 {name=Rfn w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l_Rfn_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 320 -570 0 0 {name=l_Rfn_1 sig_type=std_logic lab=g1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MP2n w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 0 {name=l_MP2n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 540 -600 0 0 {name=l_MP2n_1 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 580 -630 0 0 {name=l_MP2n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l_MP2n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MN2n w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l_MN2n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 780 -600 0 0 {name=l_MN2n_1 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 820 -570 0 0 {name=l_MN2n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -600 0 0 {name=l_MN2n_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MP3n w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MP3n_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MP3n_1 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MP3n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MP3n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=MN3n w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MN3n_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MN3n_1 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MN3n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MN3n_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPxp w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MPxp_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -420 -400 0 0 {name=l_MPxp_1 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -380 -430 0 0 {name=l_MPxp_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -400 0 0 {name=l_MPxp_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -400 0 0 {name=MNxp w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 0 {name=l_MNxp_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -180 -400 0 0 {name=l_MNxp_1 sig_type=std_logic lab=o2p}
C {lab_pin.sym} -140 -370 0 0 {name=l_MNxp_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l_MNxp_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MPxn w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -370 0 0 {name=l_MPxn_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 60 -400 0 0 {name=l_MPxn_1 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 100 -430 0 0 {name=l_MPxn_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -400 0 0 {name=l_MPxn_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MNxn w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l_MNxn_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 300 -400 0 0 {name=l_MNxn_1 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 340 -370 0 0 {name=l_MNxn_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -400 0 0 {name=l_MNxn_3 sig_type=std_logic lab=vss}
