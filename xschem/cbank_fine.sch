v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cbank_fine: leaf cell; this xschem schematic is its source

5-bit binary-weighted switched-capacitor fine bank (ports outp outn fine[4]..fine[0] vdd vss).
Code: higher fine code = higher frequency. fine[k]=1 switches 2^k units OFF; the middle code 16 leaves
15 units on. Same unit as the coarse bank, scaled down (bit k holds m=2^k copies, bit 4 16):
  CA/CB: cap_cmim 1.4u x 1.4u (about 3 fF) from outp to xk and from outn to yk.
  MS: sg13_lv_nmos w=1u l=0.13u, differential switch between xk and yk, gate onk (Q of the unit about 25).
  MDx/MDy: sg13_lv_nmos w=0.15u l=0.13u to vss and MUx/MUy: sg13_lv_pmos w=0.15u l=2u to vdd, gate onk:
    plates at 0 V when on, at vdd when off (reverse-biased switch junctions).
  MIN/MIP: inverter (nmos 0.5u/0.13u, pmos 1u/0.13u) from fine[k] to onk, the same for every bit (as in
    the coarse bank, whose bit 4 drives 16 switches of 5.3u).
  Device voltages, worst over the cycle (stress mode of benches/vco.py: tail from the bias cell, bands 31,
    16 and 0, fine codes 31 and 0, vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V, every corner at -40 and 105 C and
    typical at 27 C; `python3 benches/vco.py --stress --corner C --temp T --dir DIR`, transistors
    (schematic), on this 5-bit cell): an off unit's MS, MDx/MDy drain to bulk and drain-source 1.624 V and
    MUx/MUy gate-drain 1.614 V at fast, 105 C (band 31, fine 31, vtune 0.9 and 1.1 V), BEYOND the kit's
    model cards' SOA limit of 1.6 V (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp) by
    24 mV there (1.562 V at fast, -40 C, 1.512 V at typical, 105 C, 1.452 V at typical, 27 C, within);
    MIN/MIP 1.29 V; CA/CB 1.95 V against the MIM's 15 V (SG13G2 Process Specification, Section 2.12). The
    4-bit bank gave 1.625, 1.565 and 1.513 V at those points (fine codes 15 and 0, commit 6d6a885).
