v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: leaf cell; this xschem schematic is its source

CML-to-CMOS converter and clock driver between the LC VCO's outputs (a sine of about 0.24 to 0.7 V a side
around a common mode near vdd, 3.2 to 4.0 GHz over the bands and corners) and the ADC's clock pin and the
divider.

Topology (two equal paths; inn -> clk, inp -> clkb, so clk is high while inp > inn; three inverting
stages a path, each fed through cap_cmim so that each sets its own bias):
- vbp: a pmos diode MPB (3 um) with RB (rppd 1 x 7.2 um, about 1.9 kohm) to vss, shared by both paths:
  about 190 uA at typical, 140 uA at the slow corner cold, 260 uA at the fast corner.
- stage 1, split-biased amplifier (n 3 / p 6 um): the VCO side reaches the nmos gate (gn) and the pmos
  gate (gp) through a 7 x 7 um cap_cmim each (about 75 fF, against about 10 fF of gate). gp sits at vbp
  through rppd 0.5 x 40 um (about 20 kohm), so the pmos mirrors MPB twice, about 310 uA at typical;
  rf (rppd 0.5 x 40 um) from the output to gn lets the nmos settle at the gate voltage that carries that
  current, about 0.8 V. Why not a plain self-biased inverter: at ss, 1.14 V and -40 C the two devices of an
  inverter held at its switching point (vdd/2) are both near threshold and pass about 20 uA; its gain at
  3.6 GHz is under 1, too little for the VCO's 0.24 V a side there (band 0). Here both devices carry a
  mirrored current with their gates well above threshold, so the stage has a gain of about 3 at 3.6 GHz
  even there (small-signal, with the next stage as load).
- stage 2, the same split-biased amplifier at twice the size (n 6 / p 12 um, two fingers), fed from stage 1
  through its own pair of 7 x 7 um caps; about 620 uA at typical. With a sine of 0.15 V a side at the
  input at ss, 1.14 V, -40 C its output swings 0.34 to 1.07 V and clk rail to rail; the VCO gives at
  least 0.24 V a side on any band at any corner.
- stage 3 (n 16 / p 32 um, four fingers) drives each output: the ADC clock pin (about 50 fF) and on clk
  also the divider's first 2/3 cell and retiming flop (about 33 um of gate, 45 fF) and their wire, with
  edges of about 40 ps at the slow corner. Stages 1 and 2 sit near 0.8 V, not at stage 3's switching
  point, so stage 3 is fed through a 14 x 14 um cap_cmim (about 300 fF, against about 100 fF of gate
  and Miller load) and self-biased by rf3 (rppd 0.5 x 20 um, about 10 kohm, a 3 ns settling constant and
  a high-pass corner near 40 MHz): it slices its input at its mean, so the duty stays near 50% at every
  corner, band and temperature without any trim.
