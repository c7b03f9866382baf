v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: leaf cell; this xschem schematic is its source

Third-order passive loop filter (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section VI: the series RC with its parallel capacitor, plus one more pole).
  in  --C1-- vss                    C1 = 1.06 pF  (7 x cap_cmim 10u x 10u)
  in  --R1-- z --C2-- vss           R1 = 13.15 kohm (rppd w=1u l=50.92u), C2 = 147.2 pF (244 x cap_cmim 20u x 20u): the zero
  in  --R3-- vtune --C3-- vss       R3 = 13.15 kohm (rppd w=1u l=50.92u), C3 = 1.23 pF in all (6 x cap_cmim 10u x 10u and about 0.3 pF of varactor and wire): the extra pole
Values are ngspice's at the typical corner (the model bench's fit of this cell: 0.1521 pF a 10u unit,
0.6032 pF a 20u unit, 258 ohm a square of rppd).
Sizes: model/loop_design.py with the pump current (102 uA at icp = 3, mean of up and down at 0.6 V)
and the VCO gain (110 MHz/V on band 21) measured at the typical corner, N = 24.3, placed for a
closed-loop bandwidth of 1.4 MHz: crossover about 0.93 MHz, phase margin about 70 deg as designed.
The zero sits a factor 12 below the crossover, the C1 pole a factor 12 above it and the R3-C3 pole
a factor 10 above. With the zero that far down, the slow settling tail that the zero leaves after a
phase step is small: the edge-by-edge model on each corner's block measurements locks from a 1.07 ns
step in 0.80, 0.69 and 0.85 us (typical, slow, fast), against 1.67, 1.22 and 1.85 us with the zero a
factor 6 down (notes/model-lock-slow-tail.md). The 1.4 MHz placement (rather than 1.5) keeps the
slow corner, where the loop gain is about 30% higher, under the bandwidth row's 2.025 MHz on every
band that covers the output range, with the pump code 3 on all of them. R3 = R1 keeps the extra
pole's resistor on the same rppd. rppd bodies tie to vss. C2 is the largest part of the cell: about
98,000 um2 of MIM.
vtune carries a wire load of 20f (kit parasitic model): the line to the varactors and the monitor.} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_in lab=in}
C {opin.sym} -800 -760 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -800 -720 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=C1 model=cap_cmim w=10u l=10u m=7 spiceprefix=X}
C {lab_pin.sym} -400 -830 0 0 {name=l_C1_0 sig_type=std_logic lab=in}
C {lab_pin.sym} -400 -770 0 0 {name=l_C1_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -160 -800 0 0 {name=R1 w=1u l=50.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -830 0 0 {name=l_R1_0 sig_type=std_logic lab=in}
C {lab_pin.sym} -160 -770 0 0 {name=l_R1_1 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 80 -800 0 0 {name=C2 model=cap_cmim w=20u l=20u m=244 spiceprefix=X}
C {lab_pin.sym} 80 -830 0 0 {name=l_C2_0 sig_type=std_logic lab=z}
C {lab_pin.sym} 80 -770 0 0 {name=l_C2_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -800 0 0 {name=R3 w=1u l=50.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l_R3_0 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -770 0 0 {name=l_R3_1 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 560 -800 0 0 {name=C3 model=cap_cmim w=10u l=10u m=6 spiceprefix=X}
C {lab_pin.sym} 560 -830 0 0 {name=l_C3_0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 -770 0 0 {name=l_C3_1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -800 0 0 {name=CWVT value=\{20f*cap_cpara\} m=1}
C {lab_pin.sym} 800 -830 0 0 {name=l_CWVT_0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 800 -770 0 0 {name=l_CWVT_1 sig_type=std_logic lab=vss}
