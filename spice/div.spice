* div: programmable feedback divider of UVULA-TICK, N = 16 + ratio (used over 20 to 29).
* Ports: clk ratio[3] ratio[2] ratio[1] ratio[0] fb vdd vss
*
* Topology
* - Four tspc23 cells (divide-by-2/3, C. S. Vaucher et al., "A family of low-power truly modular
*   programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC, July 2000) in a chain:
*   cell 0 is clocked by clk (the VCO rate, from buf), cell i+1 by cell i's fout; cell i's modin is
*   cell i+1's modout; the last cell's modin is tied high. p of cell i is the registered ratio bit i.
*   N = 2^4 + sum(p_i 2^i) = 16 + ratio.
* - Ratio register: four kit latches (sg13g2_dlhq_1), transparent while cell 3's modout is low (gate
*   from a kit inverter). Cell 3's modout rises 8 input periods before the end of the divide cycle,
*   i.e. N-8 input periods (12 to 21; 3.0 ns or more at 3.9 GHz) after fb rises, and falls just after
*   the cells have sampled p at the end of the cycle (its fall comes from cell 3's own sampling edge, so
*   the latches reopen only after the last cell has sampled). The latches are closed while the cells
*   sample, so no cell ever samples a moving bit, and the ratio may change at any time from fb's rising
*   edge to about N-8 input periods after it (less the latch set-up time), far more than the 0.2-1.0 ns
*   in which the MASH answers. A change later than that takes effect one cycle later.
*   Pipeline: the ratio standing after fb rising edge n sets the length of fb period n+1 (from rising
*   edge n+1 to n+2). The latches run at the reference rate, so kit cells are fast enough; latches
*   rather than flops keep the device count (and simulation time) down.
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
* - Transistors: 4 tspc23 cells of 36, 9 in the retiming flop, 6 in div_fbdrv, and the five kit
*   cells of the ratio register.
* - Estimated wire loads (kit parasitic corner parameter): clk into the divider 10 fF (about 100 um
*   from buf across the divider), cell-to-cell fout and modout 2 fF each, the ratio register clock 5 fF,
*   fb 20 fF (to the phase detector and the logic), latch gate 5 fF.
.subckt div clk ratio[3] ratio[2] ratio[1] ratio[0] fb vdd vss
Cwclk clk vss {10f*cap_cpara}
* the chain
X0 clk m1 p0 f0 m0 vdd vss tspc23
X1 f0 m2 p1 f1 m1 vdd vss tspc23
X2 f1 m3 p2 f2 m2 vdd vss tspc23
X3 f2 vdd p3 f3 m3 vdd vss tspc23
Cwf0 f0 vss {2f*cap_cpara}
Cwf1 f1 vss {2f*cap_cpara}
Cwf2 f2 vss {2f*cap_cpara}
Cwf3 f3 vss {1f*cap_cpara}
Cwm0 m0 vss {2f*cap_cpara}
Cwm1 m1 vss {2f*cap_cpara}
Cwm2 m2 vss {2f*cap_cpara}
Cwm3 m3 vss {2f*cap_cpara}
* ratio register: latches transparent while m3 is low
Xrck rck m3 vdd vss sg13g2_inv_1
Cwrck rck vss {5f*cap_cpara}
Xr0 p0 ratio[0] rck vdd vss sg13g2_dlhq_1
Xr1 p1 ratio[1] rck vdd vss sg13g2_dlhq_1
Xr2 p2 ratio[2] rck vdd vss sg13g2_dlhq_1
Xr3 p3 ratio[3] rck vdd vss sg13g2_dlhq_1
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
* output driver: three inverters, fb = sampled m0 (div_fbdrv below, with fb's wire in the divider)
Xfbdrv qn fb vdd vss div_fbdrv
.ends div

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
