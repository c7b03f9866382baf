v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc23: leaf cell; this xschem schematic is its source

Divide-by-2/3 cell in the style of C. S. Vaucher et al., "A family of low-power truly modular
programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC, July 2000: a 2/3 prescaler
state machine and an end-of-cycle gate, here as two true-single-phase-clock (TSPC) flip-flops
clocked on the rising edge of fin.

State A, B (both flops capture on fin rising):  A+ = NOT(A OR B) = An AND Bn;  B+ = A AND p AND modin.
With B+ = 0 the cell toggles A (divide by 2); when modin and p are high while A = 1, the next state is
B = 1, which holds A low for one more fin cycle (divide by 3, once per output cycle of the chain).
fout = NOT A (rises at the fin edge where A falls, so the next cell's state changes right after this
cell has sampled modin). modout = A AND modin: one fin period wide, once per chain cycle; it changes only
just after this cell's fin edges, which are the sampling edges of the previous cell, so that cell has a
whole output period (two or three of its input periods) of set-up time.

Each flop is the 9-transistor TSPC flop with the next-state gate merged into its first stage:
stage 1 (a static gate, NAND2(An,Bn) for A and NAND3(A,modin,p) for B, whose pull-up network reaches
the output node x through a clocked PMOS) is transparent while fin is low; stage 2 (precharged high
while fin is low) and stage 3 (fin-gated NMOS) deliver the complement of the captured value: An and Bn.
inv1 makes A for finv (fout) and the modout NAND; invb makes the same A (net ab) for flop B's gate
alone; a NAND2 and an inverter make modout. MNpd holds An low in power-down. 37 transistors.

Drawing: flop A on the top row, flop B on the row below, each from left to right: stage 1 (the data
PMOS side by side over the clocked PMOS and the NMOS stack, upright), stage 2, stage 3 (both upright
stacks). Right of flop A: inv1 and finv (fout out at the right); right of flop B: the modout NAND2
(its PMOS side by side over the NMOS stack) and its inverter (modout out at the right). An runs back
over the top of flop A to its stage 1 and down the left side to invb (left of flop B), whose output ab
feeds flop B's stage 1. fin (the clock of eight gates), modin and p (ports) and Bn (from flop B's
stage 3 back to flop A's stage 1) and pd are labels at the gates; every other connection is a wire, and
each named node keeps its name. MNpd hangs from the An line over the top of flop A.

Why the clocked PMOS sits between the pull-up network and x (vdd -> data PMOS in parallel -> node ta
or tb -> clocked PMOS -> x), in both flops: the slow cells hold fin high for a long time (cell 3 runs
at an eighth of the input; its fin-high phase grows by one input period per step of the ratio, about
2.3 ns for N = 29 at 3.9 GHz and more in the loop's 3.5-3.7 GHz). An input that falls in that phase
(A just after B has captured a 1, An just after A has) turns on its PMOS. With the clocked PMOS at the
top (the first sizing), the node between them, charged to vdd while fin was low, then shared its
charge with the floating low x and lifted it to about 0.29 V; at ff, 1.26 V, 105 C the 3 um stage-2
NMOS under x conducted below threshold and discharged the precharged y over the phase (from 1.26 to
0.61 V in 2.27 ns), stage 3 read a 1, and cell 3 lost its swallow (N = 28 and 29 came out 8 short).
With the clocked PMOS next to x, a data PMOS that turns on while fin is high charges only the node
above the clocked PMOS, and x stays at ground (-0.2 to -0.1 V, y above 1.09 V in the same phases: div
bench deck, ff, 105 C, static ratio 13 at 3.9 GHz and 12 at 3.3 GHz; transistors, schematic).
Same device count, same clock load.

Why flop B takes A from invb and not from inv1: after an edge at which A falls (and B has not
captured), B's next edge must capture 0, and when modin has just risen, only A's fall can pull xb back
up. That path, fin -> stage 2 -> stage 3 (An) -> inverter -> xb through the ab PMOS and the clocked
PMOS in series, must settle within one input period. At ss, 1.14 V, -40 C it took about 250 ps at
3.9 GHz (256 ps period), and inv1, driving finv's 12 um, the modout NAND and flop B (about 20 um of
gate), was 63 ps of it; the clocked PMOS next to x also removes the head start the precharged node
gave this path. invb drives only flop B's two ab devices (5.5 um of gate). This is the slow corner
cold, where the first sizing divided right only to 3.6 GHz.

