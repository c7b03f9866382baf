v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: leaf cell; this xschem schematic is its source

Two-flop phase-frequency detector (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VII), each flop a lean semi-static flop with D tied high and an asynchronous reset (46 transistors
in all; the cell of two kit sg13g2_dfrbp_1 flops it replaces had 112).
Flop (the up flop, clock ref, drawn top left; the dn flop, clock fb, is the same below it):
- Stage a (left stack, au: armed): MPU1 (gate ref) over MPU2 (gate rst) charge au while ref is low;
  MNU1 (gate rst) clears it. While ref is high au is held: high by the keeper MKU (pmos, gate bu,
  0.3u/1u, on while the request is on), low by MNU1 against the off MPU1.
- Stage b (right, bu: the request, low while on): at ref's rising edge MNU2 (gate ref) over MNU3 (gate
  au) pull bu low if au is high. The reset clears au, and MPU4 (gate au) pulls bu high. bu holds its
  state between edges through the weak inverter-fed keepers MKBPU/MKBNU (0.15u/1u, gates su = not bu):
  a request stays on while ref is low, as a flop's Q does (with ref precharging bu instead, the request
  ended at each falling edge of ref and the detector lost its sense of frequency:
  notes/pfd-precharged-request.md).
- Why the sizes: MPU1 0.6u/0.3u, the longer length for its off-state leakage into a cleared au while ref
  stays high (notes/pfd-dynamic-node-leakage.md): at ff, 105 C, ref high 5 us after a reset, au rose to
  0.13 V with no output (/work/runs/w25-pfd/explore/tb_hold5u_FINAL_fast_105); a request held 1 us with
  ref low, then the cleared state 4 us with ref low and fb high, both without a change
  (tb_holdlow_FINAL_fast_105). MNU1 1u and MPU4 1.6u set, with the delay, how long the overlap is.
  MNU2/MNU3 2u, MPU2 1u: with half these widths (and MNU1 0.5u, MPU4 0.8u, MPU1 0.3u) the flops' own
  mismatch widened the static phase error (slow, sample 9: -27.3 ps, against -19.2 ps with these;
  notes/pfd-flop-mismatch.md).
