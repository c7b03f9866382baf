v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: leaf cell; this xschem schematic is its source

NMOS cross-coupled pair with an NMOS tail whose current falls once the tank's amplitude passes about
0.4 V a side (ports outp outn vbtail vdd vss).
M1/M2: sg13_lv_nmos w=60u l=0.13u ng=30 (2 um fingers), drain on one tank side, gate on the other,
sources on the common node tail. At 2 mA each they give gm about 16.7 mS (gm/Id about 8.4 /V),
a small-signal loop gain of about 2.2 against the tank's differential parallel resistance (about
270 ohm at coil Q 11 with banks and varactor); at 24 um the loop gain was only 1.5 (too slow a
start). Minimum length for the most gm per capacitance; the pair's gate capacitance (about
150 fF per side) stands in for part of the tank's fixed capacitance.
Tail: 40 copies of the bias unit sg13_lv_nmos w=5u l=0.5u that the bias cell runs as a diode at 100 uA on
vbtail: MT (m=16) on vbtail itself and MTC (m=24) on gc, a local copy of vbtail, 4 mA in all while the
amplitude is small (start-up, the slow corner). l=0.5u for output resistance and less flicker noise.
Why the amplitude is regulated: the bias cell's mirrored current and the coil's Q both rise at the fast
corner, and with a fixed 40 x copy the tail drew 6.3 mA at ff, 1.26 V, 105 C against 3.3 mA at ss,
1.14 V, -40 C; the swing grew to 0.72 V a side and an off coarse-bank switch saw 1.75 V from drain to
gate (notes/vco-device-voltage.md).
Regulation (all kit devices, nothing ideal):
  MF1/MF2: nmos 4u/0.13u followers, gates on outp and outn, sources on pk: pk follows the tank's peaks
    (about vdd + amplitude - Vgs); MFS (nmos 1u/0.5u on vbtail, about 20 uA) discharges pk, CPK
    (cap_cmim 6u x 6u) holds it between peaks.
  MR: nmos 0.8u/0.13u follower with its gate at vdd (the tank's common mode, through the coil's centre
    tap), carrying MRS's current (nmos 1u/0.5u m=2 on vbtail, about 40 uA), so pr = vdd - Vgs: the same
    kind of device as the followers, so pk - pr measures the amplitude, their thresholds cancelling.
    CPR (cap_cmim 10u x 10u) keeps pr still against MA's gate capacitance.
  MA: pmos 20u/0.5u, source and well on pk, gate on pr: it conducts once pk - pr passes its threshold,
    into the diode MD (nmos 2u/0.5u); MK (nmos 2u/0.5u m=4) mirrors four times that current out of gc.
  gc: the diode MC4 (nmos 5u/0.5u, the bias unit) fed with about 100 uA by MC1 (nmos 5u/0.5u on vbtail)
    through the pmos mirror MC2/MC3 (10u/1u and 11u/1u; MC3 is 10% wider for the mirror's loss at its
    lower drain-source voltage, so that gc equals vbtail within 4 mV at slow, -40 C, where nothing
    is taken); the current MK takes from it lowers gc and so MTC's 24 units. Regulating through a
    local diode leaves vbtail, MT and the bias cell undisturbed, and its 1/gm of about 1 kohm
    against MTC's gates lets the amplitude settle in about 3 ns after a start or a band change (design
    runs). gc sits 15 to 40 mV under vbtail at typical, 27 C, and 175 to 230 mV under it at fast, 105 C.
  The regulated amplitude on band 31, fine 15, vtune 0.9 V is 0.42 and 0.44 V a side at fast (105 and
  -40 C), 0.38 to 0.42 V at typical and 0.34 V at slow, where it was 0.72, 0.58, 0.46 to 0.58 and 0.35 to
  0.44 V. The VCO's supply (tail and regulation) at the fast corner is now 3.3 to 3.9 mA in the vco
  bench (its 100 uA stand-in for the bias cell; runs /work/runs/vco19/b1_fast_*), about 4 mA with the
  bias cell's tail, where that tail drew 6.3 mA at fast, 105 C (design runs). At the slow corner
  cold MA stays off and the amplitude is as it was within 3% (0.24 V a side on band 0). The
  regulation costs about 0.26 mA of supply (MC1 and MC4, MFS, MRS).