Why inv1, the modout NAND and its inverter are 3/6, 2.4/2 and 2/4 um (from 2/4, 1.2/1 and 1/2 um): the
swallow of cell 0 hangs on cell 1's modout m1 reaching flop B of cell 0 before the clk edge two input
periods after the clk edge that moves cell 0's An (clk -> An0 -> A0 -> fout0 -> An1 -> A1 -> m1). At
ss, 1.14 V, 105 C and 3.9 GHz m1 came 28.5 ps before that edge (An to m1 alone 187 ps), where flop B
half-captures (Bn dipping to about 0.5 V, its switching point): the swallow was taken at one edge or
the next from cycle to cycle and fb periods came out 2 and 19 input periods long
(notes/div-power-down-speed.md). With these sizes m1 comes 53 ps before that edge and Bn falls to
0.04-0.12 V at the first edge (A1 to m1 22 ps sooner, A0 to fout0 7 ps sooner; div bench deck at 3.9
GHz alone, slow, 105 C; transistors, schematic). The wider inverter alone lost 12 ps (its gate slowed
the 1.2/1 um NAND), the wider NAND alone gained 3.5 ps: it is the three together. Their costs: 3 um
more gate on An, 2.2 um more on A and on modin (the previous cell's modout, this inverter, twice as
wide). Taking the NAND's A from invb instead passed 3.9 GHz but failed 4.05 GHz at the slow corner at
both ends: flop B's recovery path above runs through invb.

