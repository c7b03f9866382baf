v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: leaf cell; this xschem schematic is its source

Two-flop PFD (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability, Section VII).
- XFU/XFD: kit sg13g2_dfrbp_1, D tied to vdd, clocked by ref and fb; Q high = up (dn) request.
- XAND: kit and2_1 of both Q, then 1 kit inv_1 (XRD0) to RESET_B of both flops (rstb).
- Gated outputs, for a short overlap with no dead zone: the flops' own reset (RESET_B to Q, four
  small stages inside the cell) is slow, so each request is gated at the output by a kit and2_2
  (XGup: qu and rg -> su; XGdn: qd and rg -> sd), rg being rstb through four kit inv_1 (XDL0-3, the
  delay in the reset that a PFD of kit flops needs). Both pulses then end together on rg, about
  215 ps after the later edge at the pump's inputs (pump bench, typical, measured at vdd/2), in
  place of about 470 ps through the flops' reset: the overlap multiplies any up/down current
  difference into static phase error, so it is kept as short as gives full pulses. Two inv_1 fewer
  gave 130 ps pulses in which the up side did not deliver its charge (-9.3 fC a cycle at zero
  offset, typical): no shorter. At the slow corner the overlap is about 300 ps, at fast about 160.
- Outputs, the same for up and dn: true = s -> inv_4 -> inv_8; complement = s -> pass gate
  (nmos w=4u ng=2 + pmos w=6.72u ng=4, l=0.13u, always on) -> inv_8. The pass gate delays like the
  inv_4, so up/upb (dn/dnb) switch at the same instant: the pump uses upb (PMOS switch) and dn (NMOS
  switch), which must be aligned for a small static phase error. inv_4 (in place of inv_2) makes
  edges fast enough that upb reaches vss within the short pulse (with inv_2 it stopped at 0.46 V);
  the pass gate is sized for the turn-on skew (upb falling minus dn rising, pump bench, typical,
  zero offset): +18 ps at 2u/3.36u, +5.9 ps at 3u/5.04u, -0.4 ps at 4u/6.72u.
- inv_8 at the outputs: each line carries the pump's switch gates and its kick-compensation cap
  (about 120 fF with the wire), with edges of about 50 ps.
