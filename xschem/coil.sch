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
swing from a 4 mA tail.
Drawn as the coil runs: the series chain a - L1 - R1 - ct - R2 - L2 - b from left to right along the top,
ct up to its port at the centre, and each end's oxide capacitor and substrate resistor hanging below it
(C1, R3 under a; C2, R4 under b) to the sub line along the bottom.} 580 -200 0 0 0.3 0.3 {}
N -480 0 -400 0 {lab=a}
N -400 0 -330 0 {lab=a}
N -270 0 -220 0 {lab=ma}
N -220 0 -180 0 {lab=ma}
N -120 0 0 0 {lab=ct}
N 0 0 120 0 {lab=ct}
N 0 0 0 -80 {lab=ct}
N 0 -80 40 -80 {lab=ct}
N 180 0 220 0 {lab=mb}
N 220 0 270 0 {lab=mb}
N 330 0 400 0 {lab=b}
N 400 0 480 0 {lab=b}
N -400 0 -400 50 {lab=a}
N -400 110 -400 140 {lab=oxa}
N -400 140 -400 170 {lab=oxa}
N -400 230 -400 260 {lab=sub}
N 400 0 400 50 {lab=b}
N 400 110 400 140 {lab=oxb}
N 400 140 400 170 {lab=oxb}
N 400 230 400 260 {lab=sub}
N -480 260 -400 260 {lab=sub}
N -400 260 400 260 {lab=sub}
C {iopin.sym} -480 0 0 1 {name=p_a lab=a}
C {iopin.sym} 480 0 0 0 {name=p_b lab=b}
C {iopin.sym} 40 -80 0 0 {name=p_ct lab=ct}
C {iopin.sym} -480 260 0 1 {name=p_sub lab=sub}
C {devices/ind.sym} -300 0 3 0 {name=L1 value=0.75n m=1}
C {devices/res.sym} -150 0 3 0 {name=R1 value=\{2*3.14159265*3.6e9*0.75e-9/coil_q\} m=1}
C {devices/res.sym} 150 0 3 0 {name=R2 value=\{2*3.14159265*3.6e9*0.75e-9/coil_q\} m=1}
C {devices/ind.sym} 300 0 3 0 {name=L2 value=0.75n m=1}
C {devices/capa.sym} -400 80 0 0 {name=C1 value=30f m=1}
C {devices/res.sym} -400 200 0 0 {name=R3 value=250 m=1}
C {devices/capa.sym} 400 80 0 0 {name=C2 value=30f m=1}
C {devices/res.sym} 400 200 0 0 {name=R4 value=250 m=1}
C {lab_wire.sym} -220 0 0 0 {name=l_ma sig_type=std_logic lab=ma}
C {lab_wire.sym} 220 0 0 0 {name=l_mb sig_type=std_logic lab=mb}
C {lab_wire.sym} -400 140 0 0 {name=l_oxa sig_type=std_logic lab=oxa}
C {lab_wire.sym} 400 140 0 0 {name=l_oxb sig_type=std_logic lab=oxb}
