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
  in  --R1-- z --C2-- vss           R1 = 12.2 kohm (rppd w=1u l=47.21u), C2 = 147.2 pF (244 x cap_cmim 20u x 20u): the zero
  in  --R3-- vtune --C3-- vss       R3 = 12.2 kohm (rppd w=1u l=47.21u), C3 = 1.23 pF in all (6 x cap_cmim 10u x 10u and about 0.3 pF of varactor and wire): the extra pole
Values are ngspice's at the typical corner (the model bench's fit of this cell: 0.1521 pF a 10u unit,
0.6032 pF a 20u unit, 258 ohm a square of rppd).
Sizes: model/loop_design.py with the pump current (102 uA at icp = 3, mean of up and down at 0.6 V)
and the VCO gain (110 MHz/V on band 21) measured at the typical corner, N = 24.3, first placed for a
closed-loop bandwidth of 1.4 MHz with R1 = R3 = 13.15 kohm (l=50.92u): crossover about 0.93 MHz,
phase margin about 70 deg. The zero sat a factor 12 below the crossover, the C1 pole a factor 12
above it and the R3-C3 pole a factor 10 above; the placement at 1.4 MHz (rather than 1.5) kept the slow
corner, where the loop gain is about 30% higher, under the bandwidth row's 2.025 MHz on every band that
covers the output range. R1 = R3 = 12.2 kohm (0.93 times that placement) put the bandwidth in the middle
of the row on the detector-and-pump gain as measured: the charge table's slope averaged over the offsets
in lock is 0.99 to 1.02 times the pump's DC currents (i_up + i_dn)/2, and at N = 24.0, where the loop
locks at the table's zero, its local slope 0.99 to 1.08 times (xschem/pfd.sch: the detector's pulses
reach their rails and the transfer is straight through zero). Model bench at commit ad8e600 (`python3
benches/loop.py model --corner C --dir DIR`), over the covering bands at every corner and temperature end
and at N = 24.0: bandwidth 1.255 to 1.704 MHz at typical, 1.607 to 1.791 MHz at slow, 1.121 to 1.545 MHz
at fast, phase margin 65.4 deg or more (row: 0.975 to 2.025 MHz, 50 deg). With 10.0 kohm, the value
chosen for a detector whose gain in lock was 1.15 to 1.29 times its DC currents, the fast corner's
bandwidth was 0.927 MHz at -40 C (the same bench at commit a171820). C2 was kept. With the zero far below
the crossover the slow settling tail that the zero leaves after a phase step is small: the edge-by-edge
model on each corner's block measurements locked from a 1.07 ns step in 0.80, 0.69 and 0.85 us
(typical, slow, fast), against 1.67, 1.22 and 1.85 us with the zero a factor 6 down, with the first
placement (notes/model-lock-slow-tail.md). R3 = R1 keeps the extra
pole's resistor on the same rppd. rppd bodies tie to vss. C2 is the largest part of the cell: about
98,000 um2 of MIM.
vtune carries a wire load of 20f (kit parasitic model): the line to the varactors and the monitor.
Drawn from left to right: in enters on the left; C1 and the series R1-z-C2 hang from it to the vss line
along the bottom; R3 runs along the top from in to vtune, with C3 and the wire load CWVT below vtune;
vtune leaves on the right.} 900 -260 0 0 0.3 0.3 {}
N -900 -100 -700 -100 {lab=in}
N -700 -100 -400 -100 {lab=in}
N -400 -100 120 -100 {lab=in}
N -700 -100 -700 -60 {lab=in}
N -400 -100 -400 -60 {lab=in}
N -400 0 -400 20 {lab=z}
N -400 20 -400 40 {lab=z}
N 180 -100 520 -100 {lab=vtune}
N 520 -100 670 -100 {lab=vtune}
N 670 -100 770 -100 {lab=vtune}
N 520 -100 520 -60 {lab=vtune}
N 670 -100 670 -60 {lab=vtune}
N -700 0 -700 160 {lab=vss}
N -400 100 -400 160 {lab=vss}
N 520 0 520 160 {lab=vss}
N 670 0 670 160 {lab=vss}
N -900 160 670 160 {lab=vss}
C {iopin.sym} -900 -100 0 1 {name=p_in lab=in}
C {opin.sym} 770 -100 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -900 160 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} -700 -30 0 0 {name=C1 model=cap_cmim w=10u l=10u m=7 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 -30 0 0 {name=R1 w=1u l=47.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -400 20 0 0 {name=l_z sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} -400 70 0 0 {name=C2 model=cap_cmim w=20u l=20u m=244 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 -100 3 1 {name=R3 w=1u l=47.21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -30 0 0 {name=C3 model=cap_cmim w=10u l=10u m=6 spiceprefix=X}
C {devices/capa.sym} 670 -30 0 0 {name=CWVT value=\{20f*cap_cpara\} m=1}