Reset: XNR (kit nor2_1) of bu and bd, then two kit inv_1 (XDL1, XDL2): rst goes high once both
requests are on and stays high until both flops have cleared, which sets the overlap of up and dn. Both
pulses end on the same rst, so both end together.
Overlap: with 120 fF a line the later pulse is 199 ps at typical, 153 ps at fast, 105 C and 278 ps at
slow, -40 C, upb reaching 0.08, 0.13 and 0.06 V (explore/tb_func_FINAL_*; the former cell gave 198 ps
and 0.09 V at typical in that deck); in the pump bench near zero offset both pulses are 200 to 215 ps long
at typical and 285 to 300 ps at slow (sample 9, /work/runs/w25-pfd/h5; /work/runs/w25-pfd/final prints
each run's widths), against about 205 and 296 ps
with the former cell (/work/runs/w25-pfd/sweep_base_*). The overlap multiplies any up/down current
difference into static phase error, so it is kept as short as gives full pulses; shorter resets are in
notes/pfd-reset-delay-short.md.
Frequency: with fb 5 and 10% slow (fast) the up (dn) output is on far longer over 535 ns: with fb 5%
slow at typical up 267.9 ns, dn 14.9 ns (explore/tb_f95_FINAL_typical); with the pass gate's nmos at
4u (the runs that follow) up 267.9 ns, dn 14.7 ns; 5% fast dn 263.9 ns, up 17.3 ns (explore/tb_f95_H5_typical_27,
tb_f105_H5_typical_27); likewise fb 5% slow and 10% fast at slow, -40 C and fb 10% slow and 5% fast at
fast, 105 C (tb_f*_H5_slow_-40, tb_f*_H5_fast_105), and every case at every corner at both ends with
the smaller flop sizes of notes/pfd-flop-mismatch.md (tb_f*_H4_*).
Outputs, the same for up and dn: su = bu through a kit inv_2 (XQu), then true = su -> inv_4 -> inv_8;
complement = su -> pass gate (nmos w=3u ng=2 + pmos w=6.72u ng=4, l=0.13u, always on) -> inv_8. The pass
gate delays like the inv_4, so up/upb (dn/dnb) switch at the same instant: the pump uses upb (PMOS
switch) and dn (NMOS switch), which must be aligned for a small static phase error. inv_4 makes edges
fast enough that upb reaches vss within the short pulse. The pass gate's pmos carries su's rising
edge (the start of upb's pulse), its nmos the falling edge (the end): with the former cell's 4u nmos
the pulses of upb ended earlier against dn than with the former cell (su's falling edge now follows
bu's slower rise), and the static phase error sat lower; the nmos at 3u moved it by +2.9 to +3.8 ps
(pump bench, slow, samples 2 and 9: +13.6 to +16.4 ps and -29.1 to -25.2 ps; /work/runs/w25-pfd/pgn3
against final_H5). Both devices at 3u/5.04u moved the start and the end together and the error by
under 0.5 ps (pg3). The turn-on skew each pump-bench run prints is in the figures below.
- inv_8 at the outputs: each line carries the pump's switch gates and its kick-compensation cap
  (about 120 fF with the wire), with edges of about 50 ps.
- Wire loads of 3 fF (kit parasitic model) on the four outputs, the lines to the pump.
Static phase error (pump bench, this cell with the pump, filter, bias cell and window monitor, each
input driven as in the loop; ten mismatch samples a corner, seeds 1 to 10; /work/runs/w25-pfd/final):
typical -17.58 to +9.58 ps, slow -25.23 to +16.44 ps, fast -12.88 to +8.00 ps, sample 9 the worst at each;
the former cell gave -12.97 to +4.01, -16.83 to +8.16 and -9.07 to +3.63 ps, but a sample's draws of
the pump and bias cell change with the detector's device count, so single samples do not pair up.
Without mismatch at the other temperature end: typical, -40 C +1.82 ps; slow, -40 C +5.95 ps; fast,
105 C -7.34 ps (the worst of the three holds each; final/typical_t-40, slow_t-40, fast_t105).
Charge per cycle against offset (pump bench --sweep, no mismatch, final/sweep_typical, sweep_slow): the
slope within 150 ps of zero is 33 and 36% (typical) and 33 and 32% (slow) above the slopes further out
below and above zero, against 32 and 35% and 31 and 28% with the former cell (sweep_base_*).
A flop that holds its state has two operating points with its clock low: a deck that starts from an
operating point gives the idle state (au, ad, bu, bd high; su, sd low), as the pump bench does
(notes/pfd-bench-initial-state.md).
Figures are transistors (schematic).} -800 -1900 0 0 0.3 0.3 {}
T {up flop: stage a, keeper, stage b} -40 -1100 0 0 0.3 0.3 {}
T {dn flop: stage a, keeper, stage b} -40 -600 0 0 0.3 0.3 {}
T {reset: nor of the requests, delay} 900 -820 0 0 0.3 0.3 {}
T {up/upb outputs} 500 -1100 0 0 0.3 0.3 {}
T {dn/dnb outputs} 500 -600 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_ref lab=ref}
C {ipin.sym} -800 -760 0 0 {name=p_fb lab=fb}
C {opin.sym} -800 -720 0 0 {name=p_up lab=up}
C {opin.sym} -800 -680 0 0 {name=p_upb lab=upb}
C {opin.sym} -800 -640 0 0 {name=p_dn lab=dn}
C {opin.sym} -800 -600 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -800 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPU1 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l_MPU1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l_MPU1_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -1000 0 1 {name=l_MPU1_b sig_type=std_logic lab=vdd}
N 20 -970 20 -950 {lab=xu}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -920 0 0 {name=MPU2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -920 0 0 {name=l_MPU2_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -920 0 1 {name=l_MPU2_b sig_type=std_logic lab=vdd}
N 20 -890 20 -880 {lab=au}
N 20 -880 20 -870 {lab=au}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -840 0 0 {name=MNU1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -840 0 0 {name=l_MNU1_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -840 0 1 {name=l_MNU1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -810 0 1 {name=l_MNU1_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -960 0 0 {name=MKU w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -990 0 1 {name=l_MKU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -960 0 0 {name=l_MKU_g sig_type=std_logic lab=bu}
C {lab_pin.sym} 140 -960 0 1 {name=l_MKU_b sig_type=std_logic lab=vdd}
N 140 -930 140 -880 {lab=au}
N 140 -880 20 -880 {lab=au}
C {lab_pin.sym} 80 -880 3 0 {name=l_au sig_type=std_logic lab=au}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MKBPU w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l_MKBPU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l_MKBPU_g sig_type=std_logic lab=su}
C {lab_pin.sym} 320 -1000 0 1 {name=l_MKBPU_b sig_type=std_logic lab=vdd}
N 440 -950 440 -930 {lab=bu}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -900 0 0 {name=MKBNU w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -900 0 0 {name=l_MKBNU_g sig_type=std_logic lab=su}
C {lab_pin.sym} 440 -900 0 1 {name=l_MKBNU_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -870 0 1 {name=l_MKBNU_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1000 0 0 {name=MPU4 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -1030 0 1 {name=l_MPU4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -1000 0 0 {name=l_MPU4_g sig_type=std_logic lab=au}
C {lab_pin.sym} 440 -1000 0 1 {name=l_MPU4_b sig_type=std_logic lab=vdd}
N 320 -970 320 -950 {lab=bu}
N 440 -970 440 -950 {lab=bu}
N 320 -950 440 -950 {lab=bu}
N 440 -950 520 -950 {lab=bu}
N 320 -950 320 -930 {lab=bu}
C {lab_pin.sym} 480 -950 1 0 {name=l_bu sig_type=std_logic lab=bu}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MNU2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -900 0 0 {name=l_MNU2_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 -900 0 1 {name=l_MNU2_b sig_type=std_logic lab=vss}
N 320 -870 320 -850 {lab=yu}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -820 0 0 {name=MNU3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -820 0 0 {name=l_MNU3_g sig_type=std_logic lab=au}
C {lab_pin.sym} 320 -820 0 1 {name=l_MNU3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -790 0 1 {name=l_MNU3_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 560 -950 0 0 {name=XQu VDD=vdd VSS=vss}
N 600 -950 620 -950 {lab=su}
N 620 -950 640 -950 {lab=su}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 -950 0 0 {name=XI1up VDD=vdd VSS=vss}
N 720 -950 760 -950 {lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 -950 0 0 {name=XI2up VDD=vdd VSS=vss}
C {lab_pin.sym} 840 -950 0 1 {name=l_XI2up_y sig_type=std_logic lab=up}
N 620 -950 620 -850 {lab=su}
C {lab_pin.sym} 620 -850 0 0 {name=l_su sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -850 0 0 {name=MTNup w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -880 0 1 {name=l_MTNup_d sig_type=std_logic lab=up_g}
C {lab_pin.sym} 680 -850 0 0 {name=l_MTNup_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -820 0 1 {name=l_MTNup_s sig_type=std_logic lab=su}
C {lab_pin.sym} 720 -850 0 1 {name=l_MTNup_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -850 0 0 {name=MTPup w=6.72u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -820 0 1 {name=l_MTPup_d sig_type=std_logic lab=up_g}
C {lab_pin.sym} 800 -850 0 0 {name=l_MTPup_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -880 0 1 {name=l_MTPup_s sig_type=std_logic lab=su}
C {lab_pin.sym} 840 -850 0 1 {name=l_MTPup_b sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 960 -850 0 0 {name=XI3up VDD=vdd VSS=vss}
C {lab_pin.sym} 920 -850 0 0 {name=l_XI3up_a sig_type=std_logic lab=up_g}
C {lab_pin.sym} 1000 -850 0 1 {name=l_XI3up_y sig_type=std_logic lab=upb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD1 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l_MPD1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l_MPD1_g sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 -500 0 1 {name=l_MPD1_b sig_type=std_logic lab=vdd}
N 20 -470 20 -450 {lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l_MPD2_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -420 0 1 {name=l_MPD2_b sig_type=std_logic lab=vdd}
N 20 -390 20 -380 {lab=ad}
N 20 -380 20 -370 {lab=ad}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MND1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l_MND1_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -340 0 1 {name=l_MND1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -310 0 1 {name=l_MND1_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -460 0 0 {name=MKD w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -490 0 1 {name=l_MKD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -460 0 0 {name=l_MKD_g sig_type=std_logic lab=bd}
C {lab_pin.sym} 140 -460 0 1 {name=l_MKD_b sig_type=std_logic lab=vdd}
N 140 -430 140 -380 {lab=ad}
N 140 -380 20 -380 {lab=ad}
C {lab_pin.sym} 80 -380 3 0 {name=l_ad sig_type=std_logic lab=ad}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MKBPD w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l_MKBPD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l_MKBPD_g sig_type=std_logic lab=sd}
C {lab_pin.sym} 320 -500 0 1 {name=l_MKBPD_b sig_type=std_logic lab=vdd}
N 440 -450 440 -430 {lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -400 0 0 {name=MKBND w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l_MKBND_g sig_type=std_logic lab=sd}
C {lab_pin.sym} 440 -400 0 1 {name=l_MKBND_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -370 0 1 {name=l_MKBND_s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -500 0 0 {name=MPD4 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -530 0 1 {name=l_MPD4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -500 0 0 {name=l_MPD4_g sig_type=std_logic lab=ad}
C {lab_pin.sym} 440 -500 0 1 {name=l_MPD4_b sig_type=std_logic lab=vdd}
N 320 -470 320 -450 {lab=bd}
N 440 -470 440 -450 {lab=bd}
N 320 -450 440 -450 {lab=bd}
N 440 -450 520 -450 {lab=bd}
N 320 -450 320 -430 {lab=bd}
C {lab_pin.sym} 480 -450 1 0 {name=l_bd sig_type=std_logic lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MND2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l_MND2_g sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 -400 0 1 {name=l_MND2_b sig_type=std_logic lab=vss}
N 320 -370 320 -350 {lab=yd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=MND3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -320 0 0 {name=l_MND3_g sig_type=std_logic lab=ad}
C {lab_pin.sym} 320 -320 0 1 {name=l_MND3_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -290 0 1 {name=l_MND3_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 560 -450 0 0 {name=XQd VDD=vdd VSS=vss}
N 600 -450 620 -450 {lab=sd}
N 620 -450 640 -450 {lab=sd}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 -450 0 0 {name=XI1dn VDD=vdd VSS=vss}
N 720 -450 760 -450 {lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 -450 0 0 {name=XI2dn VDD=vdd VSS=vss}
C {lab_pin.sym} 840 -450 0 1 {name=l_XI2dn_y sig_type=std_logic lab=dn}
N 620 -450 620 -350 {lab=sd}
C {lab_pin.sym} 620 -350 0 0 {name=l_sd sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=MTNdn w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l_MTNdn_d sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 680 -350 0 0 {name=l_MTNdn_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -320 0 1 {name=l_MTNdn_s sig_type=std_logic lab=sd}
C {lab_pin.sym} 720 -350 0 1 {name=l_MTNdn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -350 0 0 {name=MTPdn w=6.72u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -320 0 1 {name=l_MTPdn_d sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 800 -350 0 0 {name=l_MTPdn_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -380 0 1 {name=l_MTPdn_s sig_type=std_logic lab=sd}
C {lab_pin.sym} 840 -350 0 1 {name=l_MTPdn_b sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 960 -350 0 0 {name=XI3dn VDD=vdd VSS=vss}
C {lab_pin.sym} 920 -350 0 0 {name=l_XI3dn_a sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 1000 -350 0 1 {name=l_XI3dn_y sig_type=std_logic lab=dnb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 -700 0 0 {name=XNR VDD=vdd VSS=vss}
C {lab_pin.sym} 940 -720 0 0 {name=l_XNR_a sig_type=std_logic lab=bu}
C {lab_pin.sym} 940 -680 0 0 {name=l_XNR_b sig_type=std_logic lab=bd}
N 1060 -700 1080 -700 {lab=rs0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1120 -700 0 0 {name=XDL1 VDD=vdd VSS=vss}
N 1160 -700 1200 -700 {lab=rs1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 -700 0 0 {name=XDL2 VDD=vdd VSS=vss}
C {lab_pin.sym} 1280 -700 0 1 {name=l_XDL2_y sig_type=std_logic lab=rst}
C {devices/capa.sym} 1200 -950 0 0 {name=CWup value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1200 -980 0 0 {name=l_CWup_0 sig_type=std_logic lab=up}
C {lab_pin.sym} 1200 -920 0 0 {name=l_CWup_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 -950 0 0 {name=CWupb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1300 -980 0 0 {name=l_CWupb_0 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1300 -920 0 0 {name=l_CWupb_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 -450 0 0 {name=CWdn value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1200 -480 0 0 {name=l_CWdn_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1200 -420 0 0 {name=l_CWdn_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 -450 0 0 {name=CWdnb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1300 -480 0 0 {name=l_CWdnb_0 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1300 -420 0 0 {name=l_CWdnb_1 sig_type=std_logic lab=vss}
