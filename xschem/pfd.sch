v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: leaf cell; this xschem schematic is its source

Two-flop phase-frequency detector (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VII), each flop a lean semi-static flop with D tied high and an asynchronous reset (42 transistors
in all).
Drawing: the up flop (clock ref) on top, the dn flop (clock fb) below it, drawn alike, ref and fb in at
the left, up/upb and dn/dnb out at the right. Each flop from left to right: stage a (MPU1, MPU2, MNU1
upright), the keeper MKU, stage b (MPU4, MNU2, MNU3 upright), then the kit inverter XQu on the request
bu with the weak keeper inverter MKBPU/MKBNU below it (its gates on su, its drains back on bu), then the
outputs: on the top row the true path's own inverter (MI1PU over MI1NU) and an inv_16 to up, on the row
below an inv_16 from su to upb. The reset path lies between the flops: bu comes down and bd up into the
nor2, and the delay chain runs back to the left (the feedback drawn right to left), rst returning along
the centre line to the reset gates of both stage a stacks. bu crosses the au line to reach MKU's gate,
and rst crosses fb's input on its way down; the crossings have no junction.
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
  stays high (notes/pfd-dynamic-node-leakage.md). MNU2/MNU3 3u pull bu, which drives the kit inv_8 XQu,
  down within 55 ps of ref at slow, 105 C; MNU1 2u clears au within 47 ps of rst and MPU4 4.8u then
  pulls bu up within 68 ps (101 ps with 1.6u): together with the reset gate they set how long the
  shortest pulse is. MPU2 1u. Devices of 1u and under in these paths widened the static phase error
  through the flops' own mismatch (notes/pfd-flop-mismatch.md); these sizes narrowed it (the figures
  below). Held states at ff, 1.26 V, 105 C, the leakiest corner (a deck made from the pump bench's
  offset deck, not kept in the repository, at commit ad8e600): a request held 1.2 us with fb low, bu at
  0.22 mV or less and up at 1.260 V or more; after a reset with ref and fb high for 5 us, au and ad at
  40.6 mV or less and up and dn at 9 uV or less.
Reset: XNR (kit nor2_2) of bu and bd, then two kit inv_1 (XDL1, XDL2): rst rises once both requests
are on (bu and bd both low) and falls once the first of them has cleared: the nor2's output falls as
soon as either bu or bd rises, so rst waits for the faster flop alone (rst high, MNU1 pulls au low,
MPU4 pulls bu high), then the nor2's and the two inverters' delay; it does not wait for the second flop.
The second clears on the same rst through the same devices, so both pulses end together, and the
delay after the first is its margin. At slow, 105 C, pin offset 0 (pump bench deck, no mismatch): the
later request falls 66 ps after its clock, the nor2 rises 83 ps later, rst 102 ps after that, and the
requests clear 299 and 310 ps after they fell; rst falls 118 ps after the first request cleared, the later
armed node 185 ps before rst falls. The nor2_2 (nor2_1 before) takes about 50 ps out of that loop.
Outputs, the same for up and dn: su = bu through a kit inv_8 (XQu); complement = su -> inv_16
(upb, dnb); true = su -> own inverter (MI1PU/MI1NU) -> inv_16 (up, dn). The pump's switches take upb
(its pmos switch and charge-removal device) and dn (its nmos ones): upb is two stages after the
request, dn three, so dn's pulse starts and ends one stage (about 90 ps at slow) after upb's, a shift
of the whole pulse that moves no charge; what moves charge is each switch's on-time.
- inv_16 on the four lines: each carries the pump's switch gates, its kick-compensation cap and its
  dummies (about 140 fF with the wire). With inv_8 there, and the former complement path of a pass gate
  into the line driver, the line edges at slow took about 200 ps and the last stages had not settled
  when the shortest pulse ended: the later pulse was a runt (upb down to only 0.29 V, dn up to 1.02 V at
  slow), and how far its switch turned on depended on the offset, so the charge a cycle was 2.4 times
  as steep within +-25 ps of zero as far out (notes/pfd-later-pulse-runt.md).
- XQu inv_8: su drives the inv_16 of upb and the true path's inverter (about 45 fF); with inv_2 su's
  rise took about 300 ps at slow and reached 1.04 V in the shortest pulse, with inv_4 the chain still
  shrank the shortest pulse by about 14 ps more than a long one at typical (a residual bend of 9%).
- MI1PU 3.36u (the kit inv_4's pmos is 4.48u), MI1NU 2.96u: the weaker pmos ends dn's pulse later and
  balances the two switches' charge. With the kit inv_4 the zero of charge lay at +16.6 ps (typical) and
  +22.4 ps (slow), fb first (the up switch's pulse gave more charge); 2.24u put it at -51 ps (slow).
- Wire loads of 3 fF (kit parasitic model) on the four outputs, the lines to the pump.
Charge a cycle against the pin offset (make detector-transfer at commit ad8e600: the pump bench's
--transfer, no mismatch, the output at vmid, the pump and bias cell extracted; ref first is negative):
  typical, 27 C: zero +2.49 / +1.31 ps (icp 3 / icp 4), near over far 1.058 / 1.057; -40 C: +5.35 / +4.23 ps,
  1.046 / 1.061; 105 C: -3.93 / -1.49 ps, 1.078 / 1.053. slow, 105 C: +1.09 / +5.11 ps, 1.058 / 1.052;
  -40 C: +10.04 / +11.50 ps, 1.068 / 1.081. fast, -40 C: +3.90 / +3.80 ps, 1.053 / 1.061; 105 C: -1.84 /
  -0.34 ps, 1.072 / 1.072 (near: the least-squares slope within +-65 ps of zero; far: the mean of those
  from 140 to 310 ps below and above zero; the cell of commit a18d2d3 gave 2.04 at slow, 105 C, icp 3).
  Over every run upb went down to -0.021 V or lower and dn up to vdd or higher. The seven runs took
  11 minutes side by side.
Static phase error (pump bench, the row's ten mismatch samples at slow, `python3 benches/pump.py
--corner slow --seed N --cells DIR --rundir DIR2`, seeds 1 to 10, DIR holding build/pex's cp and bias,
lpf, vtmon and this cell's netlist, commit ad8e600, icp 3 / icp 4, the worst of the three holds):
  samples 1 to 10: +10.11 / +10.05, -6.66 / +7.75, -8.04 / +6.02, -8.16 / -6.70, +19.80 / +18.03,
  -8.41 / +6.97, -9.81 / -6.72, +11.13 / +13.89, +11.92 / +13.69, +10.07 / +10.81 ps (the row's limit
  +-30 ps; the whole row at every corner is the CI run's, README).
Frequency: with fb's period 5% long, over 100 ns from the first edges up is on for 43.6 to 46.1 ns and
dn for 2.2 to 4.1 ns; 5% short, dn 48.9 to 50.0 ns and up 2.5 to 4.6 ns (typical, 27 C; slow, -40 C;
fast, 105 C; the offset decks of make detector-transfer with fb's period changed, not kept in the
repository, at commit ad8e600).
A flop that holds its state has two operating points with its clock low: a deck that starts from an
operating point gives the idle state (au, ad, bu, bd high; su, sd low), as the pump bench does
(notes/pfd-bench-initial-state.md).
Figures are transistors (schematic; the pump and the bias cell extracted where named).} 1160 -1080 0 0 0.3 0.3 {}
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
