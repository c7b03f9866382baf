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
Drawing: the up flop (clock ref) on top, the dn flop (clock fb) below it, drawn alike, ref and fb in at
the left, up/upb and dn/dnb out at the right. Each flop from left to right: stage a (MPU1, MPU2, MNU1
upright), the keeper MKU, stage b (MPU4, MNU2, MNU3 upright), then the kit inverter XQu on the request
bu with the weak keeper inverter MKBPU/MKBNU below it (its gates on su, its drains back on bu), then the
outputs (inv_4 and inv_8 on the top row; the pass gate, drawn as a transmission gate, and inv_8 on the
row below). The reset path lies between the flops: bu comes down and bd up into the nor2, and the delay
chain runs back to the left (the feedback drawn right to left), rst returning along the centre line to
the reset gates of both stage a stacks. bu crosses the au line to reach MKU's gate, and rst crosses fb's
input on its way down; the crossings have no junction.
Flop (the up flop, clock ref, drawn on top; the dn flop, clock fb, is the same below it):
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
  0.13 V with no output (the detector's test deck, not kept in the repository, on the tree of commit 36f6f0a); a request held 1 us with
  ref low, then the cleared state 4 us with ref low and fb high, both without a change (the same deck). MNU1 1u and MPU4 1.6u set, with the delay, how long the overlap is.
  MNU2/MNU3 2u, MPU2 1u: with half these widths (and MNU1 0.5u, MPU4 0.8u, MPU1 0.3u) the flops' own
  mismatch widened the static phase error (slow, sample 9: -27.3 ps, against -19.2 ps with these;
  notes/pfd-flop-mismatch.md).
Reset: XNR (kit nor2_1) of bu and bd, then two kit inv_1 (XDL1, XDL2): rst rises once both requests
are on (bu and bd both low) and falls once the first of them has cleared: the nor2's output falls as
soon as either bu or bd rises, so rst waits for the faster flop alone (rst high, MNU1 pulls au low,
MPU4 pulls bu high), then the nor2's and the two inverters' delay; it does not wait for the second flop.
The second clears on the same rst through the same devices, so both pulses end together, and the
delay after the first is its margin. Shortest reset pulse (rst high at vdd/2) at ff, 1.26 V, -40 C,
the detector loaded as in the loop (pump bench, pump and bias cell extracted): 134.8 ps without
mismatch (134.8 to 137.0 ps over pin offsets of -400 to +400 ps, icp 3 and 4; rst falls 64.3 to 66.1 ps
after the first request cleared, the later request cleared 62.3 to 64.3 ps before rst fell and the
later armed node fell 107.2 to 108.2 ps before it: `python3 benches/pump.py --corner fast --cells DIR
--sweep -334.5 -134.5 -34.5 15.5 45.5 65.5 85.5 115.5 165.5 265.5 465.5 --rundir DIR`, DIR holding
build/pex's cp and bias with this cell, lpf and vtmon, at commit 95a4654), and 132.1 ps over the row's
ten mismatch samples (132.1 to 135.8 ps over every run of their searches; `signoff sim
signoff/pll.toml pump --corner fast` at commit 95a4654). The reset sets the overlap of up and dn.
Overlap: with 120 fF a line the later pulse is 199 ps at typical, 153 ps at fast, 105 C and 278 ps at
slow, -40 C, upb reaching 0.08, 0.13 and 0.06 V (the detector's test deck, not kept in the repository, on the tree of commit 36f6f0a; the former
cell gave 198 ps and 0.09 V at typical in that deck); in the pump bench near zero offset both pulses are 200 to 215 ps long
at typical and 285 to 300 ps at slow (sample 9; `python3 benches/pump.py --corner CORNER --seed N
--rundir DIR` on the tree of commit ce75b39 prints each run's widths), against about 205 and 296 ps
with the former cell (the same bench's --sweep on the former cell). The overlap multiplies any up/down current
difference into static phase error, so it is kept as short as gives full pulses; shorter resets are in
notes/pfd-reset-delay-short.md.
Frequency: with fb 5 and 10% slow (fast) the up (dn) output is on far longer over 535 ns: with fb 5%
slow at typical up 267.9 ns, dn 14.9 ns (the detector's test deck, not kept in the repository, on the tree of commit 36f6f0a); with the pass gate's
nmos at 4u (the runs that follow) up 267.9 ns, dn 14.7 ns; 5% fast dn 263.9 ns, up 17.3 ns; likewise
fb 5% slow and 10% fast at slow, -40 C and fb 10% slow and 5% fast at fast, 105 C, and every case at
every corner at both ends with the smaller flop sizes of notes/pfd-flop-mismatch.md (the same deck).
Outputs, the same for up and dn: su = bu through a kit inv_2 (XQu), then true = su -> inv_4 -> inv_8;
complement = su -> pass gate (nmos w=3u ng=2 + pmos w=6.72u ng=4, l=0.13u, always on) -> inv_8. The pass
gate delays like the inv_4, so up/upb (dn/dnb) switch at the same instant: the pump uses upb (PMOS
switch) and dn (NMOS switch), which must be aligned for a small static phase error. inv_4 makes edges
fast enough that upb reaches vss within the short pulse. The pass gate's pmos carries su's rising
edge (the start of upb's pulse), its nmos the falling edge (the end): with the former cell's 4u nmos
the pulses of upb ended earlier against dn than with the former cell (su's falling edge now follows
bu's slower rise), and the static phase error sat lower; the nmos at 3u moved it by +2.9 to +3.8 ps
(pump bench, slow, samples 2 and 9: +13.6 to +16.4 ps and -29.1 to -25.2 ps; `python3 benches/pump.py
--corner slow --seed N --cells DIR` on each variant, on the tree of commit ce75b39). Both devices at
3u/5.04u moved the start and the end together and the error by under 0.5 ps (the same way). The turn-on skew each pump-bench run prints is in the figures below.
- inv_8 at the outputs: each line carries the pump's switch gates and its kick-compensation cap
  (about 120 fF with the wire), with edges of about 50 ps.
- Wire loads of 3 fF (kit parasitic model) on the four outputs, the lines to the pump.
Static phase error (pump bench, this cell with the pump, filter, bias cell and window monitor, each
input driven as in the loop; ten mismatch samples a corner, seeds 1 to 10: `python3 benches/pump.py
--corner CORNER --seed N --rundir DIR`, icp 3, on the tree of commit ce75b39):
typical -17.58 to +9.58 ps, slow -25.23 to +16.44 ps, fast -12.88 to +8.00 ps, sample 9 the worst at each;
the former cell gave -12.97 to +4.01, -16.83 to +8.16 and -9.07 to +3.63 ps, but a sample's draws of
the pump and bias cell change with the detector's device count, so single samples do not pair up.
Without mismatch at the other temperature end: typical, -40 C +1.82 ps; slow, -40 C +5.95 ps; fast,
105 C -7.34 ps (the worst of the three holds each; the same bench with `--temp T`).
Charge per cycle against offset (pump bench --sweep, no mismatch, typical and slow, the same tree): the
slope within 150 ps of zero is 33 and 36% (typical) and 33 and 32% (slow) above the slopes further out
below and above zero, against 32 and 35% and 31 and 28% with the former cell (the same sweep).
A flop that holds its state has two operating points with its clock low: a deck that starts from an
operating point gives the idle state (au, ad, bu, bd high; su, sd low), as the pump bench does
(notes/pfd-bench-initial-state.md).
Figures are transistors (schematic).} 1160 -1080 0 0 0.3 0.3 {}
T {up flop: stage a | keeper MKU | stage b | XQu, keeper inverter below | up, upb outputs} -40 -1080 0 0 0.3 0.3 {}
T {reset: nor2 of bu and bd, two inverters; rst back along the centre line} 100 -680 0 0 0.3 0.3 {}
T {dn flop: the same as the up flop} -40 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 -940 0 0 {name=p_ref lab=ref}
C {ipin.sym} -200 -460 0 0 {name=p_fb lab=fb}
C {opin.sym} 1040 -900 0 0 {name=p_up lab=up}
C {opin.sym} 1040 -730 0 0 {name=p_upb lab=upb}
C {opin.sym} 1040 -420 0 0 {name=p_dn lab=dn}
C {opin.sym} 1040 -250 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -200 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p_vss lab=vss}
N -200 -940 -20 -940 {lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -940 0 0 {name=MPU1 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -970 20 -990 {lab=vdd}
C {lab_pin.sym} 20 -990 0 1 {name=l_MPU1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -940 0 1 {name=l_MPU1_b sig_type=std_logic lab=vdd}
N 20 -910 20 -890 {lab=xu}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -860 0 0 {name=MPU2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -860 0 1 {name=l_MPU2_b sig_type=std_logic lab=vdd}
N 20 -830 20 -820 {lab=au}
N 20 -820 20 -810 {lab=au}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -780 0 0 {name=MNU1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l_MNU1_b sig_type=std_logic lab=vss}
N 20 -750 20 -730 {lab=vss}
C {lab_pin.sym} 20 -730 0 1 {name=l_MNU1_s sig_type=std_logic lab=vss}
N -60 -860 -20 -860 {lab=rst}
N -60 -780 -20 -780 {lab=rst}
N -60 -860 -60 -780 {lab=rst}
N -60 -780 -60 -600 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -900 0 1 {name=MKU w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -930 160 -950 {lab=vdd}
C {lab_pin.sym} 160 -950 0 0 {name=l_MKU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -900 0 0 {name=l_MKU_b sig_type=std_logic lab=vdd}
N 160 -870 160 -820 {lab=au}
N 20 -820 160 -820 {lab=au}
N 160 -820 280 -820 {lab=au}
N 280 -940 280 -820 {lab=au}
N 280 -820 280 -780 {lab=au}
N 280 -940 340 -940 {lab=au}
N 280 -780 340 -780 {lab=au}
C {lab_wire.sym} 160 -820 0 0 {name=l_au sig_type=std_logic lab=au}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -820 0 1 {name=MKBPU w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -850 520 -870 {lab=vdd}
C {lab_pin.sym} 520 -870 0 0 {name=l_MKBPU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -820 0 0 {name=l_MKBPU_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -740 0 1 {name=MKBNU w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -740 0 0 {name=l_MKBNU_b sig_type=std_logic lab=vss}
N 520 -710 520 -690 {lab=vss}
C {lab_pin.sym} 520 -690 0 0 {name=l_MKBNU_s sig_type=std_logic lab=vss}
N 520 -790 520 -780 {lab=bu}
N 520 -780 520 -770 {lab=bu}
N 460 -780 520 -780 {lab=bu}
N 560 -820 560 -780 {lab=su}
N 560 -780 560 -740 {lab=su}
N 560 -780 680 -780 {lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -940 0 0 {name=MPU4 w=4.8u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -970 380 -990 {lab=vdd}
C {lab_pin.sym} 380 -990 0 1 {name=l_MPU4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -940 0 1 {name=l_MPU4_b sig_type=std_logic lab=vdd}
N 380 -910 380 -900 {lab=bu}
N 380 -900 380 -890 {lab=bu}
N 200 -900 380 -900 {lab=bu}
N 380 -900 460 -900 {lab=bu}
N 460 -900 560 -900 {lab=bu}
N 460 -900 460 -780 {lab=bu}
N 460 -780 460 -620 {lab=bu}
C {lab_wire.sym} 460 -900 0 0 {name=l_bu sig_type=std_logic lab=bu}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -860 0 0 {name=MNU2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -860 0 0 {name=l_MNU2_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 -860 0 1 {name=l_MNU2_b sig_type=std_logic lab=vss}
N 380 -830 380 -810 {lab=yu}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -780 0 0 {name=MNU3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -780 0 1 {name=l_MNU3_b sig_type=std_logic lab=vss}
N 380 -750 380 -730 {lab=vss}
C {lab_pin.sym} 380 -730 0 1 {name=l_MNU3_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 600 -900 0 0 {name=XQu VDD=vdd VSS=vss}
N 640 -900 680 -900 {lab=su}
N 680 -900 740 -900 {lab=su}
N 680 -900 680 -780 {lab=su}
N 680 -780 680 -730 {lab=su}
C {lab_wire.sym} 640 -900 0 0 {name=l_su sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -960 0 0 {name=MI1PU w=3.36u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 -990 780 -1010 {lab=vdd}
C {lab_pin.sym} 780 -1010 0 1 {name=l_MI1PU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -960 0 1 {name=l_MI1PU_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -840 0 0 {name=MI1NU w=2.96u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -810 780 -790 {lab=vss}
C {lab_pin.sym} 780 -790 0 1 {name=l_MI1NU_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -840 0 1 {name=l_MI1NU_b sig_type=std_logic lab=vss}
N 740 -960 740 -900 {lab=su}
N 740 -900 740 -840 {lab=su}
N 780 -930 780 -900 {lab=up_a}
N 780 -900 780 -870 {lab=up_a}
N 780 -900 840 -900 {lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -900 0 0 {name=XI2up VDD=vdd VSS=vss}
N 920 -900 1000 -900 {lab=up}
N 1000 -900 1040 -900 {lab=up}
N 680 -730 860 -730 {lab=su}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 -730 0 0 {name=XI3up VDD=vdd VSS=vss}
N 940 -730 1000 -730 {lab=upb}
N 1000 -730 1040 -730 {lab=upb}
N -200 -460 -20 -460 {lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPD1 w=0.6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -490 20 -510 {lab=vdd}
C {lab_pin.sym} 20 -510 0 1 {name=l_MPD1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -460 0 1 {name=l_MPD1_b sig_type=std_logic lab=vdd}
N 20 -430 20 -410 {lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l_MPD2_b sig_type=std_logic lab=vdd}
N 20 -350 20 -340 {lab=ad}
N 20 -340 20 -330 {lab=ad}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MND1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l_MND1_b sig_type=std_logic lab=vss}
N 20 -270 20 -250 {lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l_MND1_s sig_type=std_logic lab=vss}
N -60 -380 -20 -380 {lab=rst}
N -60 -300 -20 -300 {lab=rst}
N -60 -600 -60 -380 {lab=rst}
N -60 -380 -60 -300 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -420 0 1 {name=MKD w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -450 160 -470 {lab=vdd}
C {lab_pin.sym} 160 -470 0 0 {name=l_MKD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -420 0 0 {name=l_MKD_b sig_type=std_logic lab=vdd}
N 160 -390 160 -340 {lab=ad}
N 20 -340 160 -340 {lab=ad}
N 160 -340 280 -340 {lab=ad}
N 280 -460 280 -340 {lab=ad}
N 280 -340 280 -300 {lab=ad}
N 280 -460 340 -460 {lab=ad}
N 280 -300 340 -300 {lab=ad}
C {lab_wire.sym} 160 -340 0 0 {name=l_ad sig_type=std_logic lab=ad}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -340 0 1 {name=MKBPD w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -370 520 -390 {lab=vdd}
C {lab_pin.sym} 520 -390 0 0 {name=l_MKBPD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -340 0 0 {name=l_MKBPD_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -260 0 1 {name=MKBND w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -260 0 0 {name=l_MKBND_b sig_type=std_logic lab=vss}
N 520 -230 520 -210 {lab=vss}
C {lab_pin.sym} 520 -210 0 0 {name=l_MKBND_s sig_type=std_logic lab=vss}
N 520 -310 520 -300 {lab=bd}
N 520 -300 520 -290 {lab=bd}
N 460 -300 520 -300 {lab=bd}
N 560 -340 560 -300 {lab=sd}
N 560 -300 560 -260 {lab=sd}
N 560 -300 680 -300 {lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -460 0 0 {name=MPD4 w=4.8u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -490 380 -510 {lab=vdd}
C {lab_pin.sym} 380 -510 0 1 {name=l_MPD4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -460 0 1 {name=l_MPD4_b sig_type=std_logic lab=vdd}
N 380 -430 380 -420 {lab=bd}
N 380 -420 380 -410 {lab=bd}
N 200 -420 380 -420 {lab=bd}
N 380 -420 460 -420 {lab=bd}
N 460 -420 560 -420 {lab=bd}
N 460 -420 460 -300 {lab=bd}
N 460 -580 460 -420 {lab=bd}
C {lab_wire.sym} 460 -420 0 0 {name=l_bd sig_type=std_logic lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -380 0 0 {name=MND2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -380 0 0 {name=l_MND2_g sig_type=std_logic lab=fb}
C {lab_pin.sym} 380 -380 0 1 {name=l_MND2_b sig_type=std_logic lab=vss}
N 380 -350 380 -330 {lab=yd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 0 {name=MND3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 1 {name=l_MND3_b sig_type=std_logic lab=vss}
N 380 -270 380 -250 {lab=vss}
C {lab_pin.sym} 380 -250 0 1 {name=l_MND3_s sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 600 -420 0 0 {name=XQd VDD=vdd VSS=vss}
N 640 -420 680 -420 {lab=sd}
N 680 -420 740 -420 {lab=sd}
N 680 -420 680 -300 {lab=sd}
N 680 -300 680 -250 {lab=sd}
C {lab_wire.sym} 640 -420 0 0 {name=l_sd sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -480 0 0 {name=MI1PD w=3.36u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 -510 780 -530 {lab=vdd}
C {lab_pin.sym} 780 -530 0 1 {name=l_MI1PD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -480 0 1 {name=l_MI1PD_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -360 0 0 {name=MI1ND w=2.96u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -330 780 -310 {lab=vss}
C {lab_pin.sym} 780 -310 0 1 {name=l_MI1ND_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -360 0 1 {name=l_MI1ND_b sig_type=std_logic lab=vss}
N 740 -480 740 -420 {lab=sd}
N 740 -420 740 -360 {lab=sd}
N 780 -450 780 -420 {lab=dn_a}
N 780 -420 780 -390 {lab=dn_a}
N 780 -420 840 -420 {lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 880 -420 0 0 {name=XI2dn VDD=vdd VSS=vss}
N 920 -420 1000 -420 {lab=dn}
N 1000 -420 1040 -420 {lab=dn}
N 680 -250 860 -250 {lab=sd}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 -250 0 0 {name=XI3dn VDD=vdd VSS=vss}
N 940 -250 1000 -250 {lab=dnb}
N 1000 -250 1040 -250 {lab=dnb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 400 -600 0 1 {name=XNR VDD=vdd VSS=vss}
N 340 -600 300 -600 {lab=rs0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 -600 0 1 {name=XDL1 VDD=vdd VSS=vss}
N 220 -600 180 -600 {lab=rs1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 140 -600 0 1 {name=XDL2 VDD=vdd VSS=vss}
N 100 -600 -60 -600 {lab=rst}
C {lab_wire.sym} -60 -600 0 0 {name=l_rst sig_type=std_logic lab=rst}
C {devices/capa.sym} 1000 -870 0 0 {name=CWup value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1000 -840 0 0 {name=l_CWup_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -700 0 0 {name=CWupb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1000 -670 0 0 {name=l_CWupb_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -390 0 0 {name=CWdn value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1000 -360 0 0 {name=l_CWdn_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -220 0 0 {name=CWdnb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1000 -190 0 0 {name=l_CWdnb_1 sig_type=std_logic lab=vss}
