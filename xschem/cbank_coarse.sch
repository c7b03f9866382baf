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
    (stress mode of benches/vco.py: tail from the bias cell, bands 31, 16 and 0, fine codes 15 and 0,
    vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V, every corner at -40 and 105 C and typical at 27 C; `python3
    benches/vco.py --stress --corner C --temp T --dir DIR` at commit 6d6a885; transistors (schematic)):
    an off MS, MDx/MDy drain to bulk (vss) and drain-source 1.770 V and MUx/MUy gate-drain 1.759 V at
    fast, 105 C (band 31, vtune 0.9 and 1.1 V; 1.690 and 1.674 V at fast, -40 C, 1.627 and 1.608 V at
    typical, 105 C, 1.573 V at typical, -40 C, 1.551 V at typical, 27 C, 1.474 V at slow, 105 C),
    BEYOND the kit's model cards' SOA limit of 1.6 V (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp)
    at the fast corner and at typical, 105 C, where the tail's current and the coil's Q give the largest
    swing (0.72 V a side at fast, 105 C); MS gate-source 1.759 V there; MIN/MIP 1.32 V. CA/CB 1.91 V and CF
    1.40 V against the MIM's breakdown of at least 15 V (SG13G2 Process Specification, Section 2.12). Not
    yet brought within the limit (notes/vco-device-voltage.md). Rerun with the 5-bit fine bank and CF at
    24.45u (fine codes 31 and 0, the same seven points): each within 4 mV (1.768 and 1.757 V at fast,
    105 C; 1.686 and 1.670 V at fast, -40 C; 1.627 and 1.607 V at typical, 105 C; CF 1.40 V).
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from band[k] to onk.
Sizing: the LSB changes the tank by about 19 fF per side, 0.46% of frequency in the highest band
at the typical corner, where a step is largest (a step is dC/2C and C is least there), so every
step stays under 0.5% at every corner; 31 steps span about 12.5% of frequency at the middle vtune. A wider span at this step limit would need more than 32 codes.
Fixed section CF: cap_cmim 24.45u x 24.45u (about 0.90 pF) between outp and outn, the tank capacitance
that the 0.5% step limit asks for besides the devices' own (the unit must stay under 1% of the
least tank capacitance), and which sets the band centre with the 1.5 nH coil. It was 24.7u (0.92 pF)
with the 4-bit fine bank; the 5-bit bank holds 8 more units on and 8 more off at its middle code 16
than the 4-bit bank at its middle code 8, so CF is 18.5 fF less (the kit's 1.5 fF/um2 and 0.04 fF/um of
edge): at typical, 27 C, vtune 0.6 V, fine 16 against the former fine 8 on 24.7u, band 0 3.36368
against 3.36331 GHz, band 16 3.56971 against 3.56942 GHz, band 31 3.80085 against 3.80071 GHz
(+0.011, +0.008 and +0.004%; `python3 benches/vco.py --corner typical --temp 27 --bands 0,16,31
--dir DIR`, transistors (schematic)); with CF at 24.7u the 5-bit bank had put them 0.62 to 0.78% lower.
Drawn as a row of five bit slices, bit 0 on the left to bit 4 on the right, each slice drawn the same
way: the code input band[k] enters on the slice's left into the inverter MIP/MIN (upright, vdd above,
vss below), whose output onk runs up and down a short vertical line to the gates of the x stack
(MUX over MDX, output xk) and the y stack (MUY over MDY, output yk) and across to the gate of MS.
On the slice's right the unit reads from top to bottom as outp - CA - xk - MS - yk - CB - outn,
mirrored about MS; outp runs along the top of the row and outn along the bottom, and CF closes the
row at its right end between them. Supplies and bodies are labelled vdd and vss.} 3650 -340 0 0 0.3 0.3 {}
N -150 -340 3150 -340 {lab=outp}
N -150 340 3150 340 {lab=outn}
C {iopin.sym} -150 -340 0 1 {name=p_outp lab=outp}
C {iopin.sym} -150 340 0 1 {name=p_outn lab=outn}
C {ipin.sym} 2500 -40 0 0 {name=p_band_4_ lab=band[4]}
C {ipin.sym} 1850 -40 0 0 {name=p_band_3_ lab=band[3]}
C {ipin.sym} 1200 -40 0 0 {name=p_band_2_ lab=band[2]}
C {ipin.sym} 550 -40 0 0 {name=p_band_1_ lab=band[1]}
C {ipin.sym} -100 -40 0 0 {name=p_band_0_ lab=band[0]}
C {iopin.sym} -150 -200 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -150 200 0 1 {name=p_vss lab=vss}
N -100 -40 -30 -40 {lab=band[0]}
N -30 -90 -10 -90 {lab=band[0]}
N -30 -90 -30 -40 {lab=band[0]}
N -30 -40 -30 10 {lab=band[0]}
N -30 10 -10 10 {lab=band[0]}
N 30 -120 30 -140 {lab=vdd}
N 30 -90 90 -90 {lab=vdd}
N 30 -60 30 -40 {lab=on0}
N 30 -40 30 -20 {lab=on0}
N 30 10 90 10 {lab=vss}
N 30 40 30 60 {lab=vss}
N 30 -40 100 -40 {lab=on0}
N 100 -40 150 -40 {lab=on0}
N 150 -150 150 -40 {lab=on0}
N 150 -40 150 0 {lab=on0}
N 150 0 150 150 {lab=on0}
N 150 0 360 0 {lab=on0}
N 150 -150 190 -150 {lab=on0}
N 190 -190 190 -150 {lab=on0}
N 190 -150 190 -110 {lab=on0}
N 190 -190 210 -190 {lab=on0}
N 190 -110 210 -110 {lab=on0}
N 150 150 190 150 {lab=on0}
N 190 110 190 150 {lab=on0}
N 190 150 190 190 {lab=on0}
N 190 110 210 110 {lab=on0}
N 190 190 210 190 {lab=on0}
N 250 -220 250 -240 {lab=vdd}
N 250 -190 310 -190 {lab=vdd}
N 250 -160 250 -150 {lab=x0}
N 250 -150 250 -140 {lab=x0}
N 250 -110 310 -110 {lab=vss}
N 250 -80 250 -60 {lab=vss}
N 250 80 250 60 {lab=vdd}
N 250 110 310 110 {lab=vdd}
N 250 140 250 150 {lab=y0}
N 250 150 250 160 {lab=y0}
N 250 190 310 190 {lab=vss}
N 250 220 250 240 {lab=vss}
N 250 -150 380 -150 {lab=x0}
N 380 -150 400 -150 {lab=x0}
N 250 150 380 150 {lab=y0}
N 380 150 400 150 {lab=y0}
N 400 -340 400 -310 {lab=outp}
N 400 -250 400 -150 {lab=x0}
N 400 -150 400 -30 {lab=x0}
N 400 0 460 0 {lab=vss}
N 400 30 400 150 {lab=y0}
N 400 150 400 250 {lab=y0}
N 400 310 400 340 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 10 10 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10 -90 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -280 0 0 {name=CA0 model=cap_cmim w=3.94u l=3.94u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 280 2 0 {name=CB0 model=cap_cmim w=3.94u l=3.94u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MS0 w=5.3u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -110 0 0 {name=MDX0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 190 0 0 {name=MDY0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -190 0 0 {name=MUX0 w=0.15u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 110 0 0 {name=MUY0 w=0.15u l=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 100 -40 0 0 {name=l_on0 sig_type=std_logic lab=on0}
C {lab_wire.sym} 380 -150 0 0 {name=l_x0 sig_type=std_logic lab=x0}
C {lab_wire.sym} 380 150 0 0 {name=l_y0 sig_type=std_logic lab=y0}
C {lab_pin.sym} 30 -140 0 0 {name=l_MIP0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -90 0 1 {name=l_MIP0_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 10 0 1 {name=l_MIN0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 60 0 0 {name=l_MIN0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -240 0 0 {name=l_MUX0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 -190 0 1 {name=l_MUX0_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 -110 0 1 {name=l_MDX0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -60 0 0 {name=l_MDX0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 60 0 0 {name=l_MUY0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 110 0 1 {name=l_MUY0_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 190 0 1 {name=l_MDY0_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 240 0 0 {name=l_MDY0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l_MS0_b sig_type=std_logic lab=vss}
N 550 -40 620 -40 {lab=band[1]}
N 620 -90 640 -90 {lab=band[1]}
N 620 -90 620 -40 {lab=band[1]}
N 620 -40 620 10 {lab=band[1]}
N 620 10 640 10 {lab=band[1]}
N 680 -120 680 -140 {lab=vdd}
N 680 -90 740 -90 {lab=vdd}
N 680 -60 680 -40 {lab=on1}
N 680 -40 680 -20 {lab=on1}
N 680 10 740 10 {lab=vss}
N 680 40 680 60 {lab=vss}
N 680 -40 750 -40 {lab=on1}
N 750 -40 800 -40 {lab=on1}
N 800 -150 800 -40 {lab=on1}
N 800 -40 800 0 {lab=on1}
N 800 0 800 150 {lab=on1}
N 800 0 1010 0 {lab=on1}
N 800 -150 840 -150 {lab=on1}
N 840 -190 840 -150 {lab=on1}
N 840 -150 840 -110 {lab=on1}
N 840 -190 860 -190 {lab=on1}
N 840 -110 860 -110 {lab=on1}
N 800 150 840 150 {lab=on1}
N 840 110 840 150 {lab=on1}
N 840 150 840 190 {lab=on1}
N 840 110 860 110 {lab=on1}
N 840 190 860 190 {lab=on1}
N 900 -220 900 -240 {lab=vdd}
N 900 -190 960 -190 {lab=vdd}
N 900 -160 900 -150 {lab=x1}
N 900 -150 900 -140 {lab=x1}
N 900 -110 960 -110 {lab=vss}
N 900 -80 900 -60 {lab=vss}
N 900 80 900 60 {lab=vdd}
N 900 110 960 110 {lab=vdd}
N 900 140 900 150 {lab=y1}
N 900 150 900 160 {lab=y1}
N 900 190 960 190 {lab=vss}
N 900 220 900 240 {lab=vss}
N 900 -150 1030 -150 {lab=x1}
N 1030 -150 1050 -150 {lab=x1}
N 900 150 1030 150 {lab=y1}
N 1030 150 1050 150 {lab=y1}
N 1050 -340 1050 -310 {lab=outp}
N 1050 -250 1050 -150 {lab=x1}
N 1050 -150 1050 -30 {lab=x1}
N 1050 0 1110 0 {lab=vss}
N 1050 30 1050 150 {lab=y1}
N 1050 150 1050 250 {lab=y1}
N 1050 310 1050 340 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 10 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -90 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1050 -280 0 0 {name=CA1 model=cap_cmim w=3.94u l=3.94u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1050 280 2 0 {name=CB1 model=cap_cmim w=3.94u l=3.94u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 0 0 0 {name=MS1 w=5.3u l=0.13u ng=3 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -110 0 0 {name=MDX1 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 190 0 0 {name=MDY1 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -190 0 0 {name=MUX1 w=0.15u l=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 110 0 0 {name=MUY1 w=0.15u l=0.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 750 -40 0 0 {name=l_on1 sig_type=std_logic lab=on1}
C {lab_wire.sym} 1030 -150 0 0 {name=l_x1 sig_type=std_logic lab=x1}
C {lab_wire.sym} 1030 150 0 0 {name=l_y1 sig_type=std_logic lab=y1}
C {lab_pin.sym} 680 -140 0 0 {name=l_MIP1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -90 0 1 {name=l_MIP1_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 10 0 1 {name=l_MIN1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 60 0 0 {name=l_MIN1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -240 0 0 {name=l_MUX1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -190 0 1 {name=l_MUX1_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -110 0 1 {name=l_MDX1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -60 0 0 {name=l_MDX1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 60 0 0 {name=l_MUY1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 110 0 1 {name=l_MUY1_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 190 0 1 {name=l_MDY1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 240 0 0 {name=l_MDY1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 0 0 1 {name=l_MS1_b sig_type=std_logic lab=vss}
N 1200 -40 1270 -40 {lab=band[2]}
N 1270 -90 1290 -90 {lab=band[2]}
N 1270 -90 1270 -40 {lab=band[2]}
N 1270 -40 1270 10 {lab=band[2]}
N 1270 10 1290 10 {lab=band[2]}
N 1330 -120 1330 -140 {lab=vdd}
N 1330 -90 1390 -90 {lab=vdd}
N 1330 -60 1330 -40 {lab=on2}
N 1330 -40 1330 -20 {lab=on2}
N 1330 10 1390 10 {lab=vss}
N 1330 40 1330 60 {lab=vss}
N 1330 -40 1400 -40 {lab=on2}
N 1400 -40 1450 -40 {lab=on2}
N 1450 -150 1450 -40 {lab=on2}
N 1450 -40 1450 0 {lab=on2}
N 1450 0 1450 150 {lab=on2}
N 1450 0 1660 0 {lab=on2}
N 1450 -150 1490 -150 {lab=on2}
N 1490 -190 1490 -150 {lab=on2}
N 1490 -150 1490 -110 {lab=on2}
N 1490 -190 1510 -190 {lab=on2}
N 1490 -110 1510 -110 {lab=on2}
N 1450 150 1490 150 {lab=on2}
N 1490 110 1490 150 {lab=on2}
N 1490 150 1490 190 {lab=on2}
N 1490 110 1510 110 {lab=on2}
N 1490 190 1510 190 {lab=on2}
N 1550 -220 1550 -240 {lab=vdd}
N 1550 -190 1610 -190 {lab=vdd}
N 1550 -160 1550 -150 {lab=x2}
N 1550 -150 1550 -140 {lab=x2}
N 1550 -110 1610 -110 {lab=vss}
N 1550 -80 1550 -60 {lab=vss}
N 1550 80 1550 60 {lab=vdd}
N 1550 110 1610 110 {lab=vdd}
N 1550 140 1550 150 {lab=y2}
N 1550 150 1550 160 {lab=y2}
N 1550 190 1610 190 {lab=vss}
N 1550 220 1550 240 {lab=vss}
N 1550 -150 1680 -150 {lab=x2}
N 1680 -150 1700 -150 {lab=x2}
N 1550 150 1680 150 {lab=y2}
N 1680 150 1700 150 {lab=y2}
N 1700 -340 1700 -310 {lab=outp}
N 1700 -250 1700 -150 {lab=x2}
N 1700 -150 1700 -30 {lab=x2}
N 1700 0 1760 0 {lab=vss}
N 1700 30 1700 150 {lab=y2}
N 1700 150 1700 250 {lab=y2}
N 1700 310 1700 340 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 10 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 -90 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -280 0 0 {name=CA2 model=cap_cmim w=3.94u l=3.94u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 280 2 0 {name=CB2 model=cap_cmim w=3.94u l=3.94u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MS2 w=5.3u l=0.13u ng=3 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -110 0 0 {name=MDX2 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 190 0 0 {name=MDY2 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -190 0 0 {name=MUX2 w=0.15u l=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 110 0 0 {name=MUY2 w=0.15u l=0.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1400 -40 0 0 {name=l_on2 sig_type=std_logic lab=on2}
C {lab_wire.sym} 1680 -150 0 0 {name=l_x2 sig_type=std_logic lab=x2}
C {lab_wire.sym} 1680 150 0 0 {name=l_y2 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1330 -140 0 0 {name=l_MIP2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1390 -90 0 1 {name=l_MIP2_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1390 10 0 1 {name=l_MIN2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 60 0 0 {name=l_MIN2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 -240 0 0 {name=l_MUX2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 -190 0 1 {name=l_MUX2_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 -110 0 1 {name=l_MDX2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 -60 0 0 {name=l_MDX2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 60 0 0 {name=l_MUY2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 110 0 1 {name=l_MUY2_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 190 0 1 {name=l_MDY2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 240 0 0 {name=l_MDY2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 0 0 1 {name=l_MS2_b sig_type=std_logic lab=vss}
N 1850 -40 1920 -40 {lab=band[3]}
N 1920 -90 1940 -90 {lab=band[3]}
N 1920 -90 1920 -40 {lab=band[3]}
N 1920 -40 1920 10 {lab=band[3]}
N 1920 10 1940 10 {lab=band[3]}
N 1980 -120 1980 -140 {lab=vdd}
N 1980 -90 2040 -90 {lab=vdd}
N 1980 -60 1980 -40 {lab=on3}
N 1980 -40 1980 -20 {lab=on3}
N 1980 10 2040 10 {lab=vss}
N 1980 40 1980 60 {lab=vss}
N 1980 -40 2050 -40 {lab=on3}
N 2050 -40 2100 -40 {lab=on3}
N 2100 -150 2100 -40 {lab=on3}
N 2100 -40 2100 0 {lab=on3}
N 2100 0 2100 150 {lab=on3}
N 2100 0 2310 0 {lab=on3}
N 2100 -150 2140 -150 {lab=on3}
N 2140 -190 2140 -150 {lab=on3}
N 2140 -150 2140 -110 {lab=on3}
N 2140 -190 2160 -190 {lab=on3}
N 2140 -110 2160 -110 {lab=on3}
N 2100 150 2140 150 {lab=on3}
N 2140 110 2140 150 {lab=on3}
N 2140 150 2140 190 {lab=on3}
N 2140 110 2160 110 {lab=on3}
N 2140 190 2160 190 {lab=on3}
N 2200 -220 2200 -240 {lab=vdd}
N 2200 -190 2260 -190 {lab=vdd}
N 2200 -160 2200 -150 {lab=x3}
N 2200 -150 2200 -140 {lab=x3}
N 2200 -110 2260 -110 {lab=vss}
N 2200 -80 2200 -60 {lab=vss}
N 2200 80 2200 60 {lab=vdd}
N 2200 110 2260 110 {lab=vdd}
N 2200 140 2200 150 {lab=y3}
N 2200 150 2200 160 {lab=y3}
N 2200 190 2260 190 {lab=vss}
N 2200 220 2200 240 {lab=vss}
N 2200 -150 2330 -150 {lab=x3}
N 2330 -150 2350 -150 {lab=x3}
N 2200 150 2330 150 {lab=y3}
N 2330 150 2350 150 {lab=y3}
N 2350 -340 2350 -310 {lab=outp}
N 2350 -250 2350 -150 {lab=x3}
N 2350 -150 2350 -30 {lab=x3}
N 2350 0 2410 0 {lab=vss}
N 2350 30 2350 150 {lab=y3}
N 2350 150 2350 250 {lab=y3}
N 2350 310 2350 340 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 10 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -90 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 -280 0 0 {name=CA3 model=cap_cmim w=3.94u l=3.94u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 280 2 0 {name=CB3 model=cap_cmim w=3.94u l=3.94u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 0 0 0 {name=MS3 w=5.3u l=0.13u ng=3 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -110 0 0 {name=MDX3 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 190 0 0 {name=MDY3 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -190 0 0 {name=MUX3 w=0.15u l=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 110 0 0 {name=MUY3 w=0.15u l=0.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 2050 -40 0 0 {name=l_on3 sig_type=std_logic lab=on3}
C {lab_wire.sym} 2330 -150 0 0 {name=l_x3 sig_type=std_logic lab=x3}
C {lab_wire.sym} 2330 150 0 0 {name=l_y3 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1980 -140 0 0 {name=l_MIP3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -90 0 1 {name=l_MIP3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 10 0 1 {name=l_MIN3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 60 0 0 {name=l_MIN3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -240 0 0 {name=l_MUX3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -190 0 1 {name=l_MUX3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -110 0 1 {name=l_MDX3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -60 0 0 {name=l_MDX3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 60 0 0 {name=l_MUY3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 110 0 1 {name=l_MUY3_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 190 0 1 {name=l_MDY3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 240 0 0 {name=l_MDY3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 0 0 1 {name=l_MS3_b sig_type=std_logic lab=vss}
N 2500 -40 2570 -40 {lab=band[4]}
N 2570 -90 2590 -90 {lab=band[4]}
N 2570 -90 2570 -40 {lab=band[4]}
N 2570 -40 2570 10 {lab=band[4]}
N 2570 10 2590 10 {lab=band[4]}
N 2630 -120 2630 -140 {lab=vdd}
N 2630 -90 2690 -90 {lab=vdd}
N 2630 -60 2630 -40 {lab=on4}
N 2630 -40 2630 -20 {lab=on4}
N 2630 10 2690 10 {lab=vss}
N 2630 40 2630 60 {lab=vss}
N 2630 -40 2700 -40 {lab=on4}
N 2700 -40 2750 -40 {lab=on4}
N 2750 -150 2750 -40 {lab=on4}
N 2750 -40 2750 0 {lab=on4}
N 2750 0 2750 150 {lab=on4}
N 2750 0 2960 0 {lab=on4}
N 2750 -150 2790 -150 {lab=on4}
N 2790 -190 2790 -150 {lab=on4}
N 2790 -150 2790 -110 {lab=on4}
N 2790 -190 2810 -190 {lab=on4}
N 2790 -110 2810 -110 {lab=on4}
N 2750 150 2790 150 {lab=on4}
N 2790 110 2790 150 {lab=on4}
N 2790 150 2790 190 {lab=on4}
N 2790 110 2810 110 {lab=on4}
N 2790 190 2810 190 {lab=on4}
N 2850 -220 2850 -240 {lab=vdd}
N 2850 -190 2910 -190 {lab=vdd}
N 2850 -160 2850 -150 {lab=x4}
N 2850 -150 2850 -140 {lab=x4}
N 2850 -110 2910 -110 {lab=vss}
N 2850 -80 2850 -60 {lab=vss}
N 2850 80 2850 60 {lab=vdd}
N 2850 110 2910 110 {lab=vdd}
N 2850 140 2850 150 {lab=y4}
N 2850 150 2850 160 {lab=y4}
N 2850 190 2910 190 {lab=vss}
N 2850 220 2850 240 {lab=vss}
N 2850 -150 2980 -150 {lab=x4}
N 2980 -150 3000 -150 {lab=x4}
N 2850 150 2980 150 {lab=y4}
N 2980 150 3000 150 {lab=y4}
N 3000 -340 3000 -310 {lab=outp}
N 3000 -250 3000 -150 {lab=x4}
N 3000 -150 3000 -30 {lab=x4}
N 3000 0 3060 0 {lab=vss}
N 3000 30 3000 150 {lab=y4}
N 3000 150 3000 250 {lab=y4}
N 3000 310 3000 340 {lab=outn}
N 3150 -340 3450 -340 {lab=outp}
N 3450 -340 3450 -30 {lab=outp}
N 3150 340 3450 340 {lab=outn}
N 3450 30 3450 340 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 10 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 -90 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 -280 0 0 {name=CA4 model=cap_cmim w=3.94u l=3.94u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 280 2 0 {name=CB4 model=cap_cmim w=3.94u l=3.94u m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 0 0 0 {name=MS4 w=5.3u l=0.13u ng=3 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 -110 0 0 {name=MDX4 w=0.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 190 0 0 {name=MDY4 w=0.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 -190 0 0 {name=MUX4 w=0.15u l=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 110 0 0 {name=MUY4 w=0.15u l=0.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3450 0 0 0 {name=CF model=cap_cmim w=24.45u l=24.45u m=1 spiceprefix=X}
C {lab_wire.sym} 2700 -40 0 0 {name=l_on4 sig_type=std_logic lab=on4}
C {lab_wire.sym} 2980 -150 0 0 {name=l_x4 sig_type=std_logic lab=x4}
C {lab_wire.sym} 2980 150 0 0 {name=l_y4 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2630 -140 0 0 {name=l_MIP4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2690 -90 0 1 {name=l_MIP4_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2690 10 0 1 {name=l_MIN4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2630 60 0 0 {name=l_MIN4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 -240 0 0 {name=l_MUX4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 -190 0 1 {name=l_MUX4_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 -110 0 1 {name=l_MDX4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 -60 0 0 {name=l_MDX4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 60 0 0 {name=l_MUY4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 110 0 1 {name=l_MUY4_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 190 0 1 {name=l_MDY4_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 240 0 0 {name=l_MDY4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 0 0 1 {name=l_MS4_b sig_type=std_logic lab=vss}
