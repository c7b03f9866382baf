v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core: leaf cell; this xschem schematic is its source

DRAFT} -300 420 0 0 0.3 0.3 {}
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
