v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: leaf cell; this xschem schematic is its source

NMOS cross-coupled pair with a tail that regulates the tank's swing (ports outp outn vbtail vdd vss).
M1/M2: sg13_lv_nmos w=60u l=0.13u ng=30 (2 um fingers), drain on one tank side, gate on the other,
sources on the common node tail. At 2 mA each they give gm about 16.7 mS (gm/Id about 8.4 /V),
a small-signal loop gain of about 2.2 against the tank's differential parallel resistance (about
270 ohm at coil Q 11 with banks and varactor); at 24 um the loop gain was only 1.5 (too slow a
start). Minimum length for the most gm per capacitance; the pair's gate capacitance (about
150 fF per side) stands in for part of the tank's fixed capacitance.
Why regulate: the tank sits at vdd through the coil's centre tap, so the pair's drains, the varactor's
gates and the detector's gates reach vdd plus the single-side swing A against vss (their bulk), and an
off bank switch's plates vdd plus about 0.7 A against its 0 V gate. The kit's model cards for the thin-
oxide devices set SOA limits of 1.6 V on each of VGS, VGD, VGB, VDS, VDB and VSB (SWSOA parameters
VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp); at the fast corner (1.26 V) that
leaves A under 0.34 V. A fixed tail (40 copies of the bias cell's diode) gave A from 0.34 V (slow,
-40 C) to 0.72 V (fast, 105 C), as the bias current and the coil's Q move; this tail holds A near 0.28 V.
Tail: MTL (48 parallel copies of the bias unit sg13_lv_nmos w=5u l=0.5u on vbtail, at most 4.3 mA at
typical, 27 C (48 x 90 uA), 1.2 x the former 40 units, so that where the regulator runs out of current the swing is at
least the former's) in series under MTC (sg13_lv_nmos w=120u l=0.13u ng=60, gate gc): MTC throttles
the tail from gc; wide and short so that with gc at its top it drops little and MTL stays saturated
(x at 0.39 V at typical, 27 C, with no oscillation). x is the tail's only internal node.
Detector: MF1/MF2 (sg13_lv_nmos w=8u l=0.13u) follow outp and outn from vdd onto ph, held by CPH
(cap_cmim 6u x 6u, about 54 fF) and drawn down by MFS (1u/0.5u on vbtail, 16 uA at typical, 27 C) through
RD (rhigh w=2u l=23u, about 16 kohm: 0.25 V at typical, 27 C) into pk (CPK 4u x 4u): the followers conduct near each tank peak,
so ph sits at vdd + A less one follower's Vgs less a rectifier shortfall, and pk is I(MFS) x R(RD)
below ph. Wide and short: at 10 uA each they work in weak inversion, where the rectifier's shortfall is
a few nUt (at 2u/0.5u, in moderate inversion, ph followed only half of A and the target moved by 0.12 V
over temperature); their gate load on the tank (about 10 fF a side, an estimate) is why CF in cbank_coarse is 24.6u.
Reference: MR (sg13_lv_nmos w=2u l=0.13u, gate and drain on vdd) follows vdd onto pr with MRS (1u/0.5u
on vbtail, 16 uA) and CPR (6u x 6u): pr = vdd less MR's Vgs, at 8 times the followers' average
current density. The loop holds pk = pr, so A = (the rectifier's shortfall) + I x R(RD) less (MR's Vgs
less a follower's): the thresholds cancel with process; the rhigh drop carrying a bias-cell current is
within 12 mV from -40 to 105 C at the fast and the slow corner (the bias current rises with
temperature as rhigh's resistance falls; at typical it is least at 27 C), and the density step takes
out the shortfall's rise with temperature (with equal densities the regulated swing at the fast corner
rose by more than 0.04 V from -40 to 105 C; design runs).
OTA: MA/MB (sg13_lv_nmos w=4u l=0.5u, gates pk and pr) on ME (5 x 1u/0.5u on vbtail, 60 uA at typical, 27 C),
mirror MPB (diode, on MB) and MPA (sg13_lv_pmos w=20u l=0.5u: wide, so that db stays about 0.5 V
below vdd and MB saturated; at 4u db fell to 0.47 V at fast and MB went into triode, which pinned
the output). Output gc on MA's drain: pk above pr pulls gc down and throttles MTC. RZ (rhigh w=2u
l=4u, about 3 kohm) and CGC (cap_cmim 24u x 24u, about 0.87 pF) from gc to vss: the dominant pole
with a zero; 0.3 pF with 7 kohm made the loop ring at 125 MHz at the slow corner cold, where the coil's
Q of about 17 slows the tank's envelope (notes/vco-regulator-stability-cold.md). At op (no oscillation) pk
lies 0.15 V under pr, gc sits at its top and the tail at its largest, so the oscillator starts as before.
Wire loads: 2 fF on tail (the pair's common source strap), 3 fF on gc, 2 fF on ph.
Figures (stress mode of benches/vco.py: the tail from the bias cell, buf loaded as in the vco bench,
bands 31, 16 and 0, fine codes 15 and 0, vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V, each window's settled part;
`python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit fcd7f76, every corner at -40
and 105 C and typical at 27 C, the coil's resistance with its temperature coefficient; transistors
(schematic)). Regulated single-side swing (peak above the mean, either side), band 31 / band 0:
fast -40 C 0.285-0.295 / 0.283-0.291 V, fast 105 C 0.282-0.306 / 0.275-0.294 V, slow -40 C
0.281-0.309 / 0.277-0.298 V, slow 105 C 0.264-0.297 / 0.255-0.277 V, typical -40 C 0.323-0.337 /
0.319-0.332 V, typical 27 C 0.242-0.261 / 0.238-0.254 V, typical 105 C 0.287-0.314 / 0.280-0.301 V
(the spread at one point is the band, fine code and vtune; between points mostly the rhigh drop, whose
bias current at typical is least at 27 C). Worst voltages of this cell's devices, against the 1.6 V SOA
limits: the pair's drain-bulk and gate-bulk 1.562 V (fast, 105 C, band 31, fine 15, vtune 0.9 V; the
tank's peak, vdd + A, against vss), its drain-source and gate-source 0.873 V, gate-drain 0.670 V; the
followers MF gate-bulk 1.562 V (the same peak), drain-bulk 1.26 V; MR 1.26 V (vdd); MTC 0.903 V gate-bulk,
MTL, MA, MB, ME, MPA, MPB, MFS and MRS under 0.91 V; the MIMs under 1.05 V. Start-up from the operating
point (a design run of the same deck at the slow corner, -40 C, band 31, fine 8, vtune 0.6 V, the
slowest case): the swing is within 10 mV of its settled value 20 ns after the start and within 2 mV at
28 ns, the frequency 112 ppm above its settled value at 20 ns, 34 ppm at 30 ns and 13 ppm at 40 ns
(overdamped); a band change of one code settles its swing within about 5 ns.
Limits met with less margin: ME, the OTA's tail, has only 58 mV across it at the slow corner, -40 C
(pr is lowest there, 0.50 V), so it runs in triode and the OTA's gain is lower there; the regulation
still holds (the figures above). A wider pair (10u) lifted it to 0.10 V but made the start-up ring
(+-200 ppm with an 8 ns period up to 30 ns; design runs), so it is not used.
Not met: the target does not fall with vdd, so the slow corner (1.14 V) gets the fast corner's swing;
on band 31 at vtune 0.9 V that is 0.28 to 0.30 V there, where the div bench's divider fails 3.9 GHz
at the slow corner (it passes at 0.317 V, 105 C, and 0.338 V, -40 C; notes/vco-regulator-divider-swing.md).
Open: a regulated swing follows its reference, so the reference path's low-frequency noise becomes
frequency noise (a rough estimate at the slow corner, 105 C: about -78 dBc/Hz at 100 kHz and -105 dBc/Hz
at 1 MHz, against -100 and -120 dBc/Hz for the pair; notes/vco-regulator-noise.md).
Drawn as the pair works, on the left: M1 (left) and M2 (right) mirrored about the centre line, each
drain up to its output (outp left, outn right), each gate crossed to the other side's drain, the
sources joined on the centre line at tail, MTC upright below them with CW1 beside it and MTL under
MTC, vss along the bottom; vdd runs along the top to the regulator on the right: the followers MF1/MF2
with CPH and CW3 on ph, RD down to pk with MFS and CPK, the replica MR down to pr with MRS and CPR, then
the OTA (the mirror MPA/MPB over MA/MB, ME below), its output gc to RZ over CGC and CW2; gc, pk, pr,
vbtail, vss and the tank nets reach the devices far from their drivers by labels.} -300 420 0 0 0.3 0.3 {}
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
N -120 0 -200 0 {lab=vss}
N 120 0 200 0 {lab=vss}
N -100 150 -40 150 {lab=gc}
N 0 180 0 220 {lab=x}
N -300 250 -40 250 {lab=vbtail}
N 0 150 50 150 {lab=vss}
N 50 150 50 250 {lab=vss}
N 0 250 50 250 {lab=vss}
N 50 250 50 320 {lab=vss}
N 0 280 0 320 {lab=vss}
N 160 180 160 320 {lab=vss}
N -300 320 0 320 {lab=vss}
N 0 320 50 320 {lab=vss}
N 50 320 160 320 {lab=vss}
N -300 -180 540 -180 {lab=vdd}
N 540 -180 740 -180 {lab=vdd}
N 740 -180 900 -180 {lab=vdd}
N 900 -180 940 -180 {lab=vdd}
N 940 -180 1240 -180 {lab=vdd}
N 1240 -180 1440 -180 {lab=vdd}
N 540 -130 540 -180 {lab=vdd}
N 740 -130 740 -180 {lab=vdd}
N 540 -70 540 -40 {lab=ph}
N 540 -40 640 -40 {lab=ph}
N 640 -40 740 -40 {lab=ph}
N 740 -70 740 -40 {lab=ph}
N 740 -40 740 0 {lab=ph}
N 640 -40 640 -20 {lab=ph}
N 540 -100 570 -100 {lab=vss}
N 740 -100 770 -100 {lab=vss}
N 740 60 740 90 {lab=pk}
N 740 90 840 90 {lab=pk}
N 740 120 770 120 {lab=vss}
N 940 -130 940 -180 {lab=vdd}
N 900 -100 900 -180 {lab=vdd}
N 940 -100 970 -100 {lab=vss}
N 940 -70 940 90 {lab=pr}
N 940 90 1040 90 {lab=pr}
N 940 120 970 120 {lab=vss}
N 1240 -50 1240 -180 {lab=vdd}
N 1440 -50 1440 -180 {lab=vdd}
N 1280 -20 1340 -20 {lab=db}
N 1340 -20 1400 -20 {lab=db}
N 1340 -20 1340 50 {lab=db}
N 1340 50 1440 50 {lab=db}
N 1440 10 1440 50 {lab=db}
N 1440 50 1440 90 {lab=db}
N 1240 10 1240 50 {lab=gc}
N 1240 50 1240 90 {lab=gc}
N 1240 50 1170 50 {lab=gc}
N 1170 50 1100 50 {lab=gc}
N 1100 50 1100 90 {lab=gc}
N 1100 150 1100 190 {lab=gz}
N 1240 150 1240 180 {lab=s}
N 1240 180 1340 180 {lab=s}
N 1340 180 1440 180 {lab=s}
N 1440 150 1440 180 {lab=s}
N 1340 180 1340 200 {lab=s}
N 1240 -20 1200 -20 {lab=vdd}
N 1440 -20 1480 -20 {lab=vdd}
N 1240 120 1280 120 {lab=vss}
N 1440 120 1400 120 {lab=vss}
N 1340 230 1370 230 {lab=vss}
C {iopin.sym} -300 -100 0 1 {name=p_outp lab=outp}
C {iopin.sym} 300 -100 0 0 {name=p_outn lab=outn}
C {ipin.sym} -300 250 0 0 {name=p_vbtail lab=vbtail}
C {iopin.sym} -300 -180 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 1 {name=M1 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 w=60u l=0.13u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=MTC w=120u l=0.13u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 250 0 0 {name=MTL w=5u l=0.5u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 160 150 0 0 {name=CW1 value=\{2f*cap_cpara\} m=1}
C {lab_wire.sym} 60 90 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} -200 0 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 150 0 0 {name=l_MTC_g sig_type=std_logic lab=gc}
C {lab_wire.sym} 0 200 0 0 {name=l_x sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MF1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=MF2 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=l_MF1_g sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -100 0 0 {name=l_MF2_g sig_type=std_logic lab=outn}
C {lab_pin.sym} 570 -100 0 1 {name=l_MF1_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -100 0 1 {name=l_MF2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 10 0 0 {name=CPH model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 640 40 0 0 {name=l_CPH_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 640 -40 0 0 {name=l_ph sig_type=std_logic lab=ph}
C {devices/capa.sym} 560 10 0 0 {name=CW3 value=\{2f*cap_cpara\} m=1}
N 560 -20 560 -40 {lab=ph}
C {lab_pin.sym} 560 40 0 0 {name=l_CW3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 740 30 0 0 {name=RD w=2u l=23u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MFS w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l_MFS_g sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 740 150 0 0 {name=l_MFS_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 120 0 1 {name=l_MFS_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 120 0 0 {name=CPK model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 840 150 0 0 {name=l_CPK_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 90 0 0 {name=l_pk sig_type=std_logic lab=pk}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 0 {name=MR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -100 0 1 {name=l_MR_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=MRS w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l_MRS_g sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 940 150 0 0 {name=l_MRS_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 120 0 1 {name=l_MRS_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 120 0 0 {name=CPR model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=l_CPR_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 90 0 0 {name=l_pr sig_type=std_logic lab=pr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -20 0 1 {name=MPA w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -20 0 0 {name=MPB w=20u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -20 0 0 {name=l_MPA_b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -20 0 1 {name=l_MPB_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 120 0 0 {name=MA w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 120 0 1 {name=MB w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l_MA_g sig_type=std_logic lab=pk}
C {lab_pin.sym} 1480 120 0 1 {name=l_MB_g sig_type=std_logic lab=pr}
C {lab_pin.sym} 1280 120 0 1 {name=l_MA_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 120 0 0 {name=l_MB_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 230 0 0 {name=ME w=1u l=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l_ME_g sig_type=std_logic lab=vbtail}
C {lab_pin.sym} 1340 260 0 0 {name=l_ME_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 230 0 1 {name=l_ME_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 1390 180 0 0 {name=l_s sig_type=std_logic lab=s}
C {lab_wire.sym} 1390 50 0 0 {name=l_db sig_type=std_logic lab=db}
C {lab_wire.sym} 1140 50 0 0 {name=l_gc sig_type=std_logic lab=gc}
C {sg13g2_pr/rhigh.sym} 1100 120 0 0 {name=RZ w=2u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1100 220 0 0 {name=CGC model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 0 {name=l_CGC_b sig_type=std_logic lab=vss}
C {devices/capa.sym} 1170 80 0 0 {name=CW2 value=\{3f*cap_cpara\} m=1}
C {lab_pin.sym} 1170 110 0 0 {name=l_CW2_b sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 170 0 1 {name=l_gz sig_type=std_logic lab=gz}
