v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP0 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(logic_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN0 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP1 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(logic_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MN2 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l17 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 420 100 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MN4 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 70 0 1 {name=l25 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 740 100 0 0 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 780 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=MN5 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l141 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 900 100 0 0 {name=l142 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 940 130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -100 0 0 {name=MP2 L="tcleval($::phase_gen(nor_enb_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 -70 0 1 {name=l31 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 460 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 580 -100 0 0 {name=l34 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 -70 0 1 {name=l35 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 620 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=MP4 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l37 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 740 -100 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 780 -70 0 1 {name=l39 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 780 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 -100 0 0 {name=R1 L="tcleval([expr $::phase_gen(delay_l) * $::phase_gen(delay_segments)])" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -130 0 1 {name=l49 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1140 -70 0 1 {name=l50 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 1120 -100 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -100 0 0 {name=MP7 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(driver_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -100 0 0 {name=l64 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1560 -70 0 1 {name=l65 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1560 -100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MN7 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(driver_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 70 0 1 {name=l67 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1520 100 0 0 {name=l68 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 1560 130 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 100 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -100 0 0 {name=MP8 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(driver_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -130 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -100 0 0 {name=l72 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1760 -70 0 1 {name=l73 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1760 -100 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 100 0 0 {name=MN8 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(driver_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l75 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1720 100 0 0 {name=l76 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1760 130 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 100 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MN9 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l79 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1960 100 0 0 {name=l80 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2000 130 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 100 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2140 100 0 0 {name=MN10 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 70 0 1 {name=l83 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2120 100 0 0 {name=l84 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2160 130 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 100 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MN11 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l87 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2280 100 0 0 {name=l88 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2320 130 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 100 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2460 100 0 0 {name=MN12 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(logic_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 70 0 1 {name=l145 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2440 100 0 0 {name=l146 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 2480 130 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -100 0 0 {name=MP9 L="tcleval($::phase_gen(nor_enb_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -100 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2000 -70 0 1 {name=l93 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 2000 -100 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -100 0 0 {name=MP10 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -130 0 1 {name=l95 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 2120 -100 0 0 {name=l96 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2160 -70 0 1 {name=l97 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2160 -100 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MP11 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(nor_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l99 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2280 -100 0 0 {name=l100 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2320 -70 0 1 {name=l101 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 2320 -100 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2680 -100 0 0 {name=R2 L="tcleval([expr $::phase_gen(delay_l) * $::phase_gen(delay_segments)])" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -130 0 1 {name=l111 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 2680 -70 0 1 {name=l112 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 2660 -100 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -100 0 0 {name=MP14 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(driver_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -100 0 0 {name=l126 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 3100 -70 0 1 {name=l127 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 3100 -100 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3080 100 0 0 {name=MN14 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(driver_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 70 0 1 {name=l129 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 3060 100 0 0 {name=l130 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 3100 130 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 100 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -100 0 0 {name=MP15 L="tcleval($::phase_gen(p_l))" W="tcleval($::phase_gen(driver_p_w))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3260 -100 0 0 {name=l134 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 3300 -70 0 1 {name=l135 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 3300 -100 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3280 100 0 0 {name=MN15 L="tcleval($::phase_gen(n_l))" W="tcleval($::phase_gen(driver_n_w))" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 70 0 1 {name=l137 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 3260 100 0 0 {name=l138 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 3300 130 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {ipin.sym} 0 300 0 0 {name=p141 lab=CLK}
C {ipin.sym} 0 340 0 0 {name=p142 lab=EN}
C {opin.sym} 0 380 0 0 {name=p143 lab=PH1}
C {opin.sym} 0 420 0 0 {name=p144 lab=PH1B}
C {opin.sym} 0 460 0 0 {name=p145 lab=PH2}
C {opin.sym} 0 500 0 0 {name=p146 lab=PH2B}
C {iopin.sym} 0 540 0 0 {name=p147 lab=VDD}
C {iopin.sym} 0 580 0 0 {name=p148 lab=VSS}
