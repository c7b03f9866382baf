v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: leaf cell; this xschem schematic is its source

NMOS cross-coupled pair with an NMOS tail source (ports outp outn vbtail vdd vss).
M1/M2: sg13_lv_nmos w=60u l=0.13u ng=30 (2 um fingers), drain on one tank side, gate on the other,
sources on the common node tail. At 2 mA each they give gm about 16.7 mS (gm/Id about 8.4 /V),
a small-signal loop gain of about 2.2 against the tank's differential parallel resistance (about
270 ohm at coil Q 11 with banks and varactor); at 24 um the loop gain was only 1.5 (too slow a
start). Minimum length for the most gm per capacitance; the pair's gate capacitance (about
150 fF per side) stands in for part of the tank's fixed capacitance.
MT: the tail, 40 parallel copies (m=40) of the bias unit sg13_lv_nmos w=5u l=0.5u that the bias
cell runs as a diode at 100 uA on vbtail, so the tail current is 40 x 100 uA = 4 mA. l=0.5u for
output resistance and less flicker noise; its drain (tail, about 0.6 V) keeps it saturated.
The tank sits at vdd through the coil's centre tap, so each output swings about vdd: the pair's
drains reach vdd plus the single-ended amplitude and its drain-gate voltage reaches twice that
amplitude. The 4 mA tail keeps the single-ended amplitude near 0.35 to 0.45 V at typical (0.72 to
0.92 V differential peak over the bands); the tail follows the bias cell's current, so the amplitude
grows with it at the fast corner and hot (single-side, band 31: 0.30 to 0.35 V at slow, -40 C, 0.39 to
0.46 V at typical, 27 C, 0.63 to 0.72 V at fast, 105 C; band 0: 0.24 to 0.64 V over the same runs).
Device voltages, worst over the cycle (stress mode of benches/vco.py: tail from the bias cell, bands
31, 16 and 0, fine codes 15 and 0, vtune 0.1 to 1.1 V, every corner at -40 and 105 C and typical at
27 C; `python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit 6d6a885; transistors
(schematic)): the worst is the fast corner hot (ff, 1.26 V, 105 C, band 31, vtune 1.1 V): drains up
to 1.977 V (vdd + 0.72 V) to vss and bulk, gate-bulk the same, drain-source 1.46 V; 1.834 V at fast,
-40 C, 1.779 V at typical, 105 C, 1.695 V at typical, -40 C, 1.657 V at typical, 27 C, 1.581 V at slow,
105 C, 1.491 V at slow, -40 C; the tail MT 0.75 V drain-source. Rerun with the 5-bit fine bank (fine
codes 31 and 0, the same seven points): each within 4 mV (1.974, 1.830, 1.778, 1.692, 1.656, 1.582 and
1.491 V). The kit's model cards set an SOA limit
of 1.6 V on each of VGS, VGD, VGB, VDS, VDB and VSB (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp): the
pair's drain-bulk and gate-bulk are BEYOND it at the fast corner and at typical. A tail that regulates
the amplitude was tried three times in design runs and not kept (notes/vco-device-voltage.md).
Wire load: 2 fF on tail (the pair's common source strap).
Drawn as the pair works: M1 (left) and M2 (right) mirrored about the centre line, each drain up to its
output (outp left, outn right), each gate crossed to the other side's drain, the sources joined on the
centre line at tail, MT upright below them with CW1 beside it, vss along the bottom; the pair's bodies
are labelled vss. vdd is a port only: no device of this cell connects to it (the tank's common mode
comes through the coil's centre tap in the vco level).} 460 -300 0 0 0.3 0.3 {}
N -300 -100 -120 -100 {lab=outp}
N -120 -100 -120 -60 {lab=outp}
N -120 -60 -120 -30 {lab=outp}
N 300 -100 120 -100 {lab=outn}
N 120 -100 120 -60 {lab=outn}
N 120 -60 120 -30 {lab=outn}
N -80 0 120 -60 {lab=outn}
N 80 0 -120 -60 {lab=outp}
N -120 30 -120 60 {lab=tail}
N -120 60 0 60 {lab=tail}
N 120 30 120 60 {lab=tail}
N 120 60 0 60 {lab=tail}
N 0 60 0 90 {lab=tail}
N 0 90 0 120 {lab=tail}
N 0 90 60 90 {lab=tail}
N 60 90 160 90 {lab=tail}
N 160 90 160 120 {lab=tail}
N -300 150 -40 150 {lab=vbtail}
N 0 180 0 220 {lab=vss}
N 0 150 50 150 {lab=vss}
N 50 150 50 220 {lab=vss}
N 160 180 160 220 {lab=vss}
N -300 220 160 220 {lab=vss}
N -120 0 -200 0 {lab=vss}
N 120 0 200 0 {lab=vss}
C {iopin.sym} -300 -100 0 1 {name=p_outp lab=outp}
C {iopin.sym} 300 -100 0 0 {name=p_outn lab=outn}
C {ipin.sym} -300 150 0 0 {name=p_vbtail lab=vbtail}
C {iopin.sym} -300 -180 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 220 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 1 {name=M1 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=MT w=5u l=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 160 150 0 0 {name=CW1 value=\{2f*cap_cpara\} m=1}
C {lab_wire.sym} 60 90 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} -200 0 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
