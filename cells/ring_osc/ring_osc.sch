v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEN_N L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MEN_P L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MOFF_PB L="tcleval($::ring_osc(shutdown_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MOFF_Y L="tcleval($::ring_osc(shutdown_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MOFF_PBS L="tcleval($::ring_osc(shutdown_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MOFF_NBS L="tcleval($::ring_osc(shutdown_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MREF_P1 L="tcleval($::ring_osc(mirror_l))" W="tcleval($::ring_osc(mirror_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MREF_P2 L="tcleval($::ring_osc(mirror_l))" W="tcleval($::ring_osc(mirror_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 430 0 1 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MREF_P3 L="tcleval($::ring_osc(mirror_l))" W="tcleval($::ring_osc(mirror_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 430 0 1 {name=l35 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MREF_M3 L="tcleval($::ring_osc(pair_l))" W="tcleval($::ring_osc(pair_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MREF_M4 L="tcleval($::ring_osc(pair_l))" W="tcleval($::ring_osc(pair_w))" nf=1 mult="tcleval($::ring_osc(pair_ratio))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MREF_M2A L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 1000 0 0 {name=l46 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 1030 0 1 {name=l47 sig_type=std_logic lab=X2A}
C {lab_pin.sym} 20 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MREF_M2B L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l49 sig_type=std_logic lab=X2A}
C {lab_pin.sym} 180 1000 0 0 {name=l50 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 1030 0 1 {name=l51 sig_type=std_logic lab=X2B}
C {lab_pin.sym} 220 1000 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MREF_M2C L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l53 sig_type=std_logic lab=X2B}
C {lab_pin.sym} 380 1000 0 0 {name=l54 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1030 0 1 {name=l55 sig_type=std_logic lab=X2C}
C {lab_pin.sym} 420 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MREF_M2D L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l57 sig_type=std_logic lab=X2C}
C {lab_pin.sym} 580 1000 0 0 {name=l58 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 1030 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 1000 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MREF_M1A L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 1230 0 1 {name=l63 sig_type=std_logic lab=X1A}
C {lab_pin.sym} 20 1200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MREF_M1B L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l65 sig_type=std_logic lab=X1A}
C {lab_pin.sym} 180 1200 0 0 {name=l66 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 1230 0 1 {name=l67 sig_type=std_logic lab=X1B}
C {lab_pin.sym} 220 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MREF_M1C L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=X1B}
C {lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=X1C}
C {lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MREF_M1D L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l73 sig_type=std_logic lab=X1C}
C {lab_pin.sym} 580 1200 0 0 {name=l74 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 1230 0 1 {name=l75 sig_type=std_logic lab=X1D}
C {lab_pin.sym} 620 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MREF_M1E L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l77 sig_type=std_logic lab=X1D}
C {lab_pin.sym} 780 1200 0 0 {name=l78 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 1230 0 1 {name=l79 sig_type=std_logic lab=X1E}
C {lab_pin.sym} 820 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MREF_M1F L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l81 sig_type=std_logic lab=X1E}
C {lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 1230 0 1 {name=l83 sig_type=std_logic lab=X1F}
C {lab_pin.sym} 1020 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MREF_M1G L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l85 sig_type=std_logic lab=X1F}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 1230 0 1 {name=l87 sig_type=std_logic lab=X1G}
C {lab_pin.sym} 1220 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MREF_M1H L="tcleval($::ring_osc(scm_l))" W="tcleval($::ring_osc(scm_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l89 sig_type=std_logic lab=X1G}
C {lab_pin.sym} 1380 1200 0 0 {name=l90 sig_type=std_logic lab=G}
C {lab_pin.sym} 1420 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MSTART_PRE L="tcleval($::ring_osc(shutdown_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1430 0 1 {name=l95 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 1400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MSTART_KICK L="tcleval($::ring_osc(kick_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l97 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 1400 0 0 {name=l98 sig_type=std_logic lab=Z}
C {lab_pin.sym} 220 1430 0 1 {name=l99 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 1400 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MSTART_SENSE L="tcleval($::ring_osc(pair_l))" W="tcleval($::ring_osc(pair_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l101 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 1400 0 0 {name=l102 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 1430 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MBIAS_COPY L="tcleval($::ring_osc(pair_l))" W="tcleval($::ring_osc(pair_w))" nf=1 mult="tcleval($::ring_osc(copy_count))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=PBS}
C {lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MBIAS_PD L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1600 0 0 {name=l110 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 220 1630 0 1 {name=l111 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 220 1600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MBIAS_PC L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l114 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 420 1630 0 1 {name=l115 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 420 1600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MBIAS_ND L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l117 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 580 1600 0 0 {name=l118 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 620 1630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MDECAP_P L="tcleval($::ring_osc(decap_l))" W="tcleval($::ring_osc(decap_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l122 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 20 1830 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MDECAP_N L="tcleval($::ring_osc(decap_l))" W="tcleval($::ring_osc(decap_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1800 0 0 {name=l126 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 220 1830 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MS1_SWP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l130 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 2030 0 1 {name=l131 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 20 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MS1_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l133 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 180 2000 0 0 {name=l134 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 220 2030 0 1 {name=l135 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 2000 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MS1_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l137 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 2000 0 0 {name=l138 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 420 2030 0 1 {name=l139 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 420 2000 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MS1_SWN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l141 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 580 2000 0 0 {name=l142 sig_type=std_logic lab=N3}
C {lab_pin.sym} 620 2030 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MS2_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l146 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 20 2230 0 1 {name=l147 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 20 2200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MS2_P1 L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l149 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 180 2200 0 0 {name=l150 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 2230 0 1 {name=l151 sig_type=std_logic lab=MP2}
C {lab_pin.sym} 220 2200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=MS2_P2 L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l153 sig_type=std_logic lab=MP2}
C {lab_pin.sym} 380 2200 0 0 {name=l154 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 2230 0 1 {name=l155 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 2200 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MS2_P3 L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2200 0 0 {name=l158 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 2230 0 1 {name=l159 sig_type=std_logic lab=MP2}
C {lab_pin.sym} 620 2200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MS2_N2 L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l161 sig_type=std_logic lab=N2}
C {lab_pin.sym} 780 2200 0 0 {name=l162 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 2230 0 1 {name=l163 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 820 2200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MS2_N1 L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l165 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 980 2200 0 0 {name=l166 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 2230 0 1 {name=l167 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1020 2200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MS2_N3 L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l169 sig_type=std_logic lab=MN2}
C {lab_pin.sym} 1180 2200 0 0 {name=l170 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 2230 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=MS2_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l173 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1380 2200 0 0 {name=l174 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1420 2230 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MS3_SWP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l178 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 2430 0 1 {name=l179 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 20 2400 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MS3_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l181 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 180 2400 0 0 {name=l182 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 220 2430 0 1 {name=l183 sig_type=std_logic lab=N3}
C {lab_pin.sym} 220 2400 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MS3_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(starve_count))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l185 sig_type=std_logic lab=N3}
C {lab_pin.sym} 380 2400 0 0 {name=l186 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 420 2430 0 1 {name=l187 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 420 2400 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MS3_SWN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l189 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 580 2400 0 0 {name=l190 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 2430 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2400 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPARK1 L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l194 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2630 0 1 {name=l195 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 2600 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MPARK2 L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l197 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 2600 0 0 {name=l198 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 2630 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2600 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=MPARK3 L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l202 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2630 0 1 {name=l203 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 2600 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MB0_INN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l205 sig_type=std_logic lab=OB0}
C {lab_pin.sym} -20 2800 0 0 {name=l206 sig_type=std_logic lab=OSC[0]}
C {lab_pin.sym} 20 2830 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=MB0_INP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2800 0 0 {name=l210 sig_type=std_logic lab=OSC[0]}
C {lab_pin.sym} 220 2830 0 1 {name=l211 sig_type=std_logic lab=OB0}
C {lab_pin.sym} 220 2800 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MB0_TGN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l213 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 2800 0 0 {name=l214 sig_type=std_logic lab=OB0}
C {lab_pin.sym} 420 2830 0 1 {name=l215 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 420 2800 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=MB0_TGP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l217 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 580 2800 0 0 {name=l218 sig_type=std_logic lab=OSC[0]}
C {lab_pin.sym} 620 2830 0 1 {name=l219 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 2800 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MB0_CN L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval($::ring_osc(bank_units))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2800 0 0 {name=l222 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 820 2830 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2800 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=MB0_CP L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval($::ring_osc(bank_units))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2800 0 0 {name=l226 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1020 2830 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2800 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MB1_INN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l229 sig_type=std_logic lab=OB1}
C {lab_pin.sym} -20 3000 0 0 {name=l230 sig_type=std_logic lab=OSC[1]}
C {lab_pin.sym} 20 3030 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3000 0 0 {name=MB1_INP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2970 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3000 0 0 {name=l234 sig_type=std_logic lab=OSC[1]}
C {lab_pin.sym} 220 3030 0 1 {name=l235 sig_type=std_logic lab=OB1}
C {lab_pin.sym} 220 3000 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MB1_TGN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l237 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 3000 0 0 {name=l238 sig_type=std_logic lab=OB1}
C {lab_pin.sym} 420 3030 0 1 {name=l239 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 420 3000 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MB1_TGP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l241 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 580 3000 0 0 {name=l242 sig_type=std_logic lab=OSC[1]}
C {lab_pin.sym} 620 3030 0 1 {name=l243 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 3000 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MB1_CN L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 2 * $::ring_osc(bank_units)])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3000 0 0 {name=l246 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 820 3030 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3000 0 0 {name=MB1_CP L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 2 * $::ring_osc(bank_units)])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=l250 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1020 3030 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3000 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MB2_INN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l253 sig_type=std_logic lab=OB2}
C {lab_pin.sym} -20 3200 0 0 {name=l254 sig_type=std_logic lab=OSC[2]}
C {lab_pin.sym} 20 3230 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=MB2_INP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3200 0 0 {name=l258 sig_type=std_logic lab=OSC[2]}
C {lab_pin.sym} 220 3230 0 1 {name=l259 sig_type=std_logic lab=OB2}
C {lab_pin.sym} 220 3200 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MB2_TGN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l261 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 3200 0 0 {name=l262 sig_type=std_logic lab=OB2}
C {lab_pin.sym} 420 3230 0 1 {name=l263 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 420 3200 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=MB2_TGP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3170 0 1 {name=l265 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 580 3200 0 0 {name=l266 sig_type=std_logic lab=OSC[2]}
C {lab_pin.sym} 620 3230 0 1 {name=l267 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 3200 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MB2_CN L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 4 * $::ring_osc(bank_units)])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3200 0 0 {name=l270 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 820 3230 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3200 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MB2_CP L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 4 * $::ring_osc(bank_units)])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3200 0 0 {name=l274 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 1020 3230 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3200 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MB3_INN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l277 sig_type=std_logic lab=OB3}
C {lab_pin.sym} -20 3400 0 0 {name=l278 sig_type=std_logic lab=OSC[3]}
C {lab_pin.sym} 20 3430 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=MB3_INP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3400 0 0 {name=l282 sig_type=std_logic lab=OSC[3]}
C {lab_pin.sym} 220 3430 0 1 {name=l283 sig_type=std_logic lab=OB3}
C {lab_pin.sym} 220 3400 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MB3_TGN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l285 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 3400 0 0 {name=l286 sig_type=std_logic lab=OB3}
C {lab_pin.sym} 420 3430 0 1 {name=l287 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 420 3400 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3400 0 0 {name=MB3_TGP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l289 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 580 3400 0 0 {name=l290 sig_type=std_logic lab=OSC[3]}
C {lab_pin.sym} 620 3430 0 1 {name=l291 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 3400 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3400 0 0 {name=MB3_CN L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 8 * $::ring_osc(bank_units)])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3370 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3400 0 0 {name=l294 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 820 3430 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3400 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MB3_CP L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 8 * $::ring_osc(bank_units)])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3400 0 0 {name=l298 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 1020 3430 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3400 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MB4_INN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l301 sig_type=std_logic lab=OB4}
C {lab_pin.sym} -20 3600 0 0 {name=l302 sig_type=std_logic lab=OSC[4]}
C {lab_pin.sym} 20 3630 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3600 0 0 {name=MB4_INP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3570 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3600 0 0 {name=l306 sig_type=std_logic lab=OSC[4]}
C {lab_pin.sym} 220 3630 0 1 {name=l307 sig_type=std_logic lab=OB4}
C {lab_pin.sym} 220 3600 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MB4_TGN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l309 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 3600 0 0 {name=l310 sig_type=std_logic lab=OB4}
C {lab_pin.sym} 420 3630 0 1 {name=l311 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 420 3600 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MB4_TGP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l313 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 580 3600 0 0 {name=l314 sig_type=std_logic lab=OSC[4]}
C {lab_pin.sym} 620 3630 0 1 {name=l315 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 3600 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MB4_CN L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 16 * $::ring_osc(bank_units)])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3600 0 0 {name=l318 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 820 3630 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3600 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3600 0 0 {name=MB4_CP L="tcleval($::ring_osc(bank_l))" W="tcleval($::ring_osc(bank_w))" nf=1 mult="tcleval([expr 16 * $::ring_osc(bank_units)])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3600 0 0 {name=l322 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 1020 3630 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3600 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MBF0_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(buffer_first))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3800 0 0 {name=l326 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 20 3830 0 1 {name=l327 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 20 3800 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 3800 0 0 {name=MBF0_SWP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3770 0 1 {name=l329 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 180 3800 0 0 {name=l330 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 3830 0 1 {name=l331 sig_type=std_logic lab=O0}
C {lab_pin.sym} 220 3800 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3800 0 0 {name=MBF0_SWN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3770 0 1 {name=l333 sig_type=std_logic lab=O0}
C {lab_pin.sym} 380 3800 0 0 {name=l334 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 3830 0 1 {name=l335 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 420 3800 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3800 0 0 {name=MBF0_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval($::ring_osc(buffer_first))" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3770 0 1 {name=l337 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 580 3800 0 0 {name=l338 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 620 3830 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3800 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MBF1_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval([expr $::ring_osc(buffer_first) * $::ring_osc(buffer_ratio)])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=l342 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 20 4030 0 1 {name=l343 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 20 4000 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4000 0 0 {name=MBF1_SWP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3970 0 1 {name=l345 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 180 4000 0 0 {name=l346 sig_type=std_logic lab=O0}
C {lab_pin.sym} 220 4030 0 1 {name=l347 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 4000 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 4000 0 0 {name=MBF1_SWN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l349 sig_type=std_logic lab=O1}
C {lab_pin.sym} 380 4000 0 0 {name=l350 sig_type=std_logic lab=O0}
C {lab_pin.sym} 420 4030 0 1 {name=l351 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 420 4000 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 4000 0 0 {name=MBF1_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval([expr $::ring_osc(buffer_first) * $::ring_osc(buffer_ratio)])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3970 0 1 {name=l353 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 580 4000 0 0 {name=l354 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 620 4030 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 4000 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MBF2_STP L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval([expr $::ring_osc(buffer_first) * $::ring_osc(buffer_ratio) ** 2])" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4200 0 0 {name=l358 sig_type=std_logic lab=PBS}
C {lab_pin.sym} 20 4230 0 1 {name=l359 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 20 4200 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 4200 0 0 {name=MBF2_SWP L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4170 0 1 {name=l361 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 180 4200 0 0 {name=l362 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 4230 0 1 {name=l363 sig_type=std_logic lab=O2}
C {lab_pin.sym} 220 4200 0 1 {name=l364 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 4200 0 0 {name=MBF2_SWN L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=l365 sig_type=std_logic lab=O2}
C {lab_pin.sym} 380 4200 0 0 {name=l366 sig_type=std_logic lab=O1}
C {lab_pin.sym} 420 4230 0 1 {name=l367 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 420 4200 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 4200 0 0 {name=MBF2_STN L="tcleval($::ring_osc(bias_l))" W="tcleval($::ring_osc(bias_w))" nf=1 mult="tcleval([expr $::ring_osc(buffer_first) * $::ring_osc(buffer_ratio) ** 2])" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 1 {name=l369 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 580 4200 0 0 {name=l370 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 620 4230 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 4200 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 4400 0 0 {name=MOUT_N L="tcleval($::ring_osc(n_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l373 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 4400 0 0 {name=l374 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 4430 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4400 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 4400 0 0 {name=MOUT_P L="tcleval($::ring_osc(p_l))" W="tcleval($::ring_osc(logic_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4370 0 1 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 4400 0 0 {name=l378 sig_type=std_logic lab=O2}
C {lab_pin.sym} 220 4430 0 1 {name=l379 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 4400 0 1 {name=l380 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=OSC[4]}
C {ipin.sym} -400 80 0 0 {name=p3 lab=OSC[3]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OSC[2]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=OSC[1]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=OSC[0]}
C {opin.sym} -400 240 0 0 {name=p7 lab=CLK}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