Sizing: one unit changes the tank by about 2.5 fF per side, 0.03 to 0.06% of frequency near 3.6 GHz
over the corners (under the 0.1% limit with margin). The unit is kept at that size: a drift step of y
(as a fraction of frequency) gives the loop an output time error of about 0.9 y / (2 pi fc) at its
bandwidth fc (1.06 to 1.84 MHz), against the drift_time_error row's 75 ps. The drift tracker starts
from the middle code and steps the bank as vtune leaves the window: with four bits it had 7 units above
the middle, and in the model bench's -40 to 105 C ramps (model, sign-off run of commit 5c30aae) it
reached code 15 at typical and fast with vtune then above vthi; with five bits it has 15 above and 16 below: 0.48 to 0.65% of frequency up to code
31 and 0.50 to 0.68% down to code 0, each step 0.030 to 0.045%, rising at every code (vco bench, the 32
codes on the band nearest 3.645 GHz at 0.6 V, every corner at -40 and 105 C and typical at 27 C;
0.561% up and 0.586% down at typical, 27 C; the least at fast: 0.475% up at -40 C, 0.504% down at
105 C; `python3
benches/vco.py --corner C --temp T --dir DIR`, transistors (schematic)). In the model bench's 100 ms
ramps on this cell, both directions, each from its own cold start, the code runs 16..28 and 8..16 at
typical, 16..27 and 11..16 at fast and stays at 16 at slow, never at an end (model, the CI run of
commit be2f277).
At the middle code the bank holds 8 more units on and 8 more off than the 4-bit bank did at its middle
code 8, which lowered the frequency by 0.62, 0.69 and 0.78% on bands 0, 16 and 31 (typical, 27 C,
0.6 V, CF still at 24.7u; `python3 benches/vco.py --corner typical --temp 27 --bands 0,16,31 --dir DIR`,
transistors (schematic)); the coarse bank's fixed CF was cut by as much (cbank_coarse.sch).
Settling: a code change that switches many units at once (a carry such as 15 -> 16, or 16 -> 15)
leaves the frequency off its settled value for several ns (0.1% above it 2 to 4 ns after 15 -> 16 at
slow, 105 C, within 0.0004% from 8 ns on; notes/vco-fine-carry-settling.md); the benches measure such a
code after 8 ns, the others after 3 ns.
Drawn as a row of five bit slices, bit 0 on the left to bit 4 on the right, each slice drawn the same
way: the code input fine[k] enters on the slice's left into the inverter MIP/MIN (upright, vdd above,
vss below), whose output onk runs up and down a short vertical line to the gates of the x stack
(MUX over MDX, output xk) and the y stack (MUY over MDY, output yk) and across to the gate of MS.
On the slice's right the unit reads from top to bottom as outp - CA - xk - MS - yk - CB - outn,
mirrored about MS; outp runs along the top of the row and outn along the bottom. Supplies and
bodies are labelled vdd and vss.} 3250 -340 0 0 0.3 0.3 {}
N -150 -340 3000 -340 {lab=outp}
N -150 340 3000 340 {lab=outn}
C {iopin.sym} -150 -340 0 1 {name=p_outp lab=outp}
C {iopin.sym} -150 340 0 1 {name=p_outn lab=outn}
C {ipin.sym} 2500 -40 0 0 {name=p_fine_4_ lab=fine[4]}
C {ipin.sym} 1850 -40 0 0 {name=p_fine_3_ lab=fine[3]}
C {ipin.sym} 1200 -40 0 0 {name=p_fine_2_ lab=fine[2]}
C {ipin.sym} 550 -40 0 0 {name=p_fine_1_ lab=fine[1]}
C {ipin.sym} -100 -40 0 0 {name=p_fine_0_ lab=fine[0]}
C {iopin.sym} -150 -200 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -150 200 0 1 {name=p_vss lab=vss}
N -100 -40 -30 -40 {lab=fine[0]}
N -30 -90 -10 -90 {lab=fine[0]}
N -30 -90 -30 -40 {lab=fine[0]}
N -30 -40 -30 10 {lab=fine[0]}
N -30 10 -10 10 {lab=fine[0]}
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
C {sg13g2_pr/cap_cmim.sym} 400 -280 0 0 {name=CA0 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 280 2 0 {name=CB0 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -110 0 0 {name=MDX0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 190 0 0 {name=MDY0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -190 0 0 {name=MUX0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 110 0 0 {name=MUY0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
N 550 -40 620 -40 {lab=fine[1]}
N 620 -90 640 -90 {lab=fine[1]}
N 620 -90 620 -40 {lab=fine[1]}
N 620 -40 620 10 {lab=fine[1]}
N 620 10 640 10 {lab=fine[1]}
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
C {sg13g2_pr/cap_cmim.sym} 1050 -280 0 0 {name=CA1 model=cap_cmim w=1.4u l=1.4u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1050 280 2 0 {name=CB1 model=cap_cmim w=1.4u l=1.4u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 0 0 0 {name=MS1 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -110 0 0 {name=MDX1 w=0.15u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 190 0 0 {name=MDY1 w=0.15u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -190 0 0 {name=MUX1 w=0.15u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 110 0 0 {name=MUY1 w=0.15u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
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
N 1200 -40 1270 -40 {lab=fine[2]}
N 1270 -90 1290 -90 {lab=fine[2]}
N 1270 -90 1270 -40 {lab=fine[2]}
N 1270 -40 1270 10 {lab=fine[2]}
N 1270 10 1290 10 {lab=fine[2]}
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
C {sg13g2_pr/cap_cmim.sym} 1700 -280 0 0 {name=CA2 model=cap_cmim w=1.4u l=1.4u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 280 2 0 {name=CB2 model=cap_cmim w=1.4u l=1.4u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MS2 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -110 0 0 {name=MDX2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 190 0 0 {name=MDY2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -190 0 0 {name=MUX2 w=0.15u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 110 0 0 {name=MUY2 w=0.15u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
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
N 1850 -40 1920 -40 {lab=fine[3]}
N 1920 -90 1940 -90 {lab=fine[3]}
N 1920 -90 1920 -40 {lab=fine[3]}
N 1920 -40 1920 10 {lab=fine[3]}
N 1920 10 1940 10 {lab=fine[3]}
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
C {sg13g2_pr/cap_cmim.sym} 2350 -280 0 0 {name=CA3 model=cap_cmim w=1.4u l=1.4u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 280 2 0 {name=CB3 model=cap_cmim w=1.4u l=1.4u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 0 0 0 {name=MS3 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -110 0 0 {name=MDX3 w=0.15u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 190 0 0 {name=MDY3 w=0.15u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -190 0 0 {name=MUX3 w=0.15u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 110 0 0 {name=MUY3 w=0.15u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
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
N 2500 -40 2570 -40 {lab=fine[4]}
N 2570 -90 2590 -90 {lab=fine[4]}
N 2570 -90 2570 -40 {lab=fine[4]}
N 2570 -40 2570 10 {lab=fine[4]}
N 2570 10 2590 10 {lab=fine[4]}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 10 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 -90 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 -280 0 0 {name=CA4 model=cap_cmim w=1.4u l=1.4u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 280 2 0 {name=CB4 model=cap_cmim w=1.4u l=1.4u m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 0 0 0 {name=MS4 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 -110 0 0 {name=MDX4 w=0.15u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 190 0 0 {name=MDY4 w=0.15u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 -190 0 0 {name=MUX4 w=0.15u l=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2830 110 0 0 {name=MUY4 w=0.15u l=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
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
