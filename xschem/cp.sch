v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: leaf cell; this xschem schematic is its source

Charge-removal charge pump (Larsson, A 2-1600-MHz CMOS Clock Recovery PLL with Low-Vdd Capability,
Section V.B, Type B) with a current multiplier (Section V.A).
Output branch: vdd - MSP (switch, gate upb) - pcs - MOP (current source, gate vqbp) - out -
MON (current source, gate vqbn) - ncs - MSN (switch, gate dn) - vss. The switches sit at the source
side towards the rails; the current sources sit next to the output. Charge removal: MRN (nmos, gate
upb) pulls pcs to vss while up is low, MRP (pmos, gate dn) pulls ncs to vdd while dn is low. That
cuts the current tail at turn-off (no charge left on pcs/ncs to leak into out) and resets the
sources' Vgs below 0 V every cycle. MRP 6u (was 2u), as MRN: with the larger MON on ncs a 2u MRP
left a dn current tail of about 40 ps after dn fell (-2.06 fC a cycle at zero offset, typical; 4u:
-0.92 fC, 6u: -0.14 fC); its dummy MDDP on dnb follows it. Compliance that follows: while idle, MOP conducts from out to
pcs once out > vqbp + |Vtp| (upper limit), MON conducts from ncs to out once out < vqbn - Vtn (lower
limit); saturation of MOP/MON sets the same kind of limits while on.
Current multiplier: Icp = (icp + 1) x 25 uA. NMOS units (MNA*, 8u/2u, gate vbn,
m = 1 always + 1, 2, 4, 8 for icp[0..3]) sink into the pmos diode MQP (geometry of MOP, source
through MQPS, a replica of MSP held on): vqbp. PMOS units (MPA*, 16u/2u, gate vbp)
source into the nmos diode MQN (geometry of MON, through MQNS): vqbn. Unit switches MNS*/MPS* sit at
the drain side of the units so the unit Vgs equals the bias cell's; bit k enables (icp[k] and not
preset) by a kit nor2b_1. Long units (l=2u, large area) for matching, see the bias cell text.
MOP 48u/0.4u: Vov about 0.15 V at 200 uA (headroom for 0.3-0.9 V). MON 32u/1u (was 24u/0.5u): the
sink's mirror pair MQN/MON set most of the up/down mismatch (kit nmos sigma(Vt) 3.9 mV/sqrt(W L um^2),
pmos 2.2): 2.7 times the area halves it (pump bench current decks, typical, seeds 1-10, measured with
a 4u MQNS: sd of the up/down difference 1.3 %, against an estimated 3 % before). Switches MSP 32u, MSN 8u (min length; 8u for the larger ncs node of MON):
about 60 mV at 200 uA. The replica switches match them: MQPS = MSP, MQNS = MSN (8u; a 4u MQNS beside an
8u MSN put the sink 12 % high), so each diode sees its output branch's source drop. MQN is 33u against MON's 32u: the sink's
output conductance (about +4 % a 0.1 V of output, against -1.5 % for the source) leaves up minus
down at +5.5 % at vtlo and -4.0 % at vthi at typical (+3.6 / -4.4 % slow, +7.6 / -2.7 % fast; the pump
bench's current decks at icp 3, window vmid +- 0.1 V), and at +13.5 % and -11.3 % at 0.35 and 0.85 V
(typical); 3 % less sink current centred the static phase error of the two ends of the earlier, wider
window at the slow corner, whose longer detector overlap (about 300 ps) weighs the difference most
(pump bench, slow, no mismatch: +13.3 and -25.3 ps with a 32u MQN, window 0.35 to 0.85 V).
Kick compensation: CKP (about 50 fF, upb to vqbp) and CKN (about 45 fF, dn to vqbn, scaled with MON's
gate area) return the charge
that MOP/MON's gates take from vqbp/vqbn as pcs/ncs swing at each pulse; CKU/CKDB/CKND even out the lines (CKND shrunk as CKN grew, so dn keeps its load).
Decaps 16 x cap_cmim 20u x 20u on each (about 9.6 pF each at the kit's 1.5 fF/um2) hold vqbp to vdd and vqbn to vss against the
gate kick of MOP/MON at each pulse.
Dummies MDU*/MDD* give up and dnb the same gate load as upb and dn, and MDXD/MDXB add gate width on dn
and dnb up to that of upb (MSP + MRN), so the four PFD lines switch alike.
preset (active high): transmission gate MTN/MTP ties out to vmid; the multiplier is switched off
and MCP/MCN clamp vqbp to vdd and vqbn to vss, so no pump current fights the preset.} -800 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_up lab=up}
C {ipin.sym} -800 -760 0 0 {name=p_upb lab=upb}
C {ipin.sym} -800 -720 0 0 {name=p_dn lab=dn}
C {ipin.sym} -800 -680 0 0 {name=p_dnb lab=dnb}
C {ipin.sym} -800 -640 0 0 {name=p_icp_3_ lab=icp[3]}
C {ipin.sym} -800 -600 0 0 {name=p_icp_2_ lab=icp[2]}
C {ipin.sym} -800 -560 0 0 {name=p_icp_1_ lab=icp[1]}
C {ipin.sym} -800 -520 0 0 {name=p_icp_0_ lab=icp[0]}
C {ipin.sym} -800 -480 0 0 {name=p_preset lab=preset}
C {ipin.sym} -800 -440 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -800 -400 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -800 -360 0 0 {name=p_vmid lab=vmid}
C {opin.sym} -800 -320 0 0 {name=p_out lab=out}
C {iopin.sym} -800 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -240 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -800 0 0 {name=XIPR VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -800 0 0 {name=l_XIPR_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} -360 -800 0 0 {name=l_XIPR_1 sig_type=std_logic lab=presetb}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -160 -800 0 0 {name=XEN0 VDD=vdd VSS=vss}
C {lab_pin.sym} -220 -820 0 0 {name=l_XEN0_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} -220 -780 0 0 {name=l_XEN0_1 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} -100 -800 0 0 {name=l_XEN0_2 sig_type=std_logic lab=en0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 -800 0 0 {name=XENB0 VDD=vdd VSS=vss}
C {lab_pin.sym} 40 -800 0 0 {name=l_XENB0_0 sig_type=std_logic lab=en0}
C {lab_pin.sym} 120 -800 0 0 {name=l_XENB0_1 sig_type=std_logic lab=enb0}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 320 -800 0 0 {name=XEN1 VDD=vdd VSS=vss}
C {lab_pin.sym} 260 -820 0 0 {name=l_XEN1_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 260 -780 0 0 {name=l_XEN1_1 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 380 -800 0 0 {name=l_XEN1_2 sig_type=std_logic lab=en1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -800 0 0 {name=XENB1 VDD=vdd VSS=vss}
C {lab_pin.sym} 520 -800 0 0 {name=l_XENB1_0 sig_type=std_logic lab=en1}
C {lab_pin.sym} 600 -800 0 0 {name=l_XENB1_1 sig_type=std_logic lab=enb1}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 800 -800 0 0 {name=XEN2 VDD=vdd VSS=vss}
C {lab_pin.sym} 740 -820 0 0 {name=l_XEN2_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 740 -780 0 0 {name=l_XEN2_1 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 860 -800 0 0 {name=l_XEN2_2 sig_type=std_logic lab=en2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 -800 0 0 {name=XENB2 VDD=vdd VSS=vss}
C {lab_pin.sym} 1000 -800 0 0 {name=l_XENB2_0 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1080 -800 0 0 {name=l_XENB2_1 sig_type=std_logic lab=enb2}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1280 -800 0 0 {name=XEN3 VDD=vdd VSS=vss}
C {lab_pin.sym} 1220 -820 0 0 {name=l_XEN3_0 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 -780 0 0 {name=l_XEN3_1 sig_type=std_logic lab=icp[3]}
C {lab_pin.sym} 1340 -800 0 0 {name=l_XEN3_2 sig_type=std_logic lab=en3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -600 0 0 {name=XENB3 VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -600 0 0 {name=l_XENB3_0 sig_type=std_logic lab=en3}
C {lab_pin.sym} -360 -600 0 0 {name=l_XENB3_1 sig_type=std_logic lab=enb3}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -600 0 0 {name=MNAu w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -630 0 0 {name=l_MNAu_0 sig_type=std_logic lab=nau}
C {lab_pin.sym} -180 -600 0 0 {name=l_MNAu_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -570 0 0 {name=l_MNAu_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -600 0 0 {name=l_MNAu_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=MNSu w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_MNSu_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 60 -600 0 0 {name=l_MNSu_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 100 -570 0 0 {name=l_MNSu_2 sig_type=std_logic lab=nau}
C {lab_pin.sym} 100 -600 0 0 {name=l_MNSu_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MPAu w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l_MPAu_0 sig_type=std_logic lab=pau}
C {lab_pin.sym} 300 -600 0 0 {name=l_MPAu_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -630 0 0 {name=l_MPAu_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l_MPAu_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MPSu w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 0 {name=l_MPSu_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -600 0 0 {name=l_MPSu_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 580 -630 0 0 {name=l_MPSu_2 sig_type=std_logic lab=pau}
C {lab_pin.sym} 580 -600 0 0 {name=l_MPSu_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNA0 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l_MNA0_0 sig_type=std_logic lab=na0}
C {lab_pin.sym} 780 -600 0 0 {name=l_MNA0_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -570 0 0 {name=l_MNA0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -600 0 0 {name=l_MNA0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -600 0 0 {name=MNS0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l_MNS0_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 1020 -600 0 0 {name=l_MNS0_1 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1060 -570 0 0 {name=l_MNS0_2 sig_type=std_logic lab=na0}
C {lab_pin.sym} 1060 -600 0 0 {name=l_MNS0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=MPA0 w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MPA0_0 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MPA0_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MPA0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MPA0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPS0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_MPS0_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -420 -400 0 0 {name=l_MPS0_1 sig_type=std_logic lab=enb0}
C {lab_pin.sym} -380 -430 0 0 {name=l_MPS0_2 sig_type=std_logic lab=pa0}
C {lab_pin.sym} -380 -400 0 0 {name=l_MPS0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -400 0 0 {name=MNA1 w=8u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 0 {name=l_MNA1_0 sig_type=std_logic lab=na1}
C {lab_pin.sym} -180 -400 0 0 {name=l_MNA1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -370 0 0 {name=l_MNA1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l_MNA1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=MNS1 w=2u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l_MNS1_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 60 -400 0 0 {name=l_MNS1_1 sig_type=std_logic lab=en1}
C {lab_pin.sym} 100 -370 0 0 {name=l_MNS1_2 sig_type=std_logic lab=na1}
C {lab_pin.sym} 100 -400 0 0 {name=l_MNS1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MPA1 w=16u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l_MPA1_0 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 300 -400 0 0 {name=l_MPA1_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -430 0 0 {name=l_MPA1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l_MPA1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MPS1 w=4u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 0 {name=l_MPS1_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -400 0 0 {name=l_MPS1_1 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 580 -430 0 0 {name=l_MPS1_2 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 580 -400 0 0 {name=l_MPS1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MNA2 w=8u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l_MNA2_0 sig_type=std_logic lab=na2}
C {lab_pin.sym} 780 -400 0 0 {name=l_MNA2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -370 0 0 {name=l_MNA2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l_MNA2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MNS2 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MNS2_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MNS2_1 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MNS2_2 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MNS2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MPA2 w=16u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MPA2_0 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MPA2_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MPA2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MPA2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPS2 w=4u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l_MPS2_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -420 -200 0 0 {name=l_MPS2_1 sig_type=std_logic lab=enb2}
C {lab_pin.sym} -380 -230 0 0 {name=l_MPS2_2 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -380 -200 0 0 {name=l_MPS2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MNA3 w=8u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 0 {name=l_MNA3_0 sig_type=std_logic lab=na3}
C {lab_pin.sym} -180 -200 0 0 {name=l_MNA3_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -170 0 0 {name=l_MNA3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -200 0 0 {name=l_MNA3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=MNS3 w=2u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l_MNS3_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 60 -200 0 0 {name=l_MNS3_1 sig_type=std_logic lab=en3}
C {lab_pin.sym} 100 -170 0 0 {name=l_MNS3_2 sig_type=std_logic lab=na3}
C {lab_pin.sym} 100 -200 0 0 {name=l_MNS3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPA3 w=16u l=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l_MPA3_0 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 300 -200 0 0 {name=l_MPA3_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -230 0 0 {name=l_MPA3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l_MPA3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MPS3 w=4u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l_MPS3_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 540 -200 0 0 {name=l_MPS3_1 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 580 -230 0 0 {name=l_MPS3_2 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 580 -200 0 0 {name=l_MPS3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MQP w=48u l=0.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l_MQP_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 780 -200 0 0 {name=l_MQP_1 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 820 -230 0 0 {name=l_MQP_2 sig_type=std_logic lab=qps}
C {lab_pin.sym} 820 -200 0 0 {name=l_MQP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MQPS w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 0 {name=l_MQPS_0 sig_type=std_logic lab=qps}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MQPS_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -230 0 0 {name=l_MQPS_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -200 0 0 {name=l_MQPS_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MQN w=33u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l_MQN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 1260 -200 0 0 {name=l_MQN_1 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 1300 -170 0 0 {name=l_MQN_2 sig_type=std_logic lab=qns}
C {lab_pin.sym} 1300 -200 0 0 {name=l_MQN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MQNS w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l_MQNS_0 sig_type=std_logic lab=qns}
C {lab_pin.sym} -420 0 0 0 {name=l_MQNS_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 30 0 0 {name=l_MQNS_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l_MQNS_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=MCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 30 0 0 {name=l_MCP_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} -180 0 0 0 {name=l_MCP_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} -140 -30 0 0 {name=l_MCP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 0 0 0 {name=l_MCP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MCN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l_MCN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 60 0 0 0 {name=l_MCN_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 100 30 0 0 {name=l_MCN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 0 0 {name=l_MCN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CDP model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_CDP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l_CDP_1 sig_type=std_logic lab=vqbp}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CDN model=cap_cmim w=20u l=20u m=16 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l_CDN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} 560 30 0 0 {name=l_CDN_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l_MSP_0 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 780 0 0 0 {name=l_MSP_1 sig_type=std_logic lab=upb}
C {lab_pin.sym} 820 -30 0 0 {name=l_MSP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_MSP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_MRN_0 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 1020 0 0 0 {name=l_MRN_1 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1060 30 0 0 {name=l_MRN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l_MRN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MOP w=48u l=0.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_MOP_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 0 0 0 {name=l_MOP_1 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 1300 -30 0 0 {name=l_MOP_2 sig_type=std_logic lab=pcs}
C {lab_pin.sym} 1300 0 0 0 {name=l_MOP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MON w=32u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l_MON_0 sig_type=std_logic lab=out}
C {lab_pin.sym} -420 200 0 0 {name=l_MON_1 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -380 230 0 0 {name=l_MON_2 sig_type=std_logic lab=ncs}
C {lab_pin.sym} -380 200 0 0 {name=l_MON_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 0 {name=MSN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 0 {name=l_MSN_0 sig_type=std_logic lab=ncs}
C {lab_pin.sym} -180 200 0 0 {name=l_MSN_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} -140 230 0 0 {name=l_MSN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 200 0 0 {name=l_MSN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MRP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 0 {name=l_MRP_0 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 60 200 0 0 {name=l_MRP_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 170 0 0 {name=l_MRP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l_MRP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MDUP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l_MDUP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l_MDUP_1 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 170 0 0 {name=l_MDUP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_MDUP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MDUN w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l_MDUN_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l_MDUN_1 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 230 0 0 {name=l_MDUN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l_MDUN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDDN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l_MDDN_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l_MDDN_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 230 0 0 {name=l_MDDN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_MDDN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MDDP w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l_MDDP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l_MDDP_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1060 170 0 0 {name=l_MDDP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l_MDDP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=CKP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l_CKP_0 sig_type=std_logic lab=vqbp}
C {lab_pin.sym} 1280 230 0 0 {name=l_CKP_1 sig_type=std_logic lab=upb}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=CKN model=cap_cmim w=5.56u l=5.56u m=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l_CKN_0 sig_type=std_logic lab=vqbn}
C {lab_pin.sym} -400 430 0 0 {name=l_CKN_1 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} -160 400 0 0 {name=CKND model=cap_cmim w=1.35u l=1.35u m=1 spiceprefix=X}
C {lab_pin.sym} -160 370 0 0 {name=l_CKND_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 430 0 0 {name=l_CKND_1 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} 80 400 0 0 {name=CKU model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l_CKU_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 430 0 0 {name=l_CKU_1 sig_type=std_logic lab=up}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CKDB model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_CKDB_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l_CKDB_1 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MDXD w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l_MDXD_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l_MDXD_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 430 0 0 {name=l_MDXD_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l_MDXD_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDXB w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l_MDXB_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l_MDXB_1 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 430 0 0 {name=l_MDXB_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l_MDXB_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l_MTN_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l_MTN_1 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1060 430 0 0 {name=l_MTN_2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1060 400 0 0 {name=l_MTN_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MTP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l_MTP_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 400 0 0 {name=l_MTP_1 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1300 370 0 0 {name=l_MTP_2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1300 400 0 0 {name=l_MTP_3 sig_type=std_logic lab=vdd}
C {devices/capa.sym} -400 600 0 0 {name=CWOUT value=\{5f*cap_cpara\} m=1}
C {lab_pin.sym} -400 570 0 0 {name=l_CWOUT_0 sig_type=std_logic lab=out}
C {lab_pin.sym} -400 630 0 0 {name=l_CWOUT_1 sig_type=std_logic lab=vss}
