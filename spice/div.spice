* div: programmable feedback divider of UVULA-TICK, N = 16 + ratio (used over 20 to 29).
* Ports: clk ratio[3] ratio[2] ratio[1] ratio[0] pd fb vdd vss
*
* Topology
* - Four tspc23 cells (divide-by-2/3, C. S. Vaucher et al., "A family of low-power truly modular
*   programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC, July 2000) in a chain:
*   cell 0 is clocked by clk (the VCO rate, from buf), cell i+1 by cell i's fout; cell i's modin is
*   cell i+1's modout; the last cell's modin is pdb (high but in power-down, below). p of cell i is the
*   registered ratio bit i.
*   N = 2^4 + sum(p_i 2^i) = 16 + ratio.
* - Ratio register: four dynamic C2MOS latches (div_latch below, 6 transistors each), transparent while
*   cell 3's modout m3 is low. Cell 3's modout rises 8 input periods before the end of the divide cycle,
*   i.e. about N-6 input periods after fb rises (3584 ps for N = 20 at ss, -40 C, 3.9 GHz; 3535 ps at ff,
*   105 C), and falls just after the cells have sampled p at the end of the cycle (about 0.5-0.6 ns after
*   fb's rise; its fall comes from cell 3's own sampling edge, so the latches reopen only after the last
*   cell has sampled). The latches are closed while the cells sample, so no cell ever samples a moving
*   bit. The ratio may change at any time from fb's rising edge to the latest change below, far more than
*   the 0.2-1.0 ns in which the MASH answers; a change that comes while m3 is still high after fb's rise
*   passes when the latches reopen, and a change later than the latest takes effect one cycle later.
*   Pipeline: the ratio standing after fb rising edge n sets the length of fb period n+1 (from rising
*   edge n+1 to n+2). The register runs at the reference rate.
*   Clocks: three kit inverters in a row from m3 (rc1, rc2, rc3). The clocked PMOS of each latch takes
*   rc2 (m3 two inverters later), the clocked NMOS rc3 (three inverters later), so the register closes two
*   to three inverter delays after m3 rises, as the kit latch it replaces did (the register's gate
*   inverter and the kit cell's own two), and reopens as late after m3 falls, well after cell 3 has
*   sampled p3. m3 drives one inverter, as before, so cell 2's modin and the chain keep their timing.
*   With the PMOS on m3 and the NMOS one inverter later (the first sizing) the register took changes
*   90 ps earlier than the kit latch (notes/div-latch-set-up.md); with the NMOS one inverter later than
*   the PMOS (rc2/rc1), 12 ps earlier.
*   Set-up margin: the latest ratio change (at the register's D pins, vdd/2, every bit changing: code 4
*   <-> 11 from a toggle flop on the logic's clock through the same kit buffers as the bench's) after
*   fb's rise that still sets the next period, in an N = 20 cycle at 3.9 GHz (the div bench's deck at the
*   VCO's swing; transistors, schematic; 2 ps bisection; the decks and the bisection by design scripts
*   not kept in the repository, on the tree of commit 6166b79, where this was written): ss, 1.14 V,
*   -40 C: 3633 ps (49 ps after m3's rise; 3634 ps misses bit 2); ff, 1.26 V, 105 C: 3568 ps (33 ps after
*   m3's rise). The kit dlhq register in the same deck: 3558 ps at ss, -40 C (26 ps before m3's rise)
*   and 3526 ps at ff, 105 C (9 ps before), so the window is 75 and 42 ps wider. A change inside the next
*   few tens of ps takes effect in some bits only (the PMOS half of each latch closes at rc2, the NMOS
*   half at rc3); later ones are a cycle late in every bit (3765 ps at ss, -40 C). In the loop the ratio
*   changes 0.2-1.0 ns after fb's rise, at least 2.5 ns before that window.
* - Retiming flop: a TSPC flop clocked by clk samples cell 0's modout (high for one input period once a
*   cycle, and changing one TSPC clock-to-output plus a NAND after a clk edge), so fb's edges are one
*   flop delay from clk edges and carry none of the chain's ripple delay. fb is high for one input
*   period (about 270 ps in the loop's 3.51-3.69 GHz range), long enough for the kit flops it clocks.
*   Three inverters (1/2, 2/4, 4/8 um) take the flop's complementary output node to fb and drive the
*   phase detector's two flop clock pins, the logic's clock buffer and the fb wire.
* - Retiming flop sizes are those of the tspc23 flops (stage-1 PMOS 3 um, NMOS 2 um; stage 2/3
*   NMOS 3 um in series, PMOS 2/4 um), for the same speed; L = 0.13 um. Unlike the cells' flops it
*   keeps its clocked PMOS at vdd: the cells put theirs next to the stage-1 node because a slow cell
*   holds its clock high for up to about 2.5 ns, long enough for charge shared onto that node to leak
*   the stage-2 node away at the fast corner hot (xschem/tspc23.sch); this flop runs on clk, whose
*   high phase is half an input period (about 0.13 ns), about 1/17 of that hold, in which the same
*   leak (0.65 V in 2.27 ns at its worst in cell 3) moves the stage-2 node by under 0.05 V.
* - Power-down (pd high, the loop's pd; buf then holds clk low): every dynamic node that drives a gate is
*   held, so no gate sits at mid-rail and the divider draws leakage alone, and fb rests low (the phase
*   detector's fb flop then stays armed: its stage-a node is charged while fb is low, and would float
*   with fb high). Each tspc23 holds its An low (its MNpd: A high, fout low, so every cell's clock stays
*   low); cell 3's modin is pdb, so m3 and with it every modout is low (no end-of-cycle pulse is stored
*   for the retiming flop, and the ratio register's latches stand transparent, p following the ratio
*   bits); the retiming flop's qn is pulled high by MPpd (0.3 um, gate pdb), so fb is low; with clk low
*   both of qn's stage-3 devices are off, so MPpd fights nothing. pdb comes from a kit sg13g2_inv_1
*   (Xpdi). In power-down the divider draws 0.61 nA at slow, -40 C and 0.84 uA at fast, 105 C, its
*   devices' leakage (2.8 nA typical -40 C, 14 nA fast -40 C, 20 nA slow 105 C, 0.16 uA typical 105 C:
*   `python3 benches/buf.py CORNER DIR TEMP`, its power-down deck, at commit 144a1b7; transistors,
*   schematic). With modin of cell 3
*   tied high, as before, the held state had every modout high: at pd's fall the retiming flop took a
*   first fb edge at the first clk edge (0.2 ns) and the first cycle lasted 47 input periods, so the div
*   bench's first ratio (N = 20) fell before its judged periods (notes/div-power-down-start.md).
* - Operating points: with pd low the TSPC cells' and the latches' dynamic nodes have no DC level of
*   their own; the benches start the divider from its power-down state (a start run with pd high, the
*   divider's nodes held at those values through the operating point: model/blocks.py run_started).
* - Transistors (PSP instances, schematic): 196 = 4 tspc23 cells of 37 (148), the ratio register 30
*   (four div_latch of 6 and three kit sg13g2_inv_1 of 2), 9 in the retiming flop and its MPpd (1),
*   6 in div_fbdrv, the power-down inverter (2). 189 before power-down; with the kit sg13g2_dlhq_1
*   register (four latches of 18 and one inv_1) it was 233.
* - Div bench (buf driven at the VCO's own swing at each corner and temperature; transistors, schematic;
*   `python3 benches/div.py CORNER DIR TEMP` on the tree of commit 77deca4, where this was written): every
*   ratio from 20 to 29 divides right up to 4.05 GHz at the slow corner at -40 and at 105 C, 5.7 and
*   4.35 GHz at typical (-40 / 105 C), 5.7 and 5.7 GHz at the fast corner (the bench's highest step),
*   and up to 3.9 GHz at 80% of the slow corner's cold swing
*   (`python3 benches/div.py slow DIR -40 0.8`, the same tree): the figures the kit latches gave
*   (xschem/tspc23.sch). At 80% of the fast corner's hot swing: up to 5.7 GHz (`python3 benches/div.py
*   fast DIR 105 0.8` on the tree of commit 5be286b, before the p wires' 2 fF were added).
*   Each bench took 6 to 8.5 minutes (wall, two at a time on a shared 8-core machine). buf bench on this
*   divider: duty 48.45 to 50.40% over the six (`python3 benches/buf.py CORNER DIR TEMP`, the same tree
*   as the div runs).
*   With power-down (MNpd in each cell, MPpd, Xpdi) and no node shunt: 4.05 GHz at the slow corner, -40 C
*   and 5.7 GHz (the highest step) at the fast corner, 105 C (`python3 benches/div.py slow DIR -40` and
*   `... fast DIR 105`, commit 3a27c15 with 1 Tohm from every node, 373 and 395 s on a shared machine;
*   commit 144a1b7 with none: the same, 322 and 338 s); buf bench on the power-down buf and divider:
*   duty 48.68 to 50.56% over the six (`python3 benches/buf.py CORNER DIR TEMP`, commit 144a1b7).
*   With the tspc23 cell's wider modout path (inv1 3/6, modout NAND 2.4/2 and inverter 2/4 um; the slow
*   corner at 105 C had fallen to 3.75 GHz: notes/div-power-down-speed.md): 3.9 and 4.05 GHz at the slow
*   corner (-40 / 105 C), 5.7 and 5.4 GHz at typical, 5.7 and 5.7 GHz at the fast corner (`python3
*   benches/div.py CORNER DIR TEMP`, 330 to 454 s each, four side by side on a shared machine); buf bench
*   duty 48.68% at slow, -40 C and 50.28% at fast, 105 C, power-down 1.51 nA and 9.15 uA (the divider's
*   share 0.67 nA and 0.93 uA).
* - Estimated wire loads (kit parasitic corner parameter): clk into the divider 10 fF (about 100 um
*   from buf across the divider), cell-to-cell fout and modout 2 fF each, the ratio register's two clocks
*   rc2 and rc3 5 fF each (across the four latches), each ratio bit p0..p3 from the register to its cell
*   2 fF, fb 20 fF (to the phase detector and the logic). The set-up and hold runs in this text were
*   made before the p wires' 2 fF were added (the latch's d-to-s path, which sets both, does not see p);
*   the div and buf bench figures are on the circuit with them.
.subckt div clk ratio[3] ratio[2] ratio[1] ratio[0] pd fb vdd vss
Cwclk clk vss {10f*cap_cpara}
* the chain
X0 clk m1 p0 pd f0 m0 vdd vss tspc23
X1 f0 m2 p1 pd f1 m1 vdd vss tspc23
X2 f1 m3 p2 pd f2 m2 vdd vss tspc23
X3 f2 pdb p3 pd f3 m3 vdd vss tspc23
Cwf0 f0 vss {2f*cap_cpara}
Cwf1 f1 vss {2f*cap_cpara}
Cwf2 f2 vss {2f*cap_cpara}
Cwf3 f3 vss {1f*cap_cpara}
Cwm0 m0 vss {2f*cap_cpara}
Cwm1 m1 vss {2f*cap_cpara}
Cwm2 m2 vss {2f*cap_cpara}
Cwm3 m3 vss {2f*cap_cpara}
* ratio register: latches transparent while m3 is low
Xrc1 rc1 m3 vdd vss sg13g2_inv_1
Xrc2 rc2 rc1 vdd vss sg13g2_inv_1
Xrc3 rc3 rc2 vdd vss sg13g2_inv_1
Cwrc2 rc2 vss {5f*cap_cpara}
Cwrc3 rc3 vss {5f*cap_cpara}
Xr0 ratio[0] p0 rc2 rc3 vdd vss div_latch
Xr1 ratio[1] p1 rc2 rc3 vdd vss div_latch
Xr2 ratio[2] p2 rc2 rc3 vdd vss div_latch
Xr3 ratio[3] p3 rc2 rc3 vdd vss div_latch
Cwp0 p0 vss {2f*cap_cpara}
Cwp1 p1 vss {2f*cap_cpara}
Cwp2 p2 vss {2f*cap_cpara}
Cwp3 p3 vss {2f*cap_cpara}
* retiming TSPC flop on clk, D = m0: stage 1 (x = not m0 while clk low)
XMPrc tr clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMPrd xr m0 tr vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNrd xr m0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* stage 2 (precharged while clk low)
XMPry yr clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNry yr xr ur vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNryc ur clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* stage 3: qn = not (sampled m0)
XMPrq qn yr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNrqc qn clk vr vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNrq vr yr vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* power-down: qn held high (fb low) while clk is held low by buf (both stage-3 devices are then off);
* pdb also holds cell 3's modin low (the chain above)
Xpdi pdb pd vdd vss sg13g2_inv_1
XMPpd qn pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* output driver: three inverters, fb = sampled m0 (div_fbdrv below, with fb's wire in the divider)
Xfbdrv qn fb vdd vss div_fbdrv
.ends div

* div_latch: one bit of the ratio register, a dynamic C2MOS latch and an output inverter (6 transistors),
* transparent while g is low and gb high: s = not d, q = d; s holds while g is high and gb low.
* - The clocked devices sit next to s and the data devices at the rails: a ratio change while the latch
*   holds (the loop's changes come while m3 is still high after fb's rise) moves only td or bd, and s
*   sees only the off clocked device's leakage; with the data devices next to s, s would share its charge
*   with td or bd when d changed.
* - Data and clocked PMOS 2 um, NMOS 1 um, L = 0.13 um: s settles within the set-up figures above at
*   ss, -40 C; s's load is the output inverter's 1.5 um of gate and the clocked devices' drains.
* - Output inverter 1/0.5 um: q drives tspc23's p (flop B's 3 um PMOS and 2.5 um NMOS) statically, so the
*   cell's switching, coupled back through p's gate capacitance, is driven out by the inverter and never
*   reaches s; the small inverter keeps s's load small.
* - Hold (dynamic s; the kit latch was static): at ff, 1.26 V, 105 C, the most leakage, s moved by at most
*   30 mV over a hold phase, from a start up to 0.1 V beyond its rail (clock feedthrough), over the
*   register's hold phases of 2.33 ns at 3.5 GHz (the loop's low end) and 4.05 ns at 2.0 GHz, with d equal
*   to the stored bit and opposite to it; p stayed within 38 mV of its rail while the cells switched (the
*   set-up deck above with the change after the close, the same design scripts on the tree of commit
*   6166b79; transistors, schematic). A change 113 ps (ff, 105 C) and 177 ps (ss, -40 C) after fb's
*   rise, while m3 is still high, passes at the reopening and sets the next period (the same deck).
.subckt div_latch d q g gb vdd vss
XMPd td d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMPg s g td vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNg s gb bd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNd bd d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPq q s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNq q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends div_latch

* div_fbdrv: the divider's output stage, three inverters (1/2, 2/4, 4/8 um, L = 0.13 um) from the
* retiming flop's qn to fb, and fb's 20 fF of wire inside the divider. A subcircuit of its own so that
* the pump bench drives the detector's fb pin through the same stage and loads as the loop does.
.subckt div_fbdrv qn fb vdd vss
XMPo1 o1 qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNo1 o1 qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPo2 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNo2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPo3 fb o2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMNo3 fb o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Cwfb fb vss {20f*cap_cpara}
.ends div_fbdrv