Device voltages, worst over the oscillation cycle (stress mode of benches/vco.py: tail from the bias
cell, buf loaded as in the vco bench, bands 31 and 0, fine codes 15 and 0, vtune 0.1, 0.3, 0.35, 0.85
and 0.9 V, typical, slow and fast at -40 and 105 C and typical at 27 C; runs /work/runs/vco19/s2_*,
schematic, on commit ee15c87), against the kit's ratings for the thin-oxide devices (SG13G2 Process
Specification, Section 2.1 NMOS and 2.2 PMOS: gate-source at most 1.65 V at 125 C; drain-source
breakdown at least 2.0 V for the short nmos and 2.2 V for the pmos; junction breakdown 12 V) and the MIM
(Section 2.12: breakdown at least 15 V):
  M1/M2: drain-source and gate-source 0.95 V (typical, -40 C, band 31), gate-drain 0.83 V, drain to bulk
    1.71 V (fast, -40 C, band 31: the drain peaks at vdd + 0.45 V). Gate to bulk also 1.71 V, at the
    peak, when the channel is on and the oxide sees the gate-source voltage, not the bulk.
  MT/MTC: drain-source 0.81 V, gate-source 0.58 V. MF1/MF2: gate-source 0.73 V, gate-drain 0.45 V,
    gate to bulk 1.71 V (on at the peak, as the pair). MA: 0.59 V drain-source. All others under 1.0 V.
  CPK 1.0 V, CPR 0.54 V.
  The previous tail (40 units on vbtail, runs /work/runs/vco19/s0_*, commit 93fe14d cells) took the drains
  to 1.97 V, drain-source and gate-source to 1.44 V and gate-drain to 1.37 V at fast, 105 C, band 31.