Sizes (L = 0.13 um everywhere for speed; the cell is the same at every position of the chain and is
sized for cell 0, clocked by the VCO; its hard ends are the slow corner cold (ss, 1.14 V, -40 C: the
clock-to-A path above) and, for the slow cells' holds, the fast corner hot (ff, 1.26 V, 105 C); a
first sizing at half these widths took about one whole period at the slow corner and failed):
- stage-1 PMOS 3 um (two in series: data and clock), NMOS stacks 2 um (NAND2) / 2.5 um (NAND3);
- stage 2: NMOS 3 um (two in series) for a fast discharge while fin is high, precharge PMOS 2 um;
- stage 3: PMOS 4 um and NMOS 3 um (two in series) drive An (about 18 um of gate: inv1, invb, flop
  A's gate) and Bn (about 5 um);
- inv1 (A) 3/6 um drives about 16 um of gate (finv and the modout NAND); finv (fout) 4/8 um drives the
  next cell's clock (about 22 um of gate) plus its wire; modout NAND2 2.4/2 um (NMOS/PMOS) and
  inverter 2/4 um drive the previous cell's modin (about 10 um of gate: its flop B and modout NAND)
  plus its wire (sizes of the modout path: above);
- invb (ab) 2/2 um: its fall is the one that matters (it lets xb recover), so the NMOS is as wide as
  the PMOS; about 0.45 of inv1's gate load added to An, where a wider invb would slow An's rise.
Every ratio from 20 to 29 divides right (`python3 benches/div.py CORNER DIR TEMP`, buf driven at the
VCO's own swing at each corner and temperature; transistors, schematic; with the present sizes and the
power-down) up to 3.9 GHz at the slow corner at -40 C (0.338 V a side) and 4.05 GHz at 105 C (0.422 V),
5.7 and 5.4 GHz at typical (-40 / 105 C), 5.7 and 5.7 GHz at the fast corner (5.7 GHz is the bench's
highest step). At -40 C the slow corner fails at 4.05 GHz (N = 21, 23 and 25 one input period too long);
with the former modout sizes it divided right to 4.05 GHz there and to 3.75 GHz at 105 C (4.35 GHz at
typical, 105 C). The slow corner failed at 4.2 GHz at both ends with the first sizes: m1 reached cell 0
within about 10 ps of its first chance to swallow, the swallow was taken two periods later, and (seen
at -40 C) modout (A AND modin) then pulsed twice in that cycle; the retiming flop in spice/div.spice
marks the cycle at the first pulse (notes/div-temperature-ends.md).
Clock load on fin: about 22 um of gate (four clocked devices per flop), as before.
Power-down (pd, a port: the divider's power-down, high with the loop's): the divider's clock is then held
low (buf holds clk low, and each cell's fout follows), so stage 3 of each flop has both its devices off
and An would float; left to leakage it settles near mid-rail over microseconds and inv1 and invb
conduct through (the divider without MNpd, clk held at 0 V, drew 22 uA at slow, -40 C: an operating
point with 1 Tohm from every node to ground, reached by gmin stepping, An at 0.50 V). MNpd (nmos, gate pd) holds An low: A is high, fout low, so
the next cell's clock stays low too, and no gate is left at mid-rail (Bn, which may float, reaches only
flop A's NAND2, whose other input An is then low). Width 0.15 um, the least: its drain is the only load it
adds to An, and at 0.3 um the divider failed at 4.05 GHz at ss, 1.14 V, -40 C (two periods one input
period long, N = 27 and 29; div bench at that step), where 0.15 um and none passed. Off, it adds its
leakage to An's, under that of the 4 um stage-3 PMOS that holds An high.} 1400 -1000 0 0 0.3 0.3 {}
T {flop A: stage 1 (NAND2 An, Bn) | stage 2 | stage 3 -> An | inv1 -> A | finv -> fout} -60 -1060 0 0 0.3 0.3 {}
T {invb -> ab | flop B: stage 1 (NAND3 ab, modin, p) | stage 2 | stage 3 -> Bn | NAND2 (A, modin), inverter -> modout} -260 -20 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p_fin lab=fin}
C {ipin.sym} -400 -860 0 0 {name=p_modin lab=modin}
C {ipin.sym} -400 -820 0 0 {name=p_p lab=p}
C {ipin.sym} -400 -1020 0 0 {name=p_pd lab=pd}
C {opin.sym} 1260 -750 0 0 {name=p_fout lab=fout}
C {opin.sym} 1260 -330 0 0 {name=p_modout lab=modout}
C {iopin.sym} -400 -780 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -740 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -790 0 0 {name=MPac w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -790 0 0 {name=l_MPac_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 -790 0 1 {name=l_MPac_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MPa0 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -930 20 -950 {lab=vdd}
C {lab_pin.sym} 20 -950 0 1 {name=l_MPa0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l_MPa0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -900 0 0 {name=MPa1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -900 0 0 {name=l_MPa1_1 sig_type=std_logic lab=bn}
N 180 -930 180 -950 {lab=vdd}
C {lab_pin.sym} 180 -950 0 1 {name=l_MPa1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -900 0 1 {name=l_MPa1_3 sig_type=std_logic lab=vdd}
N 20 -870 20 -850 {lab=ta}
N 180 -870 180 -850 {lab=ta}
N 20 -850 180 -850 {lab=ta}
N 20 -850 20 -820 {lab=ta}
C {lab_wire.sym} 180 -850 0 0 {name=l_ta sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -710 0 0 {name=MNa0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l_MNa0_3 sig_type=std_logic lab=vss}
N 20 -760 20 -750 {lab=xa}
N 20 -750 20 -740 {lab=xa}
N 20 -750 260 -750 {lab=xa}
N 260 -750 260 -710 {lab=xa}
N 260 -710 300 -710 {lab=xa}
C {lab_wire.sym} 260 -750 0 0 {name=l_xa sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -630 0 0 {name=MNa1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -630 0 0 {name=l_MNa1_1 sig_type=std_logic lab=bn}
N 20 -600 20 -580 {lab=vss}
C {lab_pin.sym} 20 -580 0 1 {name=l_MNa1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -630 0 1 {name=l_MNa1_3 sig_type=std_logic lab=vss}
N 20 -680 20 -660 {lab=sa0}
C {lab_wire.sym} 20 -660 0 0 {name=l_sa0 sig_type=std_logic lab=sa0}
N -60 -980 -60 -900 {lab=an}
N -60 -900 -20 -900 {lab=an}
N -60 -900 -60 -710 {lab=an}
N -60 -710 -20 -710 {lab=an}
N -60 -980 420 -980 {lab=an}
N 420 -980 600 -980 {lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -950 0 0 {name=MNpd w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -950 0 0 {name=l_MNpd_g sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -920 0 1 {name=l_MNpd_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -950 0 1 {name=l_MNpd_b sig_type=std_logic lab=vss}
N 600 -980 600 -750 {lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -790 0 0 {name=MPay w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -790 0 0 {name=l_MPay_1 sig_type=std_logic lab=fin}
N 340 -820 340 -840 {lab=vdd}
C {lab_pin.sym} 340 -840 0 1 {name=l_MPay_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -790 0 1 {name=l_MPay_3 sig_type=std_logic lab=vdd}
N 340 -760 340 -750 {lab=ya}
N 340 -750 340 -740 {lab=ya}
N 340 -750 420 -750 {lab=ya}
C {lab_wire.sym} 420 -750 0 0 {name=l_ya sig_type=std_logic lab=ya}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -710 0 0 {name=MNay w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -710 0 1 {name=l_MNay_3 sig_type=std_logic lab=vss}
N 340 -680 340 -660 {lab=ua}
C {lab_wire.sym} 340 -660 0 0 {name=l_ua sig_type=std_logic lab=ua}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -630 0 0 {name=MNayc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l_MNayc_1 sig_type=std_logic lab=fin}
N 340 -600 340 -580 {lab=vss}
C {lab_pin.sym} 340 -580 0 1 {name=l_MNayc_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -630 0 1 {name=l_MNayc_3 sig_type=std_logic lab=vss}
N 420 -790 420 -750 {lab=ya}
N 420 -750 420 -630 {lab=ya}
N 420 -790 480 -790 {lab=ya}
N 420 -630 480 -630 {lab=ya}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -790 0 0 {name=MPaq w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -820 520 -840 {lab=vdd}
C {lab_pin.sym} 520 -840 0 1 {name=l_MPaq_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -790 0 1 {name=l_MPaq_3 sig_type=std_logic lab=vdd}
N 520 -760 520 -750 {lab=an}
N 520 -750 520 -740 {lab=an}
N 520 -750 600 -750 {lab=an}
N 600 -750 640 -750 {lab=an}
C {lab_wire.sym} 600 -750 0 0 {name=l_an sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -710 0 0 {name=MNaqc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -710 0 0 {name=l_MNaqc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 520 -710 0 1 {name=l_MNaqc_3 sig_type=std_logic lab=vss}
N 520 -680 520 -660 {lab=va}
C {lab_wire.sym} 520 -660 0 0 {name=l_va sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -630 0 0 {name=MNaq w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -600 520 -580 {lab=vss}
C {lab_pin.sym} 520 -580 0 1 {name=l_MNaq_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -630 0 1 {name=l_MNaq_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=MPbc w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -370 0 0 {name=l_MPbc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPbc_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPb0 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -510 20 -530 {lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l_MPb0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -480 0 1 {name=l_MPb0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -480 0 0 {name=MPb1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -480 0 0 {name=l_MPb1_1 sig_type=std_logic lab=modin}
N 180 -510 180 -530 {lab=vdd}
C {lab_pin.sym} 180 -530 0 1 {name=l_MPb1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -480 0 1 {name=l_MPb1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -480 0 0 {name=MPb2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -480 0 0 {name=l_MPb2_1 sig_type=std_logic lab=p}
N 340 -510 340 -530 {lab=vdd}
C {lab_pin.sym} 340 -530 0 1 {name=l_MPb2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -480 0 1 {name=l_MPb2_3 sig_type=std_logic lab=vdd}
N 20 -450 20 -430 {lab=tb}
N 180 -450 180 -430 {lab=tb}
N 340 -450 340 -430 {lab=tb}
N 20 -430 180 -430 {lab=tb}
N 180 -430 340 -430 {lab=tb}
N 20 -430 20 -400 {lab=tb}
C {lab_wire.sym} 340 -430 0 0 {name=l_tb sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -290 0 0 {name=MNb0 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l_MNb0_3 sig_type=std_logic lab=vss}
N 20 -340 20 -330 {lab=xb}
N 20 -330 20 -320 {lab=xb}
N 20 -330 420 -330 {lab=xb}
N 420 -330 420 -290 {lab=xb}
N 420 -290 460 -290 {lab=xb}
C {lab_wire.sym} 420 -330 0 0 {name=l_xb sig_type=std_logic lab=xb}
N 20 -260 20 -240 {lab=sb0}
C {lab_wire.sym} 20 -240 0 0 {name=l_sb0 sig_type=std_logic lab=sb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -210 0 0 {name=MNb1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l_MNb1_1 sig_type=std_logic lab=modin}
C {lab_pin.sym} 20 -210 0 1 {name=l_MNb1_3 sig_type=std_logic lab=vss}
N 20 -180 20 -160 {lab=sb1}
C {lab_wire.sym} 20 -160 0 0 {name=l_sb1 sig_type=std_logic lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MNb2 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l_MNb2_1 sig_type=std_logic lab=p}
N 20 -100 20 -80 {lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l_MNb2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l_MNb2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -370 0 0 {name=MPby w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -370 0 0 {name=l_MPby_1 sig_type=std_logic lab=fin}
N 500 -400 500 -420 {lab=vdd}
C {lab_pin.sym} 500 -420 0 1 {name=l_MPby_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -370 0 1 {name=l_MPby_3 sig_type=std_logic lab=vdd}
N 500 -340 500 -330 {lab=yb}
N 500 -330 500 -320 {lab=yb}
N 500 -330 580 -330 {lab=yb}
C {lab_wire.sym} 580 -330 0 0 {name=l_yb sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -290 0 0 {name=MNby w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -290 0 1 {name=l_MNby_3 sig_type=std_logic lab=vss}
N 500 -260 500 -240 {lab=ub}
C {lab_wire.sym} 500 -240 0 0 {name=l_ub sig_type=std_logic lab=ub}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -210 0 0 {name=MNbyc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -210 0 0 {name=l_MNbyc_1 sig_type=std_logic lab=fin}
N 500 -180 500 -160 {lab=vss}
C {lab_pin.sym} 500 -160 0 1 {name=l_MNbyc_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -210 0 1 {name=l_MNbyc_3 sig_type=std_logic lab=vss}
N 580 -370 580 -330 {lab=yb}
N 580 -330 580 -210 {lab=yb}
N 580 -370 640 -370 {lab=yb}
N 580 -210 640 -210 {lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -370 0 0 {name=MPbq w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -400 680 -420 {lab=vdd}
C {lab_pin.sym} 680 -420 0 1 {name=l_MPbq_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -370 0 1 {name=l_MPbq_3 sig_type=std_logic lab=vdd}
N 680 -340 680 -330 {lab=bn}
N 680 -330 680 -320 {lab=bn}
N 680 -330 740 -330 {lab=bn}
C {lab_pin.sym} 740 -330 0 1 {name=l_bn sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -290 0 0 {name=MNbqc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -290 0 0 {name=l_MNbqc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 680 -290 0 1 {name=l_MNbqc_3 sig_type=std_logic lab=vss}
N 680 -260 680 -240 {lab=vb}
C {lab_wire.sym} 680 -240 0 0 {name=l_vb sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -210 0 0 {name=MNbq w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -180 680 -160 {lab=vss}
C {lab_pin.sym} 680 -160 0 1 {name=l_MNbq_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -210 0 1 {name=l_MNbq_3 sig_type=std_logic lab=vss}
N 640 -790 640 -750 {lab=an}
N 640 -750 640 -710 {lab=an}
N 640 -790 660 -790 {lab=an}
N 640 -710 660 -710 {lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -790 0 0 {name=MPi1 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -820 700 -840 {lab=vdd}
C {lab_pin.sym} 700 -840 0 1 {name=l_MPi1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -790 0 1 {name=l_MPi1_3 sig_type=std_logic lab=vdd}
N 700 -760 700 -750 {lab=a}
N 700 -750 700 -740 {lab=a}
N 700 -750 780 -750 {lab=a}
C {lab_wire.sym} 780 -750 0 0 {name=l_a sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -710 0 0 {name=MNi1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 -680 700 -660 {lab=vss}
C {lab_pin.sym} 700 -660 0 1 {name=l_MNi1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -710 0 1 {name=l_MNi1_3 sig_type=std_logic lab=vss}
N 780 -790 780 -750 {lab=a}
N 780 -750 780 -710 {lab=a}
N 780 -790 820 -790 {lab=a}
N 780 -710 820 -710 {lab=a}
N 780 -710 780 -370 {lab=a}
N 780 -370 780 -290 {lab=a}
N 780 -370 840 -370 {lab=a}
N 780 -290 840 -290 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -790 0 0 {name=MPfo w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -820 860 -840 {lab=vdd}
C {lab_pin.sym} 860 -840 0 1 {name=l_MPfo_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -790 0 1 {name=l_MPfo_3 sig_type=std_logic lab=vdd}
N 860 -760 860 -750 {lab=fout}
N 860 -750 860 -740 {lab=fout}
N 860 -750 1260 -750 {lab=fout}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -710 0 0 {name=MNfo w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 -680 860 -660 {lab=vss}
C {lab_pin.sym} 860 -660 0 1 {name=l_MNfo_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -710 0 1 {name=l_MNfo_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -370 0 0 {name=MPm1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -400 880 -420 {lab=vdd}
C {lab_pin.sym} 880 -420 0 1 {name=l_MPm1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -370 0 1 {name=l_MPm1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -370 0 0 {name=MPm2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -370 0 0 {name=l_MPm2_1 sig_type=std_logic lab=modin}
N 1040 -400 1040 -420 {lab=vdd}
C {lab_pin.sym} 1040 -420 0 1 {name=l_MPm2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -370 0 1 {name=l_MPm2_3 sig_type=std_logic lab=vdd}
N 880 -340 880 -330 {lab=mb}
N 880 -330 880 -320 {lab=mb}
N 880 -330 1040 -330 {lab=mb}
N 1040 -340 1040 -330 {lab=mb}
N 1040 -330 1100 -330 {lab=mb}
C {lab_wire.sym} 1040 -330 0 0 {name=l_mb sig_type=std_logic lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -290 0 0 {name=MNm1 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -290 0 1 {name=l_MNm1_3 sig_type=std_logic lab=vss}
N 880 -260 880 -240 {lab=sm}
C {lab_wire.sym} 880 -240 0 0 {name=l_sm sig_type=std_logic lab=sm}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -210 0 0 {name=MNm2 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -210 0 0 {name=l_MNm2_1 sig_type=std_logic lab=modin}
N 880 -180 880 -160 {lab=vss}
C {lab_pin.sym} 880 -160 0 1 {name=l_MNm2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -210 0 1 {name=l_MNm2_3 sig_type=std_logic lab=vss}
N 1100 -370 1100 -330 {lab=mb}
N 1100 -330 1100 -290 {lab=mb}
N 1100 -370 1140 -370 {lab=mb}
N 1100 -290 1140 -290 {lab=mb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -370 0 0 {name=MPmo w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 -400 1180 -420 {lab=vdd}
C {lab_pin.sym} 1180 -420 0 1 {name=l_MPmo_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -370 0 1 {name=l_MPmo_3 sig_type=std_logic lab=vdd}
N 1180 -340 1180 -330 {lab=modout}
N 1180 -330 1180 -320 {lab=modout}
N 1180 -330 1260 -330 {lab=modout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -290 0 0 {name=MNmo w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -260 1180 -240 {lab=vss}
C {lab_pin.sym} 1180 -240 0 1 {name=l_MNmo_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -290 0 1 {name=l_MNmo_3 sig_type=std_logic lab=vss}
N -60 -710 -60 -560 {lab=an}
N -60 -560 -240 -560 {lab=an}
N -240 -560 -240 -480 {lab=an}
N -240 -480 -200 -480 {lab=an}
N -240 -480 -240 -400 {lab=an}
N -240 -400 -200 -400 {lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -480 0 0 {name=MPib w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 -510 -160 -530 {lab=vdd}
C {lab_pin.sym} -160 -530 0 1 {name=l_MPib_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -480 0 1 {name=l_MPib_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=MNib w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 -370 -160 -350 {lab=vss}
C {lab_pin.sym} -160 -350 0 1 {name=l_MNib_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -400 0 1 {name=l_MNib_3 sig_type=std_logic lab=vss}
N -160 -450 -160 -440 {lab=ab}
N -160 -440 -160 -430 {lab=ab}
N -160 -440 -60 -440 {lab=ab}
N -60 -480 -60 -440 {lab=ab}
N -60 -440 -60 -290 {lab=ab}
N -60 -480 -20 -480 {lab=ab}
N -60 -290 -20 -290 {lab=ab}
C {lab_wire.sym} -60 -440 0 0 {name=l_ab sig_type=std_logic lab=ab}
