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
alone; a NAND2 and an inverter make modout. 36 transistors.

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

Sizes (L = 0.13 um everywhere for speed; the cell is the same at every position of the chain and is
sized for cell 0, clocked by the VCO; its hard ends are the slow corner cold (ss, 1.14 V, -40 C: the
clock-to-A path above) and, for the slow cells' holds, the fast corner hot (ff, 1.26 V, 105 C); a
first sizing at half these widths took about one whole period at the slow corner and failed):
- stage-1 PMOS 3 um (two in series: data and clock), NMOS stacks 2 um (NAND2) / 2.5 um (NAND3);
- stage 2: NMOS 3 um (two in series) for a fast discharge while fin is high, precharge PMOS 2 um;
- stage 3: PMOS 4 um and NMOS 3 um (two in series) drive An (about 15 um of gate: inv1, invb, flop
  A's gate) and Bn (about 5 um);
- inv1 (A) 2/4 um drives about 14 um of gate (finv and the modout NAND); finv (fout) 4/8 um drives the
  next cell's clock (about 22 um of gate) plus its wire; modout NAND2 1.2/1 um and inverter 1/2 um
  drive the previous cell's modin (about 5 um of gate) plus its wire;
- invb (ab) 2/2 um: its fall is the one that matters (it lets xb recover), so the NMOS is as wide as
  the PMOS; about 0.7 of inv1's gate load added to An, where a wider invb would slow An's rise.
Every ratio from 20 to 29 divides right (div bench, buf driven at the VCO's own swing at each corner
and temperature; transistors, schematic; runs /work/runs/div19/bench/F1_CORNER_TEMP) up to 4.05 GHz at
the slow corner at -40 C (0.338 V a side) and at 105 C (0.422 V), 5.7 and 4.35 GHz at typical
(-40 / 105 C), 5.7 and 5.7 GHz at the fast corner (5.7 GHz is the bench's highest step). At
80% of the slow corner's cold swing (0.27 V a side) it divides right to 3.9 GHz. The slow corner
fails at 4.2 GHz at both ends for a reason this sizing does not mend: m1 reaches cell 0 within about
10 ps of its first chance to swallow, the swallow is taken two periods later, and (seen at -40 C)
modout (A AND modin) then pulses twice in that cycle; the retiming flop in spice/div.spice marks the
cycle at the first pulse (notes/div-temperature-ends.md).
Clock load on fin: about 22 um of gate (four clocked devices per flop), as before.} -800 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_fin lab=fin}
C {ipin.sym} -800 -760 0 0 {name=p_modin lab=modin}
C {ipin.sym} -800 -720 0 0 {name=p_p lab=p}
C {opin.sym} -800 -680 0 0 {name=p_fout lab=fout}
C {opin.sym} -800 -640 0 0 {name=p_modout lab=modout}
C {iopin.sym} -800 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -560 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MPac w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -770 0 0 {name=l_MPac_0 sig_type=std_logic lab=xa}
C {lab_pin.sym} -420 -800 0 0 {name=l_MPac_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} -380 -830 0 0 {name=l_MPac_2 sig_type=std_logic lab=ta}
C {lab_pin.sym} -380 -800 0 0 {name=l_MPac_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -800 0 0 {name=MPa0 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -770 0 0 {name=l_MPa0_0 sig_type=std_logic lab=ta}
C {lab_pin.sym} -180 -800 0 0 {name=l_MPa0_1 sig_type=std_logic lab=an}
C {lab_pin.sym} -140 -830 0 0 {name=l_MPa0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -800 0 0 {name=l_MPa0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -800 0 0 {name=MPa1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -770 0 0 {name=l_MPa1_0 sig_type=std_logic lab=ta}
C {lab_pin.sym} 60 -800 0 0 {name=l_MPa1_1 sig_type=std_logic lab=bn}
C {lab_pin.sym} 100 -830 0 0 {name=l_MPa1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -800 0 0 {name=l_MPa1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -800 0 0 {name=MNa0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 0 {name=l_MNa0_0 sig_type=std_logic lab=xa}
C {lab_pin.sym} 300 -800 0 0 {name=l_MNa0_1 sig_type=std_logic lab=an}
C {lab_pin.sym} 340 -770 0 0 {name=l_MNa0_2 sig_type=std_logic lab=sa0}
C {lab_pin.sym} 340 -800 0 0 {name=l_MNa0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MNa1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MNa1_0 sig_type=std_logic lab=sa0}
C {lab_pin.sym} 540 -800 0 0 {name=l_MNa1_1 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 -770 0 0 {name=l_MNa1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -800 0 0 {name=l_MNa1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MPay w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -770 0 0 {name=l_MPay_0 sig_type=std_logic lab=ya}
C {lab_pin.sym} 780 -800 0 0 {name=l_MPay_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 820 -830 0 0 {name=l_MPay_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -800 0 0 {name=l_MPay_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MNay w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MNay_0 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MNay_1 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MNay_2 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MNay_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=MNayc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MNayc_0 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MNayc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MNayc_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MNayc_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MPaq w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l_MPaq_0 sig_type=std_logic lab=an}
C {lab_pin.sym} -420 -600 0 0 {name=l_MPaq_1 sig_type=std_logic lab=ya}
C {lab_pin.sym} -380 -630 0 0 {name=l_MPaq_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -600 0 0 {name=l_MPaq_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MNaqc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MNaqc_0 sig_type=std_logic lab=an}
C {lab_pin.sym} -180 -600 0 0 {name=l_MNaqc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} -140 -570 0 0 {name=l_MNaqc_2 sig_type=std_logic lab=va}
C {lab_pin.sym} -140 -600 0 0 {name=l_MNaqc_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MNaq w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_MNaq_0 sig_type=std_logic lab=va}
C {lab_pin.sym} 60 -600 0 0 {name=l_MNaq_1 sig_type=std_logic lab=ya}
C {lab_pin.sym} 100 -570 0 0 {name=l_MNaq_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -600 0 0 {name=l_MNaq_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MPbc w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l_MPbc_0 sig_type=std_logic lab=xb}
C {lab_pin.sym} 300 -600 0 0 {name=l_MPbc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 340 -630 0 0 {name=l_MPbc_2 sig_type=std_logic lab=tb}
C {lab_pin.sym} 340 -600 0 0 {name=l_MPbc_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MPb0 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 0 {name=l_MPb0_0 sig_type=std_logic lab=tb}
C {lab_pin.sym} 540 -600 0 0 {name=l_MPb0_1 sig_type=std_logic lab=ab}
C {lab_pin.sym} 580 -630 0 0 {name=l_MPb0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l_MPb0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPb1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l_MPb1_0 sig_type=std_logic lab=tb}
C {lab_pin.sym} 780 -600 0 0 {name=l_MPb1_1 sig_type=std_logic lab=modin}
C {lab_pin.sym} 820 -630 0 0 {name=l_MPb1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l_MPb1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MPb2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MPb2_0 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MPb2_1 sig_type=std_logic lab=p}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MPb2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MPb2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=MNb0 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MNb0_0 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MNb0_1 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MNb0_2 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MNb0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -400 0 0 {name=MNb1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l_MNb1_0 sig_type=std_logic lab=sb0}
C {lab_pin.sym} -420 -400 0 0 {name=l_MNb1_1 sig_type=std_logic lab=modin}
C {lab_pin.sym} -380 -370 0 0 {name=l_MNb1_2 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -380 -400 0 0 {name=l_MNb1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -400 0 0 {name=MNb2 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 0 {name=l_MNb2_0 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -180 -400 0 0 {name=l_MNb2_1 sig_type=std_logic lab=p}
C {lab_pin.sym} -140 -370 0 0 {name=l_MNb2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l_MNb2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=MPby w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -370 0 0 {name=l_MPby_0 sig_type=std_logic lab=yb}
C {lab_pin.sym} 60 -400 0 0 {name=l_MPby_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 100 -430 0 0 {name=l_MPby_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -400 0 0 {name=l_MPby_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MNby w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l_MNby_0 sig_type=std_logic lab=yb}
C {lab_pin.sym} 300 -400 0 0 {name=l_MNby_1 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 -370 0 0 {name=l_MNby_2 sig_type=std_logic lab=ub}
C {lab_pin.sym} 340 -400 0 0 {name=l_MNby_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -400 0 0 {name=MNbyc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l_MNbyc_0 sig_type=std_logic lab=ub}
C {lab_pin.sym} 540 -400 0 0 {name=l_MNbyc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 580 -370 0 0 {name=l_MNbyc_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l_MNbyc_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPbq w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l_MPbq_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 780 -400 0 0 {name=l_MPbq_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 820 -430 0 0 {name=l_MPbq_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -400 0 0 {name=l_MPbq_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MNbqc w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MNbqc_0 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MNbqc_1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MNbqc_2 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MNbqc_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=MNbq w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MNbq_0 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MNbq_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MNbq_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MNbq_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPi1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l_MPi1_0 sig_type=std_logic lab=a}
C {lab_pin.sym} -420 -200 0 0 {name=l_MPi1_1 sig_type=std_logic lab=an}
C {lab_pin.sym} -380 -230 0 0 {name=l_MPi1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -200 0 0 {name=l_MPi1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MNi1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 0 {name=l_MNi1_0 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 -200 0 0 {name=l_MNi1_1 sig_type=std_logic lab=an}
C {lab_pin.sym} -140 -170 0 0 {name=l_MNi1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -200 0 0 {name=l_MNi1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MPfo w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -170 0 0 {name=l_MPfo_0 sig_type=std_logic lab=fout}
C {lab_pin.sym} 60 -200 0 0 {name=l_MPfo_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 -230 0 0 {name=l_MPfo_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l_MPfo_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MNfo w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l_MNfo_0 sig_type=std_logic lab=fout}
C {lab_pin.sym} 300 -200 0 0 {name=l_MNfo_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -170 0 0 {name=l_MNfo_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l_MNfo_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MPm1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l_MPm1_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 -200 0 0 {name=l_MPm1_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 -230 0 0 {name=l_MPm1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_MPm1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPm2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l_MPm2_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 780 -200 0 0 {name=l_MPm2_1 sig_type=std_logic lab=modin}
C {lab_pin.sym} 820 -230 0 0 {name=l_MPm2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l_MPm2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MNm1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 0 {name=l_MNm1_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MNm1_1 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 -170 0 0 {name=l_MNm1_2 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1060 -200 0 0 {name=l_MNm1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MNm2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l_MNm2_0 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1260 -200 0 0 {name=l_MNm2_1 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1300 -170 0 0 {name=l_MNm2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l_MNm2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPmo w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l_MPmo_0 sig_type=std_logic lab=modout}
C {lab_pin.sym} -420 0 0 0 {name=l_MPmo_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} -380 -30 0 0 {name=l_MPmo_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l_MPmo_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 0 0 0 {name=MNmo w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -30 0 0 {name=l_MNmo_0 sig_type=std_logic lab=modout}
C {lab_pin.sym} -180 0 0 0 {name=l_MNmo_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} -140 30 0 0 {name=l_MNmo_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l_MNmo_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MPib w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l_MPib_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 0 0 0 {name=l_MPib_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=MNib w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l_MNib_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 100 0 0 {name=l_MNib_3 sig_type=std_logic lab=vss}
N 60 0 40 0 {lab=an}
N 40 0 40 50 {lab=an}
N 40 50 40 100 {lab=an}
N 40 100 60 100 {lab=an}
N 40 50 20 50 {lab=an}
C {lab_pin.sym} 20 50 0 0 {name=l_ib_in sig_type=std_logic lab=an}
N 100 30 100 50 {lab=ab}
N 100 50 100 70 {lab=ab}
N 100 50 160 50 {lab=ab}
C {lab_pin.sym} 160 50 0 1 {name=l_ib_out sig_type=std_logic lab=ab}
