v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: leaf cell; this xschem schematic is its source

Self-biased reference (beta multiplier) and the bias outputs.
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
(notes/bias-start-up-release-compensation.md; model and transistors (schematic), runs /work/runs/w25-cp):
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
105 C (bias_dc, transistors (schematic), runs /work/runs/bias19/x1/wW.slow.105 and vmid/slow.105): units
10u wide (Rs 0.73 kohm there) settle vmid in 1992 ns, 12u in 1450 ns, 14u in 999 ns, 16u in 614 ns (the
core, 930 ns, then last); the former 1u units (6.6 kohm) took 10.9 us. At 14u vmid settles beside the
core at the slow corner, and 2 us after pd's fall it is 6.6 to 8.2 mV off, about 0.6 of the band.
Any divider draws vdd / (4 Rs) for a source resistance Rs at its midpoint: a separate two-unit divider
for vmid would draw that on top of the former ladder's 45 uA and leave vthi and vtlo at 6.4 kohm. An amplifier
buffer on vmid would draw less, but would add its offset to the window's centre and need stability into
the filter and a start of its own; the divider's extra 0.70 mW is under 1% of the loop's 80 mW limit.
MNDV 140u/0.13u (28 fingers), 14 times the former 10u as the current is: its drop of 2.5 to 3.6 mV leaves
vmid 1.3 to 1.6 mV above vdd/2 and vthi and vtlo 1.0 to 2.1 mV above their ratios, as with the former
ladder to 0.1 mV; pdb (MPI) turns it on within 2 ns of pd's fall.
The window is vmid +- 0.1 V (scaled with vdd). The band search keeps the highest band whose count at
vmid is at most its target, so vtune settles from about 1/512 of the frequency (the count's quantisation)
below vmid to one coarse step (at most 0.5%, about 0.15 V at typical) above it, and may start above vthi;
the drift tracker then steps the fine bank while it has codes left (7 above its middle code). Over the
whole -40 to 105 C range the VCO's drift uses them up at two corners: in the model bench's 100 ms ramps
the code reaches 15 near 69 C at typical and 67 C at fast, and vtune then rises to 0.78 and 0.81 V,
above vthi, with no loss of lock; at slow no step is taken and vtune stays in the window. Inside the window, and from 0.35 to 0.85 V, the pump's up and
down currents match to within the figures in cp.sch's text (at most 6.5% over 0.35 to 0.85 V at every
corner at -40 and 105 C), and the VCO's gain varies by about 7% over the window rather than 25%.
Power-down (pd high): MPPD pulls np to vdd (vbp = vdd, all pmos off), MNPD pulls n1 to vss, MNBD pulls
vbn and MNTD vbtail to vss, MPS is off and MNSD holds st low, MNDV opens the divider (vmid, vthi, vtlo go
to vdd): no current flows but leakage (24 nA at typical, 27 C; 1.5 uA at fast, 105 C, 0.7 uA of it more
than with the former 10u MNDV). pd low: working.
Decaps (cap_cmim, 1.2 pF) on vbn (to vss), vbp (to vdd), vbtail, vmid, vthi and vtlo (to vss): the window
comparators kick vthi/vtlo at each clock, and without them (and the former 6.4 kohm ladder) the thresholds
moved by about 50 mV; wire loads on the outputs. With them and the present ladder the kick (vtmon at
150 MHz, vtune 10 mV beyond the threshold) moves vthi by 4.0 to 7.3 mV and vtlo by 3.3 to 7.4 mV peak to
peak, against 4.3 to 9.7 and 5.4 to 12.6 mV with the former ladder (transistors (schematic), runs
/work/runs/bias19/chk).} -800 -2700 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_pd lab=pd}
C {opin.sym} -800 -760 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -800 -720 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -800 -680 0 0 {name=p_vbtail lab=vbtail}
C {opin.sym} -800 -640 0 0 {name=p_vmid lab=vmid}
C {opin.sym} -800 -600 0 0 {name=p_vthi lab=vthi}
C {opin.sym} -800 -560 0 0 {name=p_vtlo lab=vtlo}
C {iopin.sym} -800 -520 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -770 0 0 {name=l_MPI_0 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -420 -800 0 0 {name=l_MPI_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -380 -830 0 0 {name=l_MPI_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -800 0 0 {name=l_MPI_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -800 0 0 {name=MNIV w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -830 0 0 {name=l_MNIV_0 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -180 -800 0 0 {name=l_MNIV_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -140 -770 0 0 {name=l_MNIV_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -800 0 0 {name=l_MNIV_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -800 0 0 {name=MP1 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -770 0 0 {name=l_MP1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 60 -800 0 0 {name=l_MP1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 -830 0 0 {name=l_MP1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -800 0 0 {name=l_MP1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -800 0 0 {name=MP2 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -770 0 0 {name=l_MP2_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -800 0 0 {name=l_MP2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -830 0 0 {name=l_MP2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -800 0 0 {name=l_MP2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MN1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 -800 0 0 {name=l_MN1_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -770 0 0 {name=l_MN1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -800 0 0 {name=l_MN1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MN2 w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l_MN2_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 -800 0 0 {name=l_MN2_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 -770 0 0 {name=l_MN2_2 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 -800 0 0 {name=l_MN2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 -800 0 0 {name=RC w=1u l=16.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -830 0 0 {name=l_RC_0 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1040 -770 0 0 {name=l_RC_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MPS w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MPS_0 sig_type=std_logic lab=st}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MPS_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MPS_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MPS_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -600 0 0 {name=MNS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l_MNS_0 sig_type=std_logic lab=st}
C {lab_pin.sym} -420 -600 0 0 {name=l_MNS_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -380 -570 0 0 {name=l_MNS_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -600 0 0 {name=l_MNS_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MNSD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MNSD_0 sig_type=std_logic lab=st}
C {lab_pin.sym} -180 -600 0 0 {name=l_MNSD_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -140 -570 0 0 {name=l_MNSD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -600 0 0 {name=l_MNSD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MNI w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_MNI_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 -600 0 0 {name=l_MNI_1 sig_type=std_logic lab=st}
C {lab_pin.sym} 100 -570 0 0 {name=l_MNI_2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 -600 0 0 {name=l_MNI_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MPPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l_MPPD_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -600 0 0 {name=l_MPPD_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 340 -630 0 0 {name=l_MPPD_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l_MPPD_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -600 0 0 {name=MNPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 0 {name=l_MNPD_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 -600 0 0 {name=l_MNPD_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 -570 0 0 {name=l_MNPD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -600 0 0 {name=l_MNPD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MP3 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l_MP3_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -600 0 0 {name=l_MP3_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -630 0 0 {name=l_MP3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l_MP3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MNB w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MNB_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MNB_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MNB_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MNB_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=MNBD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MNBD_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MNBD_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MNBD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MNBD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MP4 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MP4_0 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} -420 -400 0 0 {name=l_MP4_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -380 -430 0 0 {name=l_MP4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -400 0 0 {name=l_MP4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -400 0 0 {name=MNT w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 0 {name=l_MNT_0 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} -180 -400 0 0 {name=l_MNT_1 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} -140 -370 0 0 {name=l_MNT_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l_MNT_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MNTD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l_MNTD_0 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 60 -400 0 0 {name=l_MNTD_1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 100 -370 0 0 {name=l_MNTD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -400 0 0 {name=l_MNTD_3 sig_type=std_logic lab=vss}
T {divider: 24 equal rppd units in series, a meander drawn in two rows, vdd -> vss through MNDV} -420 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -150 0 0 {name=RD0 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -320 -150 0 0 {name=RD1 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -240 -150 0 0 {name=RD2 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 -150 0 0 {name=RD3 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -80 -150 0 0 {name=RD4 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RD5 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 -150 0 0 {name=RD6 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 -150 0 0 {name=RD7 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -150 0 0 {name=RD8 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 -150 0 0 {name=RD9 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RD10 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 -150 0 0 {name=RD11 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 -180 -400 -210 {lab=vdd}
C {lab_pin.sym} -400 -210 0 0 {name=l_RD_vdd sig_type=std_logic lab=vdd}
N -400 -120 -320 -120 {lab=d1}
N -320 -180 -240 -180 {lab=d2}
N -240 -120 -160 -120 {lab=d3}
N -160 -180 -80 -180 {lab=d4}
N -80 -120 0 -120 {lab=d5}
N 0 -180 80 -180 {lab=d6}
N 80 -120 160 -120 {lab=d7}
N 160 -180 240 -180 {lab=d8}
N 240 -120 320 -120 {lab=d9}
N 320 -180 360 -180 {lab=vthi}
N 360 -180 400 -180 {lab=vthi}
N 360 -180 360 -210 {lab=vthi}
C {lab_pin.sym} 360 -210 0 0 {name=l_RD_vthi sig_type=std_logic lab=vthi}
N 400 -120 480 -120 {lab=d11}
N 480 -180 480 -210 {lab=vmid}
C {lab_pin.sym} 480 -210 0 1 {name=l_RD_vmid0 sig_type=std_logic lab=vmid}
C {sg13g2_pr/rppd.sym} -400 50 0 0 {name=RD12 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -320 50 0 0 {name=RD13 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -240 50 0 0 {name=RD14 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 50 0 0 {name=RD15 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -80 50 0 0 {name=RD16 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=RD17 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 50 0 0 {name=RD18 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 50 0 0 {name=RD19 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 50 0 0 {name=RD20 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 50 0 0 {name=RD21 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=RD22 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 50 0 0 {name=RD23 w=14u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 20 -400 -10 {lab=vmid}
C {lab_pin.sym} -400 -10 0 0 {name=l_RD_vmid1 sig_type=std_logic lab=vmid}
N -400 80 -320 80 {lab=d13}
N -320 20 -280 20 {lab=vtlo}
N -280 20 -240 20 {lab=vtlo}
N -280 20 -280 -10 {lab=vtlo}
C {lab_pin.sym} -280 -10 0 0 {name=l_RD_vtlo sig_type=std_logic lab=vtlo}
N -240 80 -160 80 {lab=d15}
N -160 20 -80 20 {lab=d16}
N -80 80 0 80 {lab=d17}
N 0 20 80 20 {lab=d18}
N 80 80 160 80 {lab=d19}
N 160 20 240 20 {lab=d20}
N 240 80 320 80 {lab=d21}
N 320 20 400 20 {lab=d22}
N 400 80 480 80 {lab=d23}
N 480 20 640 20 {lab=dbot}
N 640 20 640 50 {lab=dbot}
C {lab_pin.sym} 640 20 0 1 {name=l_RD_dbot sig_type=std_logic lab=dbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 80 0 0 {name=MNDV w=140u l=0.13u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 80 0 0 {name=l_MNDV_g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 640 80 0 1 {name=l_MNDV_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 110 0 1 {name=l_MNDV_s sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=CBN model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l_CBN_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 230 0 0 {name=l_CBN_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CBP model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l_CBP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l_CBP_1 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CBT model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l_CBT_0 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 1040 230 0 0 {name=l_CBT_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CDvmid model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l_CDvmid_0 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1280 230 0 0 {name=l_CDvmid_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=CDvthi model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l_CDvthi_0 sig_type=std_logic lab=vthi}
C {lab_pin.sym} -400 430 0 0 {name=l_CDvthi_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -160 400 0 0 {name=CDvtlo model=cap_cmim w=20u l=20u m=2 spiceprefix=X}
C {lab_pin.sym} -160 370 0 0 {name=l_CDvtlo_0 sig_type=std_logic lab=vtlo}
C {lab_pin.sym} -160 430 0 0 {name=l_CDvtlo_1 sig_type=std_logic lab=vss}
