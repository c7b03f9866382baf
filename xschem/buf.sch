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
L = 0.13 um for speed; p/n width ratio 2 in every stage.} -700 -1900 0 0 0.3 0.3 {}
C {ipin.sym} -600 -1180 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -1140 0 0 {name=p_inn lab=inn}
C {opin.sym} -600 -1100 0 0 {name=p_clk lab=clk}
C {opin.sym} -600 -1060 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -600 -1020 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -980 0 0 {name=p_vss lab=vss}
T {bias: vbp for the pmos of stages 1 and 2} 120 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MPB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l_MPB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1100 0 1 {name=l_MPB_b sig_type=std_logic lab=vdd}
N 180 -1100 160 -1100 {lab=vbp}
N 160 -1100 160 -1050 {lab=vbp}
N 160 -1050 220 -1050 {lab=vbp}
N 220 -1070 220 -1050 {lab=vbp}
N 220 -1050 220 -1030 {lab=vbp}
N 220 -1050 280 -1050 {lab=vbp}
C {lab_pin.sym} 280 -1050 0 1 {name=l_vbp sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 220 -1000 0 0 {name=RB w=1u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -970 0 1 {name=l_RB_m sig_type=std_logic lab=vss}
T {path p: inp -> clkb (stage 1, stage 2: split-biased amplifiers; stage 3: self-biased driver)} -40 -930 0 0 0.3 0.3 {}
C {lab_pin.sym} -40 -700 0 0 {name=l_inp sig_type=std_logic lab=inp}
N -40 -700 0 -700 {lab=inp}
N 0 -760 0 -700 {lab=inp}
N 0 -700 0 -640 {lab=inp}
N 0 -760 30 -760 {lab=inp}
N 0 -640 30 -640 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 60 -640 3 0 {name=CN1p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -760 3 0 {name=CP1p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 90 -760 130 -760 {lab=gp1p}
N 130 -760 180 -760 {lab=gp1p}
N 130 -790 130 -760 {lab=gp1p}
C {sg13g2_pr/rppd.sym} 130 -820 0 0 {name=RB1p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -850 0 0 {name=l_RB1p sig_type=std_logic lab=vbp}
N 90 -640 130 -640 {lab=gn1p}
N 130 -640 180 -640 {lab=gn1p}
N 130 -640 130 -560 {lab=gn1p}
N 130 -560 170 -560 {lab=gn1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -760 0 0 {name=MP1p w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -790 0 1 {name=l_MP1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -760 0 1 {name=l_MP1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -640 0 0 {name=MN1p w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -610 0 1 {name=l_MN1p_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -640 0 1 {name=l_MN1p_b sig_type=std_logic lab=vss}
N 220 -730 220 -700 {lab=o1p}
N 220 -700 220 -670 {lab=o1p}
N 220 -700 260 -700 {lab=o1p}
N 260 -700 260 -560 {lab=o1p}
N 230 -560 260 -560 {lab=o1p}
C {sg13g2_pr/rppd.sym} 200 -560 1 0 {name=RF1p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 -700 400 -700 {lab=o1p}
N 400 -760 400 -700 {lab=o1p}
N 400 -700 400 -640 {lab=o1p}
N 400 -760 430 -760 {lab=o1p}
N 400 -640 430 -640 {lab=o1p}
C {sg13g2_pr/cap_cmim.sym} 460 -640 3 0 {name=CN2p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -760 3 0 {name=CP2p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 490 -760 530 -760 {lab=gp2p}
N 530 -760 580 -760 {lab=gp2p}
N 530 -790 530 -760 {lab=gp2p}
C {sg13g2_pr/rppd.sym} 530 -820 0 0 {name=RB2p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -850 0 0 {name=l_RB2p sig_type=std_logic lab=vbp}
N 490 -640 530 -640 {lab=gn2p}
N 530 -640 580 -640 {lab=gn2p}
N 530 -640 530 -560 {lab=gn2p}
N 530 -560 570 -560 {lab=gn2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -760 0 0 {name=MP2p w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=l_MP2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -760 0 1 {name=l_MP2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -640 0 0 {name=MN2p w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -610 0 1 {name=l_MN2p_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -640 0 1 {name=l_MN2p_b sig_type=std_logic lab=vss}
N 620 -730 620 -700 {lab=o2p}
N 620 -700 620 -670 {lab=o2p}
N 620 -700 660 -700 {lab=o2p}
N 660 -700 660 -560 {lab=o2p}
N 630 -560 660 -560 {lab=o2p}
C {sg13g2_pr/rppd.sym} 600 -560 1 0 {name=RF2p w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -700 700 -700 {lab=o2p}
C {sg13g2_pr/cap_cmim.sym} 730 -700 3 0 {name=C3p model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 760 -700 800 -700 {lab=g3p}
N 800 -760 800 -700 {lab=g3p}
N 800 -700 800 -640 {lab=g3p}
N 800 -760 860 -760 {lab=g3p}
N 800 -640 860 -640 {lab=g3p}
N 800 -640 800 -560 {lab=g3p}
N 800 -560 850 -560 {lab=g3p}
C {sg13g2_pr/rppd.sym} 880 -560 1 0 {name=RF3p w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -760 0 0 {name=MP3p w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -790 0 1 {name=l_MP3p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -760 0 1 {name=l_MP3p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -640 0 0 {name=MN3p w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -610 0 1 {name=l_MN3p_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -640 0 1 {name=l_MN3p_b sig_type=std_logic lab=vss}
N 900 -730 900 -700 {lab=clkb}
N 900 -700 900 -670 {lab=clkb}
N 900 -700 940 -700 {lab=clkb}
N 940 -700 1000 -700 {lab=clkb}
N 940 -700 940 -560 {lab=clkb}
N 910 -560 940 -560 {lab=clkb}
C {lab_pin.sym} 1000 -700 0 1 {name=l_outp sig_type=std_logic lab=clkb}
T {path n: inn -> clk (stage 1, stage 2: split-biased amplifiers; stage 3: self-biased driver)} -40 -530 0 0 0.3 0.3 {}
C {lab_pin.sym} -40 -300 0 0 {name=l_inn sig_type=std_logic lab=inn}
N -40 -300 0 -300 {lab=inn}
N 0 -360 0 -300 {lab=inn}
N 0 -300 0 -240 {lab=inn}
N 0 -360 30 -360 {lab=inn}
N 0 -240 30 -240 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 60 -240 3 0 {name=CN1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -360 3 0 {name=CP1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 90 -360 130 -360 {lab=gp1n}
N 130 -360 180 -360 {lab=gp1n}
N 130 -390 130 -360 {lab=gp1n}
C {sg13g2_pr/rppd.sym} 130 -420 0 0 {name=RB1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -450 0 0 {name=l_RB1n sig_type=std_logic lab=vbp}
N 90 -240 130 -240 {lab=gn1n}
N 130 -240 180 -240 {lab=gn1n}
N 130 -240 130 -160 {lab=gn1n}
N 130 -160 170 -160 {lab=gn1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MP1n w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l_MP1n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -360 0 1 {name=l_MP1n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MN1n w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l_MN1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -240 0 1 {name=l_MN1n_b sig_type=std_logic lab=vss}
N 220 -330 220 -300 {lab=o1n}
N 220 -300 220 -270 {lab=o1n}
N 220 -300 260 -300 {lab=o1n}
N 260 -300 260 -160 {lab=o1n}
N 230 -160 260 -160 {lab=o1n}
C {sg13g2_pr/rppd.sym} 200 -160 1 0 {name=RF1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 -300 400 -300 {lab=o1n}
N 400 -360 400 -300 {lab=o1n}
N 400 -300 400 -240 {lab=o1n}
N 400 -360 430 -360 {lab=o1n}
N 400 -240 430 -240 {lab=o1n}
C {sg13g2_pr/cap_cmim.sym} 460 -240 3 0 {name=CN2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -360 3 0 {name=CP2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 490 -360 530 -360 {lab=gp2n}
N 530 -360 580 -360 {lab=gp2n}
N 530 -390 530 -360 {lab=gp2n}
C {sg13g2_pr/rppd.sym} 530 -420 0 0 {name=RB2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -450 0 0 {name=l_RB2n sig_type=std_logic lab=vbp}
N 490 -240 530 -240 {lab=gn2n}
N 530 -240 580 -240 {lab=gn2n}
N 530 -240 530 -160 {lab=gn2n}
N 530 -160 570 -160 {lab=gn2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=MP2n w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l_MP2n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -360 0 1 {name=l_MP2n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MN2n w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l_MN2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -240 0 1 {name=l_MN2n_b sig_type=std_logic lab=vss}
N 620 -330 620 -300 {lab=o2n}
N 620 -300 620 -270 {lab=o2n}
N 620 -300 660 -300 {lab=o2n}
N 660 -300 660 -160 {lab=o2n}
N 630 -160 660 -160 {lab=o2n}
C {sg13g2_pr/rppd.sym} 600 -160 1 0 {name=RF2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -300 700 -300 {lab=o2n}
C {sg13g2_pr/cap_cmim.sym} 730 -300 3 0 {name=C3n model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 760 -300 800 -300 {lab=g3n}
N 800 -360 800 -300 {lab=g3n}
N 800 -300 800 -240 {lab=g3n}
N 800 -360 860 -360 {lab=g3n}
N 800 -240 860 -240 {lab=g3n}
N 800 -240 800 -160 {lab=g3n}
N 800 -160 850 -160 {lab=g3n}
C {sg13g2_pr/rppd.sym} 880 -160 1 0 {name=RF3n w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -360 0 0 {name=MP3n w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l_MP3n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -360 0 1 {name=l_MP3n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=MN3n w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -210 0 1 {name=l_MN3n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -240 0 1 {name=l_MN3n_b sig_type=std_logic lab=vss}
N 900 -330 900 -300 {lab=clk}
N 900 -300 900 -270 {lab=clk}
N 900 -300 940 -300 {lab=clk}
N 940 -300 1000 -300 {lab=clk}
N 940 -300 940 -160 {lab=clk}
N 910 -160 940 -160 {lab=clk}
C {lab_pin.sym} 1000 -300 0 1 {name=l_outn sig_type=std_logic lab=clk}
C {lab_wire.sym} 90 -760 0 0 {name=l_gp1p sig_type=std_logic lab=gp1p}
C {lab_wire.sym} 90 -640 0 0 {name=l_gn1p sig_type=std_logic lab=gn1p}
C {lab_wire.sym} 260 -700 0 0 {name=l_o1p sig_type=std_logic lab=o1p}
C {lab_wire.sym} 490 -760 0 0 {name=l_gp2p sig_type=std_logic lab=gp2p}
C {lab_wire.sym} 490 -640 0 0 {name=l_gn2p sig_type=std_logic lab=gn2p}
C {lab_wire.sym} 660 -700 0 0 {name=l_o2p sig_type=std_logic lab=o2p}
C {lab_wire.sym} 760 -700 0 0 {name=l_g3p sig_type=std_logic lab=g3p}
C {lab_wire.sym} 90 -360 0 0 {name=l_gp1n sig_type=std_logic lab=gp1n}
C {lab_wire.sym} 90 -240 0 0 {name=l_gn1n sig_type=std_logic lab=gn1n}
C {lab_wire.sym} 260 -300 0 0 {name=l_o1n sig_type=std_logic lab=o1n}
C {lab_wire.sym} 490 -360 0 0 {name=l_gp2n sig_type=std_logic lab=gp2n}
C {lab_wire.sym} 490 -240 0 0 {name=l_gn2n sig_type=std_logic lab=gn2n}
C {lab_wire.sym} 660 -300 0 0 {name=l_o2n sig_type=std_logic lab=o2n}
C {lab_wire.sym} 760 -300 0 0 {name=l_g3n sig_type=std_logic lab=g3n}
