v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: leaf cell; this xschem schematic is its source
Ports: inp inn pd clk clkb vdd vss (pd, the power-down input, added to the ports of the block table).

CML-to-CMOS converter and clock driver between the LC VCO's outputs (a sine of about 0.24 to 0.7 V a side
around a common mode near vdd, 3.2 to 4.0 GHz over the bands and corners) and the ADC's clock pin and the
divider.

Topology (two equal paths; inn -> clk, inp -> clkb, so clk is high while inp > inn; three inverting
stages a path, each fed through cap_cmim so that each sets its own bias):
- vbp: a pmos diode MPB (3 um) with RB (rppd 1 x 6.95 um, about 1.85 kohm) to vss through the switch
  MNRB, shared by both paths: about 190 uA at typical, 140 uA at the slow corner cold, 260 uA at the
  fast corner.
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
  a high-pass corner near 40 MHz) from its output through a pass gate (MNT/MPT, below): it slices its
  input at its mean, so the duty stays near 50% at every corner, band and temperature without any trim.
The two paths are not coupled to each other: a cross-coupled pair between them would hold both in one
state whenever their drive is weak.
Power-down (pd high; pdb from the inverter MPI/MNI): clk held low, clkb held high, no current but leakage.
- MNRB (10 um, two fingers, gate pdb) opens RB's path and MPPD (1 um, gate pdb) pulls vbp to vdd: MPB
  and every stage-1 and stage-2 pmos are off (their gates reach vdd through the 20 kohm bias resistors),
  and each stage-1 and stage-2 output settles on its nmos's leakage alone (about 0.1 V). MNRB is wide for
  a small drop in RB's path (9 to 18 mV, about 60 ohm), which RB's shorter length (6.95 um, from 7.2 um)
  takes back: vbp 0.2886, 0.3642 and 0.4524 V at slow -40 C, typical 27 C and fast 105 C with the tank
  at vdd, against 0.2889, 0.3643 and 0.4514 V without the switch (operating points of the cell, schematic).
- each rf3 reaches its output through a pass gate (MNT 1 um, gate pdb; MPT 2 um, gate pd), open in
  power-down, and its output-side end (fn, fp) is pulled to a rail: fn to vdd by MPXn (1 um, gate pdb),
  fp to vss by MNXp (0.5 um, gate pd). Stage 3's input follows through rf3 with no current (it holds only
  gates and the coupling cap): g3n at vdd, so clk is driven low by MN3n; g3p at vss, so clkb is driven
  high by MP3p. Without the pass gate rf3 would carry vdd / 10 kohm, about 120 uA, from the driven
  output back to the held input. The pass gate carries only rf3's feedback current, which has no DC part:
  its on-resistance (lowest with its output at a rail, where one of its two devices has its full gate
  drive) adds to rf3's; the duty moved by 0.10 to 0.23 points, clk's alone by up to 0.5 (worst of both
  outputs and both ends, buf bench: 48.45 to 48.68% at slow -40 C, 50.18 to 50.28% at fast 105 C; 48.45
  to 50.40% over the six corner and temperature points before, 48.68 to 50.56% after). MPT is twice MNT for equal
  conduction with the output high and low. The pulls carry no DC current, so they are small.
