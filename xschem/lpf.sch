v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: drawn by tools/schgen.py from xschem/draw/lpf.py (a generated file; edit that one)

Third-order passive loop filter (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VI: the series RC with its parallel capacitor, plus one more pole).
  in  --C1-- vss                    C1 = 21.5 pF  (36 x cap_cmim 20u x 20u)
  in  --R1-- z --C2-- vss           R1 = 2.16 kohm (rppd w=1u l=8.09u), C2 = 323 pF (536 units): the zero
  in  --R3-- vtune --C3-- vss       R3 = 2.16 kohm (rppd w=1u l=8.09u), C3 = 6.7 pF (11 units): the extra pole
The values are placeholders until the loop design sets them from the measured VCO gain and pump
current: edit the constants at the top of xschem/draw/lpf.py. rppd bodies tie to vss.
vtune carries a wire load of 20f (kit parasitic model): the line to the varactors and the monitor.} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_in lab=in}
C {opin.sym} -800 -760 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -800 -720 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=C1 model=cap_cmim w=20u l=20u m=36 spiceprefix=X}
C {lab_pin.sym} -400 -830 0 0 {name=l_C1_0 sig_type=std_logic lab=in}
C {lab_pin.sym} -400 -770 0 0 {name=l_C1_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -160 -800 0 0 {name=R1 w=1u l=8.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -830 0 0 {name=l_R1_0 sig_type=std_logic lab=in}
C {lab_pin.sym} -160 -770 0 0 {name=l_R1_1 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 80 -800 0 0 {name=C2 model=cap_cmim w=20u l=20u m=536 spiceprefix=X}
C {lab_pin.sym} 80 -830 0 0 {name=l_C2_0 sig_type=std_logic lab=z}
C {lab_pin.sym} 80 -770 0 0 {name=l_C2_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -800 0 0 {name=R3 w=1u l=8.09u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l_R3_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -770 0 0 {name=l_R3_1 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 560 -800 0 0 {name=C3 model=cap_cmim w=20u l=20u m=11 spiceprefix=X}
C {lab_pin.sym} 560 -830 0 0 {name=l_C3_0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 -770 0 0 {name=l_C3_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -800 0 0 {name=CWVT value=\{20f*cap_cpara\} m=1}
C {lab_pin.sym} 800 -830 0 0 {name=l_CWVT_0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 800 -770 0 0 {name=l_CWVT_1 sig_type=std_logic lab=vss}