- Wire loads of 3 fF (kit parasitic model) on the four outputs, the lines to the pump.} -800 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_ref lab=ref}
C {ipin.sym} -800 -760 0 0 {name=p_fb lab=fb}
C {opin.sym} -800 -720 0 0 {name=p_up lab=up}
C {opin.sym} -800 -680 0 0 {name=p_upb lab=upb}
C {opin.sym} -800 -640 0 0 {name=p_dn lab=dn}
C {opin.sym} -800 -600 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -800 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -400 -800 0 0 {name=XFU VDD=vdd VSS=vss}
C {lab_pin.sym} -490 -820 0 0 {name=l_XFU_0 sig_type=std_logic lab=ref}
C {lab_pin.sym} -490 -800 0 0 {name=l_XFU_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -490 -780 0 0 {name=l_XFU_2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -310 -820 0 0 {name=l_XFU_3 sig_type=std_logic lab=qu}
C {lab_pin.sym} -310 -800 0 0 {name=l_XFU_4 sig_type=std_logic lab=qun}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -160 -800 0 0 {name=XFD VDD=vdd VSS=vss}
C {lab_pin.sym} -250 -820 0 0 {name=l_XFD_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} -250 -800 0 0 {name=l_XFD_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 -780 0 0 {name=l_XFD_2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -70 -820 0 0 {name=l_XFD_3 sig_type=std_logic lab=qd}
C {lab_pin.sym} -70 -800 0 0 {name=l_XFD_4 sig_type=std_logic lab=qdn}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 80 -800 0 0 {name=XAND VDD=vdd VSS=vss}
C {lab_pin.sym} 20 -820 0 0 {name=l_XAND_0 sig_type=std_logic lab=qu}
C {lab_pin.sym} 20 -780 0 0 {name=l_XAND_1 sig_type=std_logic lab=qd}
C {lab_pin.sym} 140 -800 0 0 {name=l_XAND_2 sig_type=std_logic lab=rst0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 -800 0 0 {name=XRD0 VDD=vdd VSS=vss}
C {lab_pin.sym} 280 -800 0 0 {name=l_XRD0_0 sig_type=std_logic lab=rst0}
C {lab_pin.sym} 360 -800 0 0 {name=l_XRD0_1 sig_type=std_logic lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 560 -800 0 0 {name=XI1up VDD=vdd VSS=vss}
C {lab_pin.sym} 520 -800 0 0 {name=l_XI1up_0 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 -800 0 0 {name=l_XI1up_1 sig_type=std_logic lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 -800 0 0 {name=XI2up VDD=vdd VSS=vss}
C {lab_pin.sym} 760 -800 0 0 {name=l_XI2up_0 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 840 -800 0 0 {name=l_XI2up_1 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -800 0 0 {name=MTNup w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MTNup_0 sig_type=std_logic lab=up_g}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MTNup_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MTNup_2 sig_type=std_logic lab=su}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MTNup_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MTPup w=6.72u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MTPup_0 sig_type=std_logic lab=up_g}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MTPup_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MTPup_2 sig_type=std_logic lab=su}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MTPup_3 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_8.sym} -400 -600 0 0 {name=XI3up VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -600 0 0 {name=l_XI3up_0 sig_type=std_logic lab=up_g}
C {lab_pin.sym} -360 -600 0 0 {name=l_XI3up_1 sig_type=std_logic lab=upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -160 -600 0 0 {name=XI1dn VDD=vdd VSS=vss}
C {lab_pin.sym} -200 -600 0 0 {name=l_XI1dn_0 sig_type=std_logic lab=sd}
C {lab_pin.sym} -120 -600 0 0 {name=l_XI1dn_1 sig_type=std_logic lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 80 -600 0 0 {name=XI2dn VDD=vdd VSS=vss}
C {lab_pin.sym} 40 -600 0 0 {name=l_XI2dn_0 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 120 -600 0 0 {name=l_XI2dn_1 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -600 0 0 {name=MTNdn w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -630 0 0 {name=l_MTNdn_0 sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 300 -600 0 0 {name=l_MTNdn_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -570 0 0 {name=l_MTNdn_2 sig_type=std_logic lab=sd}
C {lab_pin.sym} 340 -600 0 0 {name=l_MTNdn_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MTPdn w=6.72u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 0 {name=l_MTPdn_0 sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 540 -600 0 0 {name=l_MTPdn_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -630 0 0 {name=l_MTPdn_2 sig_type=std_logic lab=sd}
C {lab_pin.sym} 580 -600 0 0 {name=l_MTPdn_3 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 800 -600 0 0 {name=XI3dn VDD=vdd VSS=vss}
C {lab_pin.sym} 760 -600 0 0 {name=l_XI3dn_0 sig_type=std_logic lab=dn_g}
C {lab_pin.sym} 840 -600 0 0 {name=l_XI3dn_1 sig_type=std_logic lab=dnb}
C {devices/capa.sym} 1040 -600 0 0 {name=CWup value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1040 -630 0 0 {name=l_CWup_0 sig_type=std_logic lab=up}
C {lab_pin.sym} 1040 -570 0 0 {name=l_CWup_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1280 -600 0 0 {name=CWupb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1280 -630 0 0 {name=l_CWupb_0 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 -570 0 0 {name=l_CWupb_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} -400 -400 0 0 {name=CWdn value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} -400 -430 0 0 {name=l_CWdn_0 sig_type=std_logic lab=dn}
C {lab_pin.sym} -400 -370 0 0 {name=l_CWdn_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} -160 -400 0 0 {name=CWdnb value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} -160 -430 0 0 {name=l_CWdnb_0 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -160 -370 0 0 {name=l_CWdnb_1 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -200 0 0 {name=XDL0 VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -200 0 0 {name=l_XDL0_0 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -360 -200 0 0 {name=l_XDL0_1 sig_type=std_logic lab=rg1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 -200 0 0 {name=XDL1 VDD=vdd VSS=vss}
C {lab_pin.sym} -200 -200 0 0 {name=l_XDL1_0 sig_type=std_logic lab=rg1}
C {lab_pin.sym} -120 -200 0 0 {name=l_XDL1_1 sig_type=std_logic lab=rg2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 -200 0 0 {name=XDL2 VDD=vdd VSS=vss}
C {lab_pin.sym} 40 -200 0 0 {name=l_XDL2_0 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 120 -200 0 0 {name=l_XDL2_1 sig_type=std_logic lab=rg3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 -200 0 0 {name=XDL3 VDD=vdd VSS=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l_XDL3_0 sig_type=std_logic lab=rg3}
C {lab_pin.sym} 360 -200 0 0 {name=l_XDL3_1 sig_type=std_logic lab=rg}
C {sg13g2_stdcells/sg13g2_and2_2.sym} -400 0 0 0 {name=XGup VDD=vdd VSS=vss}
C {lab_pin.sym} -460 -20 0 0 {name=l_XGup_0 sig_type=std_logic lab=qu}
C {lab_pin.sym} -460 20 0 0 {name=l_XGup_1 sig_type=std_logic lab=rg}
C {lab_pin.sym} -340 0 0 0 {name=l_XGup_2 sig_type=std_logic lab=su}
C {sg13g2_stdcells/sg13g2_and2_2.sym} -160 0 0 0 {name=XGdn VDD=vdd VSS=vss}
C {lab_pin.sym} -220 -20 0 0 {name=l_XGdn_0 sig_type=std_logic lab=qd}
C {lab_pin.sym} -220 20 0 0 {name=l_XGdn_1 sig_type=std_logic lab=rg}
C {lab_pin.sym} -100 0 0 0 {name=l_XGdn_2 sig_type=std_logic lab=sd}
