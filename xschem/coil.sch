v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coil: leaf cell; this xschem schematic is its source

Centre-tapped spiral, differential inductance 1.5 nH, as a pi model.
Topology: a - L1 (0.75 nH) - R1 - ct - R2 - L2 (0.75 nH) - b. ct goes to vdd in the vco level.
Series R of each half = 2*pi*3.6 GHz*0.75 nH/coil_q, so the coil's Q at 3.6 GHz is the corner
parameter coil_q (11 typical, 10 slow, 12 fast) with R about 1.54 ohm per half at Q 11.
Oxide capacitance 30 fF from a and from b to an inner node, and a 250 ohm substrate resistance
from each inner node to sub (vss): a coil of about 250 um outer size over a lightly doped substrate.
Why 1.5 nH (the top of the 0.5-1.5 nH range): the 0.5% coarse step sets the bank's unit against
the least tank capacitance, so a larger coil needs less fixed capacitance for the same span, and
its parallel resistance (about 370 ohm differential at Q 11) gives about 0.7 V differential peak
swing from a 4 mA tail.} -800 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -800 -800 0 0 {name=p_a lab=a}
C {iopin.sym} -800 -760 0 0 {name=p_b lab=b}
C {iopin.sym} -800 -720 0 0 {name=p_ct lab=ct}
C {iopin.sym} -800 -680 0 0 {name=p_sub lab=sub}
C {devices/ind.sym} -400 -800 0 0 {name=L1 value=0.75n m=1}
C {lab_pin.sym} -400 -830 0 0 {name=l_L1_0 sig_type=std_logic lab=a}
C {lab_pin.sym} -400 -770 0 0 {name=l_L1_1 sig_type=std_logic lab=ma}
C {devices/res.sym} -160 -800 0 0 {name=R1 value=\{2*3.14159265*3.6e9*0.75e-9/coil_q\} m=1}
C {lab_pin.sym} -160 -830 0 0 {name=l_R1_0 sig_type=std_logic lab=ma}
C {lab_pin.sym} -160 -770 0 0 {name=l_R1_1 sig_type=std_logic lab=ct}
C {devices/res.sym} 80 -800 0 0 {name=R2 value=\{2*3.14159265*3.6e9*0.75e-9/coil_q\} m=1}
C {lab_pin.sym} 80 -830 0 0 {name=l_R2_0 sig_type=std_logic lab=ct}
C {lab_pin.sym} 80 -770 0 0 {name=l_R2_1 sig_type=std_logic lab=mb}
C {devices/ind.sym} 320 -800 0 0 {name=L2 value=0.75n m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l_L2_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 -770 0 0 {name=l_L2_1 sig_type=std_logic lab=b}
C {devices/capa.sym} 560 -800 0 0 {name=C1 value=30f m=1}
C {lab_pin.sym} 560 -830 0 0 {name=l_C1_0 sig_type=std_logic lab=a}
C {lab_pin.sym} 560 -770 0 0 {name=l_C1_1 sig_type=std_logic lab=oxa}
C {devices/res.sym} 800 -800 0 0 {name=R3 value=250 m=1}
C {lab_pin.sym} 800 -830 0 0 {name=l_R3_0 sig_type=std_logic lab=oxa}
C {lab_pin.sym} 800 -770 0 0 {name=l_R3_1 sig_type=std_logic lab=sub}
C {devices/capa.sym} 1040 -800 0 0 {name=C2 value=30f m=1}
C {lab_pin.sym} 1040 -830 0 0 {name=l_C2_0 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 -770 0 0 {name=l_C2_1 sig_type=std_logic lab=oxb}
C {devices/res.sym} 1280 -800 0 0 {name=R4 value=250 m=1}
C {lab_pin.sym} 1280 -830 0 0 {name=l_R4_0 sig_type=std_logic lab=oxb}
C {lab_pin.sym} 1280 -770 0 0 {name=l_R4_1 sig_type=std_logic lab=sub}
