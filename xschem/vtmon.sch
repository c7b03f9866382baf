v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtmon: leaf cell; this xschem schematic is its source

Clocked window comparator for the drift tracker, clk at 150 MHz, evaluation while clk is high.
hi = vtune > vthi: StrongARM latch with an nmos input pair (MH1 vtune, MH2 vthi, 2u/0.5u; inputs
near vthi, 0.67 to 0.74 V over the corners), tail MHT (gate clk), cross-coupled MH3-MH6, precharge pmos MHP* (gate clk) on the outputs and
the pair's drains. Outputs ha/hb precharge high; the falling one sets a kit nand2 SR latch (XHS/XHR):
ha falls when vtune > vthi, so the latch holds hi = 1 until hb falls. Kit buf_2 drives hi.
lo = vtune < vtlo: the complementary StrongARM with a pmos input pair (ML1 vtune, ML2 vtlo,
4u/0.5u; inputs near vtlo, 0.48 to 0.53 V over the corners, low for an nmos pair), tail MLT (gate clkb from a kit
inverter), nmos precharge to vss. Outputs la/lb precharge low; la rises when vtune < vtlo and sets a
kit nor2 SR latch (XLS/XLR): lo = 1 until lb rises. Kit buf_2 drives lo.
vtune sees only the gates of MH1 and ML1 (small, l=0.5u for offset): the kickback is the charge of
their gate-drain overlap as the internal nodes swing, a few tenths of fC per edge, returned at the next
edge (no net charge per cycle; see the vtmon run for the measured figure).} -800 -1200 0 0 0.3 0.3 {}
C {ipin.sym} -800 -800 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -800 -760 0 0 {name=p_vthi lab=vthi}
C {ipin.sym} -800 -720 0 0 {name=p_vtlo lab=vtlo}
C {ipin.sym} -800 -680 0 0 {name=p_clk lab=clk}
C {opin.sym} -800 -640 0 0 {name=p_hi lab=hi}
C {opin.sym} -800 -600 0 0 {name=p_lo lab=lo}
C {iopin.sym} -800 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -520 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -800 0 0 {name=XCKB VDD=vdd VSS=vss}
C {lab_pin.sym} -440 -800 0 0 {name=l_XCKB_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} -360 -800 0 0 {name=l_XCKB_1 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -800 0 0 {name=MHT w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -830 0 0 {name=l_MHT_0 sig_type=std_logic lab=ht}
C {lab_pin.sym} -180 -800 0 0 {name=l_MHT_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 -770 0 0 {name=l_MHT_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -800 0 0 {name=l_MHT_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -800 0 0 {name=MH1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -830 0 0 {name=l_MH1_0 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 60 -800 0 0 {name=l_MH1_1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 100 -770 0 0 {name=l_MH1_2 sig_type=std_logic lab=ht}
C {lab_pin.sym} 100 -800 0 0 {name=l_MH1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -800 0 0 {name=MH2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 0 {name=l_MH2_0 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 300 -800 0 0 {name=l_MH2_1 sig_type=std_logic lab=vthi}
C {lab_pin.sym} 340 -770 0 0 {name=l_MH2_2 sig_type=std_logic lab=ht}
C {lab_pin.sym} 340 -800 0 0 {name=l_MH2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -800 0 0 {name=MH3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -830 0 0 {name=l_MH3_0 sig_type=std_logic lab=ha}
C {lab_pin.sym} 540 -800 0 0 {name=l_MH3_1 sig_type=std_logic lab=hb}
C {lab_pin.sym} 580 -770 0 0 {name=l_MH3_2 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 580 -800 0 0 {name=l_MH3_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MH4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l_MH4_0 sig_type=std_logic lab=hb}
C {lab_pin.sym} 780 -800 0 0 {name=l_MH4_1 sig_type=std_logic lab=ha}
C {lab_pin.sym} 820 -770 0 0 {name=l_MH4_2 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 820 -800 0 0 {name=l_MH4_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -800 0 0 {name=MH5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -770 0 0 {name=l_MH5_0 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1020 -800 0 0 {name=l_MH5_1 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1060 -830 0 0 {name=l_MH5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -800 0 0 {name=l_MH5_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -800 0 0 {name=MH6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 0 {name=l_MH6_0 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1260 -800 0 0 {name=l_MH6_1 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1300 -830 0 0 {name=l_MH6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -800 0 0 {name=l_MH6_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MHP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -570 0 0 {name=l_MHP0_0 sig_type=std_logic lab=ha}
C {lab_pin.sym} -420 -600 0 0 {name=l_MHP0_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -630 0 0 {name=l_MHP0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -600 0 0 {name=l_MHP0_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -600 0 0 {name=MHP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -570 0 0 {name=l_MHP1_0 sig_type=std_logic lab=hb}
C {lab_pin.sym} -180 -600 0 0 {name=l_MHP1_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 -630 0 0 {name=l_MHP1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -600 0 0 {name=l_MHP1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -600 0 0 {name=MHP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -570 0 0 {name=l_MHP2_0 sig_type=std_logic lab=hx1}
C {lab_pin.sym} 60 -600 0 0 {name=l_MHP2_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 -630 0 0 {name=l_MHP2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l_MHP2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MHP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 0 0 {name=l_MHP3_0 sig_type=std_logic lab=hx2}
C {lab_pin.sym} 300 -600 0 0 {name=l_MHP3_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 -630 0 0 {name=l_MHP3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l_MHP3_3 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 560 -600 0 0 {name=XHS VDD=vdd VSS=vss}
C {lab_pin.sym} 500 -620 0 0 {name=l_XHS_0 sig_type=std_logic lab=ha}
C {lab_pin.sym} 500 -580 0 0 {name=l_XHS_1 sig_type=std_logic lab=hqb}
C {lab_pin.sym} 620 -600 0 0 {name=l_XHS_2 sig_type=std_logic lab=hq}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -600 0 0 {name=XHR VDD=vdd VSS=vss}
C {lab_pin.sym} 740 -620 0 0 {name=l_XHR_0 sig_type=std_logic lab=hb}
C {lab_pin.sym} 740 -580 0 0 {name=l_XHR_1 sig_type=std_logic lab=hq}
C {lab_pin.sym} 860 -600 0 0 {name=l_XHR_2 sig_type=std_logic lab=hqb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1040 -600 0 0 {name=XHO VDD=vdd VSS=vss}
C {lab_pin.sym} 1000 -600 0 0 {name=l_XHO_0 sig_type=std_logic lab=hq}
C {lab_pin.sym} 1080 -600 0 0 {name=l_XHO_1 sig_type=std_logic lab=hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=MLT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 0 {name=l_MLT_0 sig_type=std_logic lab=lt}
C {lab_pin.sym} 1260 -600 0 0 {name=l_MLT_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1300 -630 0 0 {name=l_MLT_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MLT_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=ML1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l_ML1_0 sig_type=std_logic lab=ly1}
C {lab_pin.sym} -420 -400 0 0 {name=l_ML1_1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -380 -430 0 0 {name=l_ML1_2 sig_type=std_logic lab=lt}
C {lab_pin.sym} -380 -400 0 0 {name=l_ML1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=ML2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -370 0 0 {name=l_ML2_0 sig_type=std_logic lab=ly2}
C {lab_pin.sym} -180 -400 0 0 {name=l_ML2_1 sig_type=std_logic lab=vtlo}
C {lab_pin.sym} -140 -430 0 0 {name=l_ML2_2 sig_type=std_logic lab=lt}
C {lab_pin.sym} -140 -400 0 0 {name=l_ML2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -400 0 0 {name=ML3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -370 0 0 {name=l_ML3_0 sig_type=std_logic lab=la}
C {lab_pin.sym} 60 -400 0 0 {name=l_ML3_1 sig_type=std_logic lab=lb}
C {lab_pin.sym} 100 -430 0 0 {name=l_ML3_2 sig_type=std_logic lab=ly1}
C {lab_pin.sym} 100 -400 0 0 {name=l_ML3_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=ML4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 0 {name=l_ML4_0 sig_type=std_logic lab=lb}
C {lab_pin.sym} 300 -400 0 0 {name=l_ML4_1 sig_type=std_logic lab=la}
C {lab_pin.sym} 340 -430 0 0 {name=l_ML4_2 sig_type=std_logic lab=ly2}
C {lab_pin.sym} 340 -400 0 0 {name=l_ML4_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -400 0 0 {name=ML5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 0 {name=l_ML5_0 sig_type=std_logic lab=la}
C {lab_pin.sym} 540 -400 0 0 {name=l_ML5_1 sig_type=std_logic lab=lb}
C {lab_pin.sym} 580 -370 0 0 {name=l_ML5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l_ML5_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=ML6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l_ML6_0 sig_type=std_logic lab=lb}
C {lab_pin.sym} 780 -400 0 0 {name=l_ML6_1 sig_type=std_logic lab=la}
C {lab_pin.sym} 820 -370 0 0 {name=l_ML6_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l_ML6_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MLP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l_MLP0_0 sig_type=std_logic lab=la}
C {lab_pin.sym} 1020 -400 0 0 {name=l_MLP0_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1060 -370 0 0 {name=l_MLP0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -400 0 0 {name=l_MLP0_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=MLP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l_MLP1_0 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1260 -400 0 0 {name=l_MLP1_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1300 -370 0 0 {name=l_MLP1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l_MLP1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MLP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l_MLP2_0 sig_type=std_logic lab=ly1}
C {lab_pin.sym} -420 -200 0 0 {name=l_MLP2_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -380 -170 0 0 {name=l_MLP2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l_MLP2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MLP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 0 {name=l_MLP3_0 sig_type=std_logic lab=ly2}
C {lab_pin.sym} -180 -200 0 0 {name=l_MLP3_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -140 -170 0 0 {name=l_MLP3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -200 0 0 {name=l_MLP3_3 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 80 -200 0 0 {name=XLS VDD=vdd VSS=vss}
C {lab_pin.sym} 20 -220 0 0 {name=l_XLS_0 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 -180 0 0 {name=l_XLS_1 sig_type=std_logic lab=lq}
C {lab_pin.sym} 140 -200 0 0 {name=l_XLS_2 sig_type=std_logic lab=lqb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 -200 0 0 {name=XLR VDD=vdd VSS=vss}
C {lab_pin.sym} 260 -220 0 0 {name=l_XLR_0 sig_type=std_logic lab=lb}
C {lab_pin.sym} 260 -180 0 0 {name=l_XLR_1 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 380 -200 0 0 {name=l_XLR_2 sig_type=std_logic lab=lq}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 560 -200 0 0 {name=XLO VDD=vdd VSS=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l_XLO_0 sig_type=std_logic lab=lq}
C {lab_pin.sym} 600 -200 0 0 {name=l_XLO_1 sig_type=std_logic lab=lo}