Wire load: 2 fF on tail (the pair's common source strap).} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_outp lab=outp}
C {iopin.sym} -800 -760 0 0 {name=p_outn lab=outn}
C {ipin.sym} -800 -720 0 0 {name=p_vbtail lab=vbtail}
C {iopin.sym} -800 -680 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -640 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=M1 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l_M1_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 -800 0 0 {name=l_M1_1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 -770 0 0 {name=l_M1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -800 0 0 {name=l_M1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -800 0 0 {name=M2 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -830 0 0 {name=l_M2_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -800 0 0 {name=l_M2_1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -140 -770 0 0 {name=l_M2_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -140 -800 0 0 {name=l_M2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -800 0 0 {name=MT w=5u l=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -830 0 0 {name=l_MT_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 -800 0 0 {name=l_MT_1 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 100 -770 0 0 {name=l_MT_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -800 0 0 {name=l_MT_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MTC w=5u l=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MTC_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -800 0 0 {name=l_MTC_1 sig_type=std_logic lab=gc}
C {lab_pin.sym} 580 -770 0 0 {name=l_MTC_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -800 0 0 {name=l_MTC_3 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 -800 0 0 {name=CW1 value=\{2f*cap_cpara\} m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l_CW1_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -770 0 0 {name=l_CW1_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=MF1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l_MF1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -500 0 0 {name=l_MF1_1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 -500 0 1 {name=l_MF1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -500 0 0 {name=MF2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -530 0 0 {name=l_MF2_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -500 0 0 {name=l_MF2_1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -140 -500 0 1 {name=l_MF2_3 sig_type=std_logic lab=vss}
N -380 -470 -380 -440 {lab=pk}
N -380 -440 -140 -440 {lab=pk}
N -140 -470 -140 -440 {lab=pk}
N -140 -440 -40 -440 {lab=pk}
C {lab_pin.sym} -40 -440 0 1 {name=l_pk_0 sig_type=std_logic lab=pk}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -350 0 0 {name=MFS w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -380 0 0 {name=l_MFS_0 sig_type=std_logic lab=pk}
C {lab_pin.sym} -420 -350 0 0 {name=l_MFS_1 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} -380 -320 0 0 {name=l_MFS_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -350 0 1 {name=l_MFS_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -160 -350 0 0 {name=CPK model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -160 -380 0 0 {name=l_CPK_0 sig_type=std_logic lab=pk}
C {lab_pin.sym} -160 -320 0 0 {name=l_CPK_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -500 0 0 {name=MR w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -500 40 -500 {lab=vdd}
N 40 -500 40 -530 {lab=vdd}
N 40 -530 100 -530 {lab=vdd}
C {lab_pin.sym} 100 -530 0 1 {name=l_MR_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -470 0 0 {name=l_MR_2 sig_type=std_logic lab=pr}
C {lab_pin.sym} 100 -500 0 1 {name=l_MR_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -350 0 0 {name=MRS w=1u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -380 0 0 {name=l_MRS_0 sig_type=std_logic lab=pr}
C {lab_pin.sym} 60 -350 0 0 {name=l_MRS_1 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 100 -320 0 0 {name=l_MRS_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -350 0 1 {name=l_MRS_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 -350 0 0 {name=CPR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l_CPR_0 sig_type=std_logic lab=pr}
C {lab_pin.sym} 320 -320 0 0 {name=l_CPR_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=MA w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -530 600 -530 {lab=pk}
N 600 -530 600 -500 {lab=pk}
N 600 -500 580 -500 {lab=pk}
C {lab_pin.sym} 580 -530 0 0 {name=l_MA_0 sig_type=std_logic lab=pk}
C {lab_pin.sym} 540 -500 0 0 {name=l_MA_1 sig_type=std_logic lab=pr}
N 580 -470 580 -440 {lab=nd}
C {lab_pin.sym} 580 -440 0 1 {name=l_MA_2 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -350 0 0 {name=MD w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -380 580 -400 {lab=nd}
N 580 -400 520 -400 {lab=nd}
N 520 -400 520 -350 {lab=nd}
N 520 -350 540 -350 {lab=nd}
C {lab_pin.sym} 580 -400 0 1 {name=l_MD_0 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 -320 0 0 {name=l_MD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -350 0 1 {name=l_MD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=MK w=2u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l_MK_0 sig_type=std_logic lab=gc}
C {lab_pin.sym} 780 -350 0 0 {name=l_MK_1 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 -320 0 0 {name=l_MK_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -350 0 1 {name=l_MK_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MC1 w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 0 {name=l_MC1_0 sig_type=std_logic lab=cm}
C {lab_pin.sym} -420 -150 0 0 {name=l_MC1_1 sig_type=std_logic lab=vbtail}
C {lab_pin.sym} -380 -120 0 0 {name=l_MC1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -150 0 1 {name=l_MC1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -150 0 0 {name=MC2 w=10u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -180 0 0 {name=l_MC2_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -150 0 1 {name=l_MC2_3 sig_type=std_logic lab=vdd}
N -180 -150 -200 -150 {lab=cm}
N -200 -150 -200 -100 {lab=cm}
N -200 -100 -140 -100 {lab=cm}
N -140 -120 -140 -100 {lab=cm}
N -140 -100 -80 -100 {lab=cm}
C {lab_pin.sym} -80 -100 0 1 {name=l_MC2_2 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -150 0 0 {name=MC3 w=11u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l_MC3_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -150 0 0 {name=l_MC3_1 sig_type=std_logic lab=cm}
C {lab_pin.sym} 100 -120 0 0 {name=l_MC3_2 sig_type=std_logic lab=gc}
C {lab_pin.sym} 100 -150 0 1 {name=l_MC3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -150 0 0 {name=MC4 w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -180 340 -200 {lab=gc}
N 340 -200 280 -200 {lab=gc}
N 280 -200 280 -150 {lab=gc}
N 280 -150 300 -150 {lab=gc}
C {lab_pin.sym} 340 -200 0 1 {name=l_MC4_0 sig_type=std_logic lab=gc}
C {lab_pin.sym} 340 -120 0 0 {name=l_MC4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -150 0 1 {name=l_MC4_3 sig_type=std_logic lab=vss}
