* UVULA-TICK: the whole analog loop (hand-written SPICE level above the leaf cells).
*
* Topology (the page "UVULA-TICK blocks and ports"):
*   ref_in -> pfd -> up/dn -> cp (charge-removal pump) -> lpf (third order) -> vtune -> vco -> outp/outn
*   -> buf (CML to CMOS) -> clk/clkb (the ADC's sampling clock) ; clk -> div (four tspc23, N = 16 + ratio)
*   -> fb -> pfd. bias feeds the pump (vbn, vbp, vmid), the VCO tail (vbtail) and the window monitor
*   (vthi, vtlo); vtmon compares vtune with that window at each reference edge for the drift tracker.
*   band, fine, icp, ratio, preset and pd come from the logic (uvula_ctrl); hi and lo go back to it.
*   pd powers down bias (the VCO's tail with it), buf (clk held low, clkb high) and div (its state held,
*   fb low): xschem/buf.sch and spice/div.spice give what each holds.
*   vtune and fb are probe ports.
* Supplies: vdda feeds bias, cp, lpf, vco; vddd feeds pfd, div, buf, vtmon (the page "UVULA-TICK blocks and ports").
* Wire loads: capacitors of the kit's parasitic model {C*cap_cpara} on the nets a floor plan makes
* long: the detector-to-pump pulses (about 100 um each), the pump output and vtune (about 150 um to
* the filter and on to the varactors), the clock from the buffer to the divider (about 100 um) and
* fb back to the detector and the logic (about 200 um). At roughly 0.1 fF/um for a minimum-width
* Metal2/Metal3 track over substrate, that is 10 to 20 fF each. The bias lines run from the bias cell
* to the pump beside it (vbn, vbp, vmid), to the VCO's tail (vbtail) and to the window monitor (vthi,
* vtlo), about 100 um each: 10 fF each. The drawn cells (cp, bias) carry their own wiring in their
* extracted netlists; these loads are the routes between cells only.
.subckt pll ref_in clk clkb band[4] band[3] band[2] band[1] band[0] fine[4] fine[3] fine[2] fine[1] fine[0]
+ icp[3] icp[2] icp[1] icp[0] ratio[3] ratio[2] ratio[1] ratio[0] preset pd hi lo fb vtune vdda vddd vss
xbias pd vbn vbp vbtail vmid vthi vtlo vdda vss bias
xpfd ref_in fb up upb dn dnb vddd vss pfd
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid cpout vdda vss cp
xlpf cpout vtune vss lpf
xvco outp outn vtune band[4] band[3] band[2] band[1] band[0] fine[4] fine[3] fine[2] fine[1] fine[0] vbtail vdda vss vco
xbuf outp outn pd clk clkb vddd vss buf
xdiv clk ratio[3] ratio[2] ratio[1] ratio[0] pd fb vddd vss div
xvtmon vtune vthi vtlo ref_in hi lo vddd vss vtmon
cw_up up vss {10f*cap_cpara}
cw_upb upb vss {10f*cap_cpara}
cw_dn dn vss {10f*cap_cpara}
cw_dnb dnb vss {10f*cap_cpara}
cw_cp cpout vss {15f*cap_cpara}
cw_vt vtune vss {15f*cap_cpara}
cw_clk clk vss {10f*cap_cpara}
cw_fb fb vss {20f*cap_cpara}
cw_vbn vbn vss {10f*cap_cpara}
cw_vbp vbp vss {10f*cap_cpara}
cw_vbtail vbtail vss {10f*cap_cpara}
cw_vmid vmid vss {10f*cap_cpara}
cw_vthi vthi vss {10f*cap_cpara}
cw_vtlo vtlo vss {10f*cap_cpara}
.ends pll