- In power-down buf draws 0.18 nA at slow -40 C, 0.86 nA at typical -40 C, 4.6 nA at fast -40 C,
  14 nA at slow 105 C, 0.11 uA at typical 105 C and 0.59 uA at fast 105 C, the drivers' off-state
  leakage (the buf bench's power-down deck, schematic; the bench prints it at each corner it runs).
Supply current with the VCO running: 2.0 to 3.2 mA over the corners at both temperature ends and every band
(bench runs of the buffer with the VCO and divider; the buf bench prints its own figure).
Simulation: at DC with pd low stage 3 holds clk and clkb at its switching point, which leaves the divider's
TSPC cells without a unique DC state; the benches that clock the divider from this cell start it with clk
low and clkb high (.ic), as the loop's reset state, and the divider's nodes from its power-down state.
Drawing: the power-down inverter at the top left (pd in, pdb out); the bias diode MPB over RB over its
switch MNRB, MPPD beside MPB on vbp; vbp runs from them as one line down the left side and along the
top of each path to the four bias resistors (RB1p and RB2p above path p, RB1n and RB2n above path n).
Path p (inp -> clkb) above path n (inn -> clk), the same drawing, each from left to right: the
input splitting to the two caps of stage 1 (pmos gate above, nmos gate below), stage 1 upright with its
feedback resistor under it, the same for stage 2, the coupling cap and stage 3 with its self-bias
resistor under it, then the pass gate (MNT, MPT side by side, the output above, the resistor's end fn or
fp below) and that end's pull device, the output at the right. pd and pdb are labels at the gates.
L = 0.13 um for speed; p/n width ratio 2 in every stage.} 1420 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -40 -700 0 0 {name=p_inp lab=inp}
C {ipin.sym} -40 -100 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -1180 0 0 {name=p_pd lab=pd}
C {opin.sym} 1300 -100 0 0 {name=p_clk lab=clk}
C {opin.sym} 1300 -700 0 0 {name=p_clkb lab=clkb}
C {iopin.sym} -600 -1140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -1100 0 0 {name=p_vss lab=vss}
T {bias: vbp for the pmos of stages 1 and 2 (RB's switch MNRB and vbp's pull-up MPPD for power-down)} 120 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=MPB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l_MPB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1100 0 1 {name=l_MPB_b sig_type=std_logic lab=vdd}
N 180 -1100 160 -1100 {lab=vbp}
N 160 -1100 160 -1050 {lab=vbp}
N 160 -1050 220 -1050 {lab=vbp}
N 220 -1070 220 -1050 {lab=vbp}
N 220 -1050 220 -1030 {lab=vbp}
N 160 -1050 -160 -1050 {lab=vbp}
N -160 -1050 -160 -880 {lab=vbp}
N -160 -880 -160 -280 {lab=vbp}
N -160 -880 130 -880 {lab=vbp}
N 130 -880 530 -880 {lab=vbp}
N 130 -880 130 -850 {lab=vbp}
N 530 -880 530 -850 {lab=vbp}
N -160 -280 130 -280 {lab=vbp}
N 130 -280 530 -280 {lab=vbp}
N 130 -280 130 -250 {lab=vbp}
N 530 -280 530 -250 {lab=vbp}
C {lab_wire.sym} -160 -880 0 0 {name=l_vbp sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 220 -1000 0 0 {name=RB w=1u l=6.95u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 -970 220 -950 {lab=rbs}
C {lab_wire.sym} 220 -960 0 1 {name=l_rbs sig_type=std_logic lab=rbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -920 0 0 {name=MNRB w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -920 0 0 {name=l_MNRB_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 -890 0 1 {name=l_MNRB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -920 0 1 {name=l_MNRB_b sig_type=std_logic lab=vss}
N 220 -1050 380 -1050 {lab=vbp}
N 380 -1070 380 -1050 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1100 0 0 {name=MPPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -1100 0 0 {name=l_MPPD_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 -1130 0 1 {name=l_MPPD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1100 0 1 {name=l_MPPD_b sig_type=std_logic lab=vdd}
T {power-down inverter: pd -> pdb} -480 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -1160 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -1190 0 1 {name=l_MPI_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -1160 0 1 {name=l_MPI_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -1060 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -1030 0 1 {name=l_MNI_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 -1060 0 1 {name=l_MNI_b sig_type=std_logic lab=vss}
N -360 -1130 -360 -1110 {lab=pdb}
N -360 -1110 -360 -1090 {lab=pdb}
N -360 -1110 -300 -1110 {lab=pdb}
C {lab_pin.sym} -300 -1110 0 1 {name=l_pdb sig_type=std_logic lab=pdb}
N -400 -1160 -420 -1160 {lab=pd}
N -420 -1160 -420 -1110 {lab=pd}
N -420 -1110 -420 -1060 {lab=pd}
N -420 -1060 -400 -1060 {lab=pd}
N -460 -1110 -420 -1110 {lab=pd}
C {lab_pin.sym} -460 -1110 0 0 {name=l_pd sig_type=std_logic lab=pd}
T {path p: inp -> clkb (stage 1, stage 2: split-biased amplifiers; stage 3: self-biased driver, its feedback through a pass gate)} 300 -940 0 0 0.3 0.3 {}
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
N 940 -700 1020 -700 {lab=clkb}
N 1020 -700 1300 -700 {lab=clkb}
N 1020 -700 1020 -620 {lab=clkb}
N 1020 -620 1160 -620 {lab=clkb}
N 910 -560 1020 -560 {lab=fp}
N 1020 -560 1160 -560 {lab=fp}
N 1160 -560 1260 -560 {lab=fp}
C {lab_wire.sym} 960 -560 0 0 {name=l_fp sig_type=std_logic lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -590 0 0 {name=MNTp w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -590 0 0 {name=l_MNTp_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 -590 0 1 {name=l_MNTp_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -590 0 0 {name=MPTp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 0 {name=l_MPTp_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 -590 0 1 {name=l_MPTp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -530 0 0 {name=MNXp w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l_MNXp_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1260 -500 0 1 {name=l_MNXp_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -530 0 1 {name=l_MNXp_b sig_type=std_logic lab=vss}
T {path n: inn -> clk (stage 1, stage 2: split-biased amplifiers; stage 3: self-biased driver, its feedback through a pass gate)} -40 -340 0 0 0.3 0.3 {}
N -40 -100 0 -100 {lab=inn}
N 0 -160 0 -100 {lab=inn}
N 0 -100 0 -40 {lab=inn}
N 0 -160 30 -160 {lab=inn}
N 0 -40 30 -40 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 60 -40 3 0 {name=CN1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -160 3 0 {name=CP1n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 90 -160 130 -160 {lab=gp1n}
N 130 -160 180 -160 {lab=gp1n}
N 130 -190 130 -160 {lab=gp1n}
C {sg13g2_pr/rppd.sym} 130 -220 0 0 {name=RB1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 90 -40 130 -40 {lab=gn1n}
N 130 -40 180 -40 {lab=gn1n}
N 130 -40 130 40 {lab=gn1n}
N 130 40 170 40 {lab=gn1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP1n w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l_MP1n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -160 0 1 {name=l_MP1n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MN1n w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l_MN1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=l_MN1n_b sig_type=std_logic lab=vss}
N 220 -130 220 -100 {lab=o1n}
N 220 -100 220 -70 {lab=o1n}
N 220 -100 260 -100 {lab=o1n}
N 260 -100 260 40 {lab=o1n}
N 230 40 260 40 {lab=o1n}
C {sg13g2_pr/rppd.sym} 200 40 1 0 {name=RF1n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 -100 400 -100 {lab=o1n}
N 400 -160 400 -100 {lab=o1n}
N 400 -100 400 -40 {lab=o1n}
N 400 -160 430 -160 {lab=o1n}
N 400 -40 430 -40 {lab=o1n}
C {sg13g2_pr/cap_cmim.sym} 460 -40 3 0 {name=CN2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -160 3 0 {name=CP2n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 490 -160 530 -160 {lab=gp2n}
N 530 -160 580 -160 {lab=gp2n}
N 530 -190 530 -160 {lab=gp2n}
C {sg13g2_pr/rppd.sym} 530 -220 0 0 {name=RB2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 490 -40 530 -40 {lab=gn2n}
N 530 -40 580 -40 {lab=gn2n}
N 530 -40 530 40 {lab=gn2n}
N 530 40 570 40 {lab=gn2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP2n w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l_MP2n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -160 0 1 {name=l_MP2n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MN2n w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l_MN2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l_MN2n_b sig_type=std_logic lab=vss}
N 620 -130 620 -100 {lab=o2n}
N 620 -100 620 -70 {lab=o2n}
N 620 -100 660 -100 {lab=o2n}
N 660 -100 660 40 {lab=o2n}
N 630 40 660 40 {lab=o2n}
C {sg13g2_pr/rppd.sym} 600 40 1 0 {name=RF2n w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -100 700 -100 {lab=o2n}
C {sg13g2_pr/cap_cmim.sym} 730 -100 3 0 {name=C3n model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 760 -100 800 -100 {lab=g3n}
N 800 -160 800 -100 {lab=g3n}
N 800 -100 800 -40 {lab=g3n}
N 800 -160 860 -160 {lab=g3n}
N 800 -40 860 -40 {lab=g3n}
N 800 -40 800 40 {lab=g3n}
N 800 40 850 40 {lab=g3n}
C {sg13g2_pr/rppd.sym} 880 40 1 0 {name=RF3n w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=MP3n w=32u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -190 0 1 {name=l_MP3n_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -160 0 1 {name=l_MP3n_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -40 0 0 {name=MN3n w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -10 0 1 {name=l_MN3n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -40 0 1 {name=l_MN3n_b sig_type=std_logic lab=vss}
N 900 -130 900 -100 {lab=clk}
N 900 -100 900 -70 {lab=clk}
N 900 -100 940 -100 {lab=clk}
N 940 -100 1020 -100 {lab=clk}
N 1020 -100 1300 -100 {lab=clk}
N 1020 -100 1020 -20 {lab=clk}
N 1020 -20 1160 -20 {lab=clk}
N 910 40 1020 40 {lab=fn}
N 1020 40 1160 40 {lab=fn}
N 1160 40 1260 40 {lab=fn}
C {lab_wire.sym} 960 40 0 0 {name=l_fn sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 10 0 0 {name=MNTn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 10 0 0 {name=l_MNTn_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 10 0 1 {name=l_MNTn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 10 0 0 {name=MPTn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 0 {name=l_MPTn_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 10 0 1 {name=l_MPTn_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 10 0 0 {name=MPXn w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l_MPXn_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1260 -20 0 1 {name=l_MPXn_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 10 0 1 {name=l_MPXn_b sig_type=std_logic lab=vdd}
C {lab_wire.sym} 90 -760 0 0 {name=l_gp1p sig_type=std_logic lab=gp1p}
C {lab_wire.sym} 90 -640 0 0 {name=l_gn1p sig_type=std_logic lab=gn1p}
C {lab_wire.sym} 260 -700 0 0 {name=l_o1p sig_type=std_logic lab=o1p}
C {lab_wire.sym} 490 -760 0 0 {name=l_gp2p sig_type=std_logic lab=gp2p}
C {lab_wire.sym} 490 -640 0 0 {name=l_gn2p sig_type=std_logic lab=gn2p}
C {lab_wire.sym} 660 -700 0 0 {name=l_o2p sig_type=std_logic lab=o2p}
C {lab_wire.sym} 760 -700 0 0 {name=l_g3p sig_type=std_logic lab=g3p}
C {lab_wire.sym} 90 -160 0 0 {name=l_gp1n sig_type=std_logic lab=gp1n}
C {lab_wire.sym} 90 -40 0 0 {name=l_gn1n sig_type=std_logic lab=gn1n}
C {lab_wire.sym} 260 -100 0 0 {name=l_o1n sig_type=std_logic lab=o1n}
C {lab_wire.sym} 490 -160 0 0 {name=l_gp2n sig_type=std_logic lab=gp2n}
C {lab_wire.sym} 490 -40 0 0 {name=l_gn2n sig_type=std_logic lab=gn2n}
C {lab_wire.sym} 660 -100 0 0 {name=l_o2n sig_type=std_logic lab=o2n}
C {lab_wire.sym} 760 -100 0 0 {name=l_g3n sig_type=std_logic lab=g3n}