The two paths are not coupled to each other: a cross-coupled pair between them would hold both in one
state whenever their drive is weak.
Supply current with the VCO running: 2.0 to 3.2 mA over the corners at both temperature ends and every band
(bench runs of the buffer with the VCO and divider; the buf bench prints its own figure).
Simulation: at DC stage 3 holds clk and clkb at its switching point, which leaves the divider's TSPC
cells without a unique DC state; the benches that clock the divider from this cell start it with clk low
and clkb high (.ic), as the loop's reset state.
L = 0.13 um for speed; p/n width ratio 2 in every stage.} -800 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_inp lab=inp}
C {ipin.sym} -800 -760 0 0 {name=p_inn lab=inn}
C {opin.sym} -800 -720 0 0 {name=p_clk lab=clk}
C {opin.sym} -800 -680 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -800 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -600 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1000 0 0 {name=MPB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -970 0 0 {name=l_MPB_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -420 -1000 0 0 {name=l_MPB_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -380 -1030 0 0 {name=l_MPB_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -1000 0 0 {name=l_MPB_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -160 -1000 0 0 {name=RB w=1u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -1030 0 0 {name=l_RB_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -160 -970 0 0 {name=l_RB_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=CN1p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -830 0 0 {name=l_CN1p_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -770 0 0 {name=l_CN1p_1 sig_type=std_logic lab=gn1p}
C {sg13g2_pr/cap_cmim.sym} -280 -800 0 0 {name=CP1p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -830 0 0 {name=l_CP1p_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -770 0 0 {name=l_CP1p_1 sig_type=std_logic lab=gp1p}
C {sg13g2_pr/rppd.sym} -160 -800 0 0 {name=RB1p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -830 0 0 {name=l_RB1p_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -160 -770 0 0 {name=l_RB1p_1 sig_type=std_logic lab=gp1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -800 0 0 {name=MP1p w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -770 0 0 {name=l_MP1p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 60 -800 0 0 {name=l_MP1p_1 sig_type=std_logic lab=gp1p}
C {lab_pin.sym} 100 -830 0 0 {name=l_MP1p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -800 0 0 {name=l_MP1p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -800 0 0 {name=MN1p w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 0 {name=l_MN1p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 300 -800 0 0 {name=l_MN1p_1 sig_type=std_logic lab=gn1p}
C {lab_pin.sym} 340 -770 0 0 {name=l_MN1p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -800 0 0 {name=l_MN1p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 560 -800 0 0 {name=RF1p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -830 0 0 {name=l_RF1p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 560 -770 0 0 {name=l_RF1p_1 sig_type=std_logic lab=gn1p}
C {sg13g2_pr/cap_cmim.sym} 800 -800 0 0 {name=CN2p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=l_CN2p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 800 -770 0 0 {name=l_CN2p_1 sig_type=std_logic lab=gn2p}
C {sg13g2_pr/cap_cmim.sym} 920 -800 0 0 {name=CP2p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l_CP2p_0 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 920 -770 0 0 {name=l_CP2p_1 sig_type=std_logic lab=gp2p}
C {sg13g2_pr/rppd.sym} 1040 -800 0 0 {name=RB2p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -830 0 0 {name=l_RB2p_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 -770 0 0 {name=l_RB2p_1 sig_type=std_logic lab=gp2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MP2p w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MP2p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MP2p_1 sig_type=std_logic lab=gp2p}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MP2p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MP2p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -800 0 0 {name=MN2p w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -830 0 0 {name=l_MN2p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1500 -800 0 0 {name=l_MN2p_1 sig_type=std_logic lab=gn2p}
C {lab_pin.sym} 1540 -770 0 0 {name=l_MN2p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -800 0 0 {name=l_MN2p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 -800 0 0 {name=RF2p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -830 0 0 {name=l_RF2p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1760 -770 0 0 {name=l_RF2p_1 sig_type=std_logic lab=gn2p}
C {sg13g2_pr/cap_cmim.sym} 2000 -800 0 0 {name=C3p model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 0 {name=l_C3p_0 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 2000 -770 0 0 {name=l_C3p_1 sig_type=std_logic lab=g3p}
C {sg13g2_pr/rppd.sym} 2120 -800 0 0 {name=RF3p w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -830 0 0 {name=l_RF3p_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2120 -770 0 0 {name=l_RF3p_1 sig_type=std_logic lab=g3p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -800 0 0 {name=MP3p w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -770 0 0 {name=l_MP3p_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2340 -800 0 0 {name=l_MP3p_1 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 2380 -830 0 0 {name=l_MP3p_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l_MP3p_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -800 0 0 {name=MN3p w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 0 {name=l_MN3p_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2580 -800 0 0 {name=l_MN3p_1 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 2620 -770 0 0 {name=l_MN3p_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -800 0 0 {name=l_MN3p_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=CN1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l_CN1n_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} -400 -370 0 0 {name=l_CN1n_1 sig_type=std_logic lab=gn1n}
C {sg13g2_pr/cap_cmim.sym} -280 -400 0 0 {name=CP1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l_CP1n_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} -280 -370 0 0 {name=l_CP1n_1 sig_type=std_logic lab=gp1n}
C {sg13g2_pr/rppd.sym} -160 -400 0 0 {name=RB1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -430 0 0 {name=l_RB1n_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -160 -370 0 0 {name=l_RB1n_1 sig_type=std_logic lab=gp1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MP1n w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -370 0 0 {name=l_MP1n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 60 -400 0 0 {name=l_MP1n_1 sig_type=std_logic lab=gp1n}
C {lab_pin.sym} 100 -430 0 0 {name=l_MP1n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -400 0 0 {name=l_MP1n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MN1n w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l_MN1n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 300 -400 0 0 {name=l_MN1n_1 sig_type=std_logic lab=gn1n}
C {lab_pin.sym} 340 -370 0 0 {name=l_MN1n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -400 0 0 {name=l_MN1n_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 560 -400 0 0 {name=RF1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -430 0 0 {name=l_RF1n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 560 -370 0 0 {name=l_RF1n_1 sig_type=std_logic lab=gn1n}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=CN2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l_CN2n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 800 -370 0 0 {name=l_CN2n_1 sig_type=std_logic lab=gn2n}
C {sg13g2_pr/cap_cmim.sym} 920 -400 0 0 {name=CP2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l_CP2n_0 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 920 -370 0 0 {name=l_CP2n_1 sig_type=std_logic lab=gp2n}
C {sg13g2_pr/rppd.sym} 1040 -400 0 0 {name=RB2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -430 0 0 {name=l_RB2n_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 -370 0 0 {name=l_RB2n_1 sig_type=std_logic lab=gp2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MP2n w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MP2n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MP2n_1 sig_type=std_logic lab=gp2n}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MP2n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MP2n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -400 0 0 {name=MN2n w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -430 0 0 {name=l_MN2n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1500 -400 0 0 {name=l_MN2n_1 sig_type=std_logic lab=gn2n}
C {lab_pin.sym} 1540 -370 0 0 {name=l_MN2n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -400 0 0 {name=l_MN2n_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 -400 0 0 {name=RF2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -430 0 0 {name=l_RF2n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1760 -370 0 0 {name=l_RF2n_1 sig_type=std_logic lab=gn2n}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=C3n model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l_C3n_0 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 2000 -370 0 0 {name=l_C3n_1 sig_type=std_logic lab=g3n}
C {sg13g2_pr/rppd.sym} 2120 -400 0 0 {name=RF3n w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -430 0 0 {name=l_RF3n_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 -370 0 0 {name=l_RF3n_1 sig_type=std_logic lab=g3n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -400 0 0 {name=MP3n w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -370 0 0 {name=l_MP3n_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2340 -400 0 0 {name=l_MP3n_1 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 2380 -430 0 0 {name=l_MP3n_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l_MP3n_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MN3n w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l_MN3n_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2580 -400 0 0 {name=l_MN3n_1 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 2620 -370 0 0 {name=l_MN3n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -400 0 0 {name=l_MN3n_3 sig_type=std_logic lab=vss}
