v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor: leaf cell; this xschem schematic is its source

Inversion-mode MOS varactor pair (ports outp outn vtune vss).
Drawn as two mirrored halves: MV1 (gate from outp, left) and MV2 (gate from outn, right), their drains
and sources wired to the vtune line on the centre, CV below it to vss; the bodies are labelled vss.
MV1/MV2: sg13_lv_nmos rfmode=1 w=64u l=0.2u ng=32 (2 um fingers), gate on a tank side, drain and source
tied to vtune, body on vss. The tank's common mode is vdd (coil centre tap), so the gate-channel
voltage is about vdd - vtune: raising vtune from 0.3 V to 0.9 V moves the device from strong
inversion (largest capacitance) towards depletion, lowering the capacitance and raising the
frequency (positive gain, as the pump expects). Inversion mode because the channel charge comes
from the tied drain and source at once; accumulation would need an n-well body that this
device does not have. l=0.2u: at 0.5 um the channel resistance gives Q about 10 at 3.6 GHz, at
0.2 um about 30, and the fixed overlap share is still small. w=64u per side: a gain of about
95 to 120 MHz/V at 0.6 V near 3.6 GHz over the corners (75 to 100 MHz/V averaged over 0.3-0.9 V
from the lowest to the highest band), so each band's tuning range is more than three coarse steps.
The gate oxide sees the tank's peak (vdd plus the single-side amplitude) minus vtune, most at low vtune.
Worst over the cycle (stress mode of benches/vco.py: tail from the bias cell, bands 31, 16 and 0, fine
codes 15 and 0, vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V, every corner at -40 and 105 C and typical at 27 C;
`python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit 6d6a885; transistors (schematic)):
gate-source and gate-drain 1.788 V at vtune 0.1 V (fast, 105 C, band 31; 1.654 V at fast, -40 C,
1.610 V at typical, 105 C, 1.53 V or less elsewhere), BEYOND the kit's model cards' SOA limit of 1.6 V (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp),
at a vtune that the pump reaches only while the loop acquires; gate to bulk 1.977 V at the tank's peak
(fast, 105 C, band 31, vtune 1.1 V: vdd plus the single-side amplitude against vss), beyond the same
limit at the fast corner and at typical (1.581 V at slow, 105 C, 1.491 V at slow, -40 C). Drain/source
to bulk 1.1 V (vtune). CV 1.1 V against the MIM's 15 V (SG13G2 Process Specification, Section 2.12). Not
yet brought within the limit (notes/vco-device-voltage.md). Rerun with the 5-bit fine bank (fine codes
31 and 0, the same seven points): each within 4 mV (1.786, 1.650 and 1.608 V; gate to bulk 1.974 V).
The varactor is rfmode=1 because the kit's svaricap stops transients above 50 C.
CV: cap_cmim 4u x 4u (about 25 fF) from vtune to vss, a local decoupling capacitor, so that vtune is
never a node loaded only by rfmode devices (such a node can stop a transient).} 420 -300 0 0 0.3 0.3 {}
N -300 0 -220 0 {lab=outp}
N 220 0 300 0 {lab=outn}
N -300 -100 0 -100 {lab=vtune}
N 0 -100 0 -60 {lab=vtune}
N -180 -30 -180 -60 {lab=vtune}
N -180 -60 0 -60 {lab=vtune}
N 180 -30 180 -60 {lab=vtune}
N 180 -60 0 -60 {lab=vtune}
N 0 -60 0 60 {lab=vtune}
N -180 30 -180 60 {lab=vtune}
N -180 60 0 60 {lab=vtune}
N 180 30 180 60 {lab=vtune}
N 180 60 0 60 {lab=vtune}
N 0 60 0 100 {lab=vtune}
N 0 160 0 200 {lab=vss}
N -300 200 0 200 {lab=vss}
N -180 0 -120 0 {lab=vss}
N 180 0 120 0 {lab=vss}
C {iopin.sym} -300 0 0 1 {name=p_outp lab=outp}
C {iopin.sym} 300 0 0 0 {name=p_outn lab=outn}
C {ipin.sym} -300 -100 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -300 200 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MV1 w=64u l=0.2u ng=32 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MV2 w=64u l=0.2u ng=32 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 130 0 0 {name=CV model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -120 0 0 1 {name=l_MV1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l_MV2_b sig_type=std_logic lab=vss}
