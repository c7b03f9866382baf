v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: leaf cell; this xschem schematic is its source

Self-biased reference (beta multiplier) and the bias outputs.
Drawing: vdd along the top, vss along the bottom; from the left the power-down inverter (MPI/MNIV, pd in,
pdb out), the start-up (MPS over MNS, MNSD beside), the core (MP1 over MN1 on the left, MP2 over MN2
over RC on the right, each mirror's gates joined by a wire, MNI between them from vbp down to n1, MPPD
above and MNPD below), then the outputs vbn (MP3 over MNB, with MNBD and CBN) and vbtail (MP4 over MNT,
with MNTD and CBT), vbp running along their gates to CBP and its pin; below, the divider in one row from
vdd (left) to MNDV (right), its taps vthi, vmid and vtlo rising to the lines that carry their decaps to
the pins. st crosses the n1 line between MP1 and MN1 without a junction.
Core: MP1/MP2 (pmos, the vbp unit 16u/2u) mirror; MN1 (nmos 8u/2u) diode at n1;
MN2 = 4 x MN1 with rppd RC (1u x 16.5u) at its source. The reference Iref (MN2's current; Iref ~ 2 (1 -
1/sqrt(K))^2 / (beta R^2) in strong inversion, ~ n Vt ln(K) / R in weak) follows 1/(mu R^2): 23.5 uA at
typical, 27 C, from 19.4 uA (slow, -40 C) to 37.7 uA (fast, 105 C) over the corners and temperatures.
Start-up: MPS (long pmos 0.5u/10u, gate pd) pulls st high while n1 is low; MNI (0.5u/0.5u, gate st) then
injects current from np into n1. Once n1 reaches its working Vgs, MNS (2u/0.13u, gate n1) pulls st down
against MPS. At 27 and 105 C that turns MNI off (bias_dc's operating points: typical at 27 C st 0.64 V and
MNI 24 nA; at 105 C MNI under 1 pA at every corner). At -40 C it does not: n1 is only 0.38 to 0.44 V, and
MNS, whose short-channel threshold sits well above MN1's, cannot pull st below MPS (st 0.80 V fast,
0.93 V typical, 1.06 V slow): MNI carries 2.41 uA (fast), 3.23 uA (typical) and 2.57 uA (slow) in steady
state, about a tenth of the reference, and 0.53 uA at slow, 27 C; MN1 then carries MN2's current plus
MNI's (30.9 / 25.8 uA fast, 30.0 / 23.4 uA typical, 24.5 / 19.4 uA slow at -40 C) and the mirrored outputs
run higher cold. This is NOT the release the cell needs (under 1% of the reference at every corner and
temperature). A release that does it was designed and simulated (MNS 4u/2u, at MN1's length, so its
threshold tracks MN1's: MNI under 1 pA everywhere, start_ns 758 to 999 ns) and is not in this cell: without
MNI's share the reference falls by 17 to 24% cold, and with it the VCO's tail, so that the VCO's swing at
the slow corner cold falls from 0.34 to 0.22 V a side, below what the divider and the model's tuning
curves were checked at (notes/bias-start-up-cold.md). It waits for a VCO tail that does not fall cold.
Tried again with the tail's reference MP4 at 5, 5.25, 5.5 and 6 units and a new band-to-icp table
(notes/bias-start-up-release-compensation.md; model and transistors (schematic), design runs of scripts
not kept in the repository, on the tree of commit 3420bb3, where this was written):
a ratio raises the tail at every temperature, so the slow corner needs over 5 units cold for the model's
preset and allows under 5.25 hot before its highest band stops short of the output range's top, the fast
corner's hot swing rises by 0.13 to 0.23 V, and the lower VCO gain at 27 and 105 C needs code 5 on band
16, whose code the logic's reset value must follow. Not kept; MNS and MP4 as before.
Start from pd (bias_dc bench, transistors (schematic); the outputs loaded as the loop loads them, pd
through 1 kohm). In the loop pd falls with preset high, so vmid drives the loop filter through the pump's
preset switch, from vdd where power-down leaves it. start_ns, the last of vbn, vbp, vbtail and vmid within
2% of its final value, at -40 / 105 C: typical 876 / 996 ns, slow 705 / 999 ns, fast 832 / 860 ns; vmid
is the last everywhere. vbn, vbp and vbtail settle in 135 to 210 ns cold (MNI's current speeds the start)
and 511 to 568 ns hot.
Outputs: vbp = np (gate of the core's pmos diode MP2: Iref in a 16u/2u pmos, source at vdd).
vbn: MP3 (4 x unit pmos, m=4, 4 Iref: 94 uA at typical, 27 C) into the diode MNB (8u/2u nmos, m=4,
source at vss): the pump's up current is MNB mirrored into its nmos units, so MNB has as many units as
the pump uses at icp = 3 (4): half the Vt spread of one unit diode, vbn unchanged (same current per unit).
vbtail: MP4 (4 x unit pmos, 4 Iref) into the diode MNT, sg13_lv_nmos w=5u l=0.5u ng=1 m=1: the VCO tail
mirrors copies of MNT.
vmid, vthi, vtlo: rppd divider of 24 identical units (14u x 4u: 79 ohm at typical, 27 C, 71 to 88 ohm over
the corners and temperatures) from vdd: 10 units to vthi, 2 to vmid, 2 to vtlo, 10 to vss through the
switch MNDV: vthi = 14/24 vdd (0.70 V), vmid = vdd/2 (0.60 V), vtlo = 10/24 vdd (0.50 V). It draws 630 uA
at typical, 27 C (0.76 mW), 541 uA at slow, 105 C to 733 uA at fast, -40 C. Source resistance: vmid 6
units, 475 ohm at typical, 27 C (429 to 525 ohm); vthi and vtlo 5.8 units, 462 ohm.
Why so low: at pd's fall vmid pulls the loop filter (C1 1.06 pF; R1 13.15 kohm to C2 147 pF) down from vdd
through the preset switch, and sits I x Rs above its final value while the filter's current I (at most
vdd/2 / (R1 + Rs + the switch), about 40 uA) decays with (R1 + Rs + switch) x C2, 1.8 to 2.9 us. The 2%
band is 11 to 13 mV, so Rs must be about 0.5 kohm for vmid to settle in about 1 us. Measured at slow,
105 C (bias_dc, transistors (schematic), `python3 benches/bias_dc.py --corner slow --netlist FILE
--rundir DIR` on netlist variants of the unit width not kept in the repository, on the tree of commit
3e5f58f, where this was written): units
10u wide (Rs 0.73 kohm there) settle vmid in 1992 ns, 12u in 1450 ns, 14u in 999 ns, 16u in 614 ns (the
core, 930 ns, then last); the former 1u units (6.6 kohm) took 10.9 us. At 14u vmid settles beside the
core at the slow corner, and 2 us after pd's fall it is 6.6 to 8.2 mV off, about 0.6 of the band.
The filter's R1 was later cut to 10.0 kohm (xschem/lpf.sch): its current is larger and vmid settles
later, at slow, 105 C in 1311.5 ns against 998.7 ns with R1 at 13.15 kohm (bias_dc, transistors
(schematic), `python3 benches/bias_dc.py --corner slow --temp 105 --rundir DIR` with the bench's filter
load at either length).
Any divider draws vdd / (4 Rs) for a source resistance Rs at its midpoint: a separate two-unit divider
for vmid would draw that on top of the former ladder's 45 uA and leave vthi and vtlo at 6.4 kohm. An amplifier
buffer on vmid would draw less, but would add its offset to the window's centre and need stability into
the filter and a start of its own; the divider's extra 0.70 mW is under 1% of the loop's 80 mW limit.
MNDV 140u/0.13u (28 fingers), 14 times the former 10u as the current is: its drop of 2.5 to 3.6 mV leaves
vmid 1.3 to 1.6 mV above vdd/2 and vthi and vtlo 1.0 to 2.1 mV above their ratios, as with the former
ladder to 0.1 mV; pdb (MPI) turns it on within 2 ns of pd's fall.
The window is vmid +- 0.1 V (scaled with vdd). The band search ends on the band whose count at vmid
lies nearer its target of two neighbours (rtl/band_search.sv), so vtune settles near vmid (model:
-88 to +166 mV over N = 23.4 to 24.6 at every corner and temperature end, the CI run of commit efe98e4;
beyond half a coarse step only at the output range's ends at 105 C, where the chosen band's curve is
extrapolated); the drift tracker then steps the fine
bank (32 codes, middle 16), which holds vtune in the window through the model bench's 100 ms ramps in
both directions at every corner without reaching an end of the bank. Inside the window, and from 0.35 to 0.85 V, the pump's up and
down currents match to within the figures in cp.sch's text (at most 6.5% over 0.35 to 0.85 V at every
corner at -40 and 105 C), and the VCO's gain varies by about 7% over the window rather than 25%.
Power-down (pd high): MPPD pulls np to vdd (vbp = vdd, all pmos off), MNPD pulls n1 to vss, MNBD pulls
vbn and MNTD vbtail to vss, MPS is off and MNSD holds st low, MNDV opens the divider (vmid, vthi, vtlo go
to vdd): no current flows but leakage (24 nA at typical, 27 C; 1.5 uA at fast, 105 C, 0.7 uA of it more
than with the former 10u MNDV). pd low: working.
Decaps (cap_cmim, 1.2 pF) on vbn (to vss), vbp (to vdd), vbtail, vmid, vthi and vtlo (to vss): the window
comparators kick vthi/vtlo at each clock, and without them (and the former 6.4 kohm ladder) the thresholds
moved by about 50 mV. With them and the present ladder the kick (vtmon at
150 MHz, vtune 10 mV beyond the threshold) moves vthi by 4.0 to 7.3 mV and vtlo by 3.3 to 7.4 mV peak to
peak, against 4.3 to 9.7 and 5.4 to 12.6 mV with the former ladder (transistors (schematic), a design
deck not kept in the repository, on the tree of commit 3e5f58f, where this was written).
Wire loads: the cell is drawn, so its own wiring comes from its layout's extraction and this schematic
holds no wire-load capacitor of its own (the former estimates, 10 fF on each of vbn, vbp, vbtail, vmid,
vthi and vtlo, are gone; each was under 1% of the 1.2 pF decap on its net); the nets between cells keep
their estimated loads in the level above (spice/pll.spice: 10 fF on each bias line, the route from
this cell to the pump, the VCO's tail and the window monitor). The figures above were run with those six wire loads in the schematic.} 1700 -840 0 0 0.3 0.3 {}
C {ipin.sym} -1200 -560 0 0 {name=p_pd lab=pd}
C {opin.sym} 520 -565 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 1500 -700 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 1500 -565 0 0 {name=p_vbtail lab=vbtail}
C {opin.sym} 1500 -240 0 0 {name=p_vmid lab=vmid}
C {opin.sym} 1500 -280 0 0 {name=p_vthi lab=vthi}
C {opin.sym} 1500 -200 0 0 {name=p_vtlo lab=vtlo}
C {iopin.sym} -1180 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1180 -320 0 1 {name=p_vss lab=vss}
N -1180 -760 1080 -760 {lab=vdd}
N -1180 -320 920 -320 {lab=vss}
T {power-down inverter} -1180 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -620 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1080 -650 -1080 -760 {lab=vdd}
N -1080 -650 -1080 -620 {lab=vdd}
N -1080 -590 -1080 -530 {lab=pdb}
N -1080 -560 -1000 -560 {lab=pdb}
C {lab_pin.sym} -1000 -560 0 1 {name=l_pdb0 sig_type=std_logic lab=pdb}
N -1200 -560 -1140 -560 {lab=pd}
N -1120 -620 -1140 -620 {lab=pd}
N -1140 -620 -1140 -500 {lab=pd}
N -1140 -500 -1120 -500 {lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -500 0 0 {name=MNIV w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 -500 -1080 -470 {lab=vss}
N -1080 -470 -1080 -320 {lab=vss}
T {beta-multiplier core} -540 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -620 0 1 {name=MP1 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -500 -650 -500 -760 {lab=vdd}
N -500 -650 -500 -620 {lab=vdd}
N -460 -620 -140 -620 {lab=vbp}
N -500 -590 -500 -530 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -620 0 0 {name=MP2 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -100 -650 -100 -760 {lab=vdd}
N -100 -650 -100 -620 {lab=vdd}
N -100 -590 -100 -530 {lab=vbp}
N -100 -575 -160 -575 {lab=vbp}
N -160 -575 -160 -620 {lab=vbp}
N -100 -560 0 -560 {lab=vbp}
N 0 -560 0 -700 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -500 0 1 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 -500 -500 -470 {lab=vss}
N -500 -470 -500 -320 {lab=vss}
N -460 -500 -140 -500 {lab=n1}
N -500 -530 -440 -530 {lab=n1}
N -440 -530 -440 -500 {lab=n1}
C {lab_pin.sym} -220 -500 0 1 {name=l_n1 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -500 0 0 {name=MN2 w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -500 0 1 {name=l_MN2_b sig_type=std_logic lab=vss}
N -100 -470 -100 -430 {lab=nr}
C {lab_pin.sym} -100 -450 0 1 {name=l_nr sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} -100 -400 0 0 {name=RC w=1u l=16.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -100 -370 -100 -320 {lab=vss}
T {start-up} -880 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -620 0 0 {name=MPS w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -720 -650 -720 -760 {lab=vdd}
N -720 -650 -720 -620 {lab=vdd}
C {lab_pin.sym} -760 -620 0 0 {name=l_MPS_g sig_type=std_logic lab=pd}
N -720 -590 -720 -530 {lab=st}
N -720 -570 -320 -570 {lab=st}
C {lab_pin.sym} -600 -570 0 0 {name=l_st sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -500 0 1 {name=MNS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -720 -500 -720 -470 {lab=vss}
N -720 -470 -720 -320 {lab=vss}
N -680 -500 -620 -500 {lab=n1}
N -620 -500 -620 -545 {lab=n1}
N -620 -545 -500 -545 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -500 0 0 {name=MNSD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -500 0 0 {name=l_MNSD_g sig_type=std_logic lab=pd}
N -880 -500 -880 -470 {lab=vss}
N -880 -470 -880 -320 {lab=vss}
N -720 -550 -880 -550 {lab=st}
N -880 -550 -880 -530 {lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -570 0 0 {name=MNI w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -570 0 1 {name=l_MNI_b sig_type=std_logic lab=vss}
N -280 -600 -280 -620 {lab=vbp}
N -280 -540 -280 -500 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -700 0 0 {name=MPPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -730 -200 -760 {lab=vdd}
N -200 -730 -200 -700 {lab=vdd}
C {lab_pin.sym} -240 -700 0 0 {name=l_MPPD_g sig_type=std_logic lab=pdb}
N -200 -670 -200 -620 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -420 0 0 {name=MNPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -420 0 0 {name=l_MNPD_g sig_type=std_logic lab=pd}
N -360 -450 -360 -500 {lab=n1}
N -360 -420 -360 -390 {lab=vss}
N -360 -390 -360 -320 {lab=vss}
T {vbn: MP3 (4 Iref) into the diode MNB} 100 -820 0 0 0.3 0.3 {}
N 0 -700 1080 -700 {lab=vbp}
N 1080 -700 1500 -700 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -620 0 0 {name=MP3 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 180 -650 180 -760 {lab=vdd}
N 180 -650 180 -620 {lab=vdd}
N 120 -700 120 -620 {lab=vbp}
N 120 -620 140 -620 {lab=vbp}
N 180 -590 180 -530 {lab=vbn}
N 180 -545 100 -545 {lab=vbn}
N 100 -545 100 -500 {lab=vbn}
N 100 -500 140 -500 {lab=vbn}
N 180 -565 520 -565 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -500 0 0 {name=MNB w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 180 -500 180 -470 {lab=vss}
N 180 -470 180 -320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -500 0 0 {name=MNBD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -500 0 0 {name=l_MNBD_g sig_type=std_logic lab=pd}
N 340 -565 340 -530 {lab=vbn}
N 340 -500 340 -470 {lab=vss}
N 340 -470 340 -320 {lab=vss}
T {vbtail: MP4 (4 Iref) into the diode MNT} 580 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -620 0 0 {name=MP4 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 660 -650 660 -760 {lab=vdd}
N 660 -650 660 -620 {lab=vdd}
N 600 -700 600 -620 {lab=vbp}
N 600 -620 620 -620 {lab=vbp}
N 660 -590 660 -530 {lab=vbtail}
N 660 -545 580 -545 {lab=vbtail}
N 580 -545 580 -500 {lab=vbtail}
N 580 -500 620 -500 {lab=vbtail}
N 660 -565 920 -565 {lab=vbtail}
N 920 -565 1500 -565 {lab=vbtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -500 0 0 {name=MNT w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -500 660 -470 {lab=vss}
N 660 -470 660 -320 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MNTD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l_MNTD_g sig_type=std_logic lab=pd}
N 820 -565 820 -530 {lab=vbtail}
N 820 -500 820 -470 {lab=vss}
N 820 -470 820 -320 {lab=vss}
T {divider: 24 equal rppd units in series, a meander in one row from vdd (left) through MNDV to vss (right); taps vthi, vmid, vtlo} -1100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1100 -60 0 0 {name=RD0 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 -60 0 0 {name=RD1 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -900 -60 0 0 {name=RD2 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -800 -60 0 0 {name=RD3 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -60 0 0 {name=RD4 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -60 0 0 {name=RD5 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -500 -60 0 0 {name=RD6 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -400 -60 0 0 {name=RD7 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -60 0 0 {name=RD8 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=RD9 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -100 -60 0 0 {name=RD10 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=RD11 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1100 -90 -1100 -130 {lab=vdd}
C {lab_pin.sym} -1100 -130 0 1 {name=l_RD_vdd sig_type=std_logic lab=vdd}
N -1100 -30 -1000 -30 {}
N -1000 -90 -900 -90 {}
N -900 -30 -800 -30 {}
N -800 -90 -700 -90 {}
N -700 -30 -600 -30 {}
N -600 -90 -500 -90 {}
N -500 -30 -400 -30 {}
N -400 -90 -300 -90 {}
N -300 -30 -200 -30 {}
N -200 -90 -100 -90 {lab=vthi}
N -150 -90 -150 -280 {lab=vthi}
N -150 -280 -50 -280 {lab=vthi}
N -50 -280 1500 -280 {lab=vthi}
N -100 -30 0 -30 {}
N 0 -90 100 -90 {lab=vmid}
N 50 -90 50 -240 {lab=vmid}
N 50 -240 150 -240 {lab=vmid}
N 150 -240 1500 -240 {lab=vmid}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=RD12 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RD13 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RD14 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=RD15 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=RD16 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=RD17 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=RD18 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=RD19 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=RD20 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=RD21 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 -60 0 0 {name=RD22 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -60 0 0 {name=RD23 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -30 200 -30 {}
N 200 -90 300 -90 {lab=vtlo}
N 250 -90 250 -200 {lab=vtlo}
N 250 -200 350 -200 {lab=vtlo}
N 350 -200 1500 -200 {lab=vtlo}
N 300 -30 400 -30 {}
N 400 -90 500 -90 {}
N 500 -30 600 -30 {}
N 600 -90 700 -90 {}
N 700 -30 800 -30 {}
N 800 -90 900 -90 {}
N 900 -30 1000 -30 {}
N 1000 -90 1100 -90 {}
N 1100 -30 1200 -30 {}
N 1200 -90 1400 -90 {lab=dbot}
C {lab_pin.sym} 1300 -90 0 0 {name=l_RD_dbot sig_type=std_logic lab=dbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -60 0 0 {name=MNDV w=140u l=0.13u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -60 0 0 {name=l_MNDV_g sig_type=std_logic lab=pdb}
N 1400 -60 1400 -30 {lab=vss}
N 1400 -30 1400 20 {lab=vss}
C {lab_pin.sym} 1400 20 0 1 {name=l_MNDV_s sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 -500 0 0 {name=CBN model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
N 440 -530 440 -565 {lab=vbn}
N 440 -470 440 -320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -730 0 0 {name=CBP model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 -500 0 0 {name=CBT model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
N 920 -530 920 -565 {lab=vbtail}
N 920 -470 920 -320 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -210 0 0 {name=CDvmid model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 150 -180 0 1 {name=l_CDvmid sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -50 -250 0 0 {name=CDvthi model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} -50 -220 0 1 {name=l_CDvthi sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 -170 0 0 {name=CDvtlo model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 350 -140 0 1 {name=l_CDvtlo sig_type=std_logic lab=vss}
