v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/bias.py} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vin}
C {opin.sym} -200 -60 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -20 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 20 0 0 {name=p4 lab=vbc}
C {iopin.sym} -200 60 0 0 {name=p5 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_N1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {mirror unit} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M_N2 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=degen}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {eight units, low loop gain} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R_B W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=degen}
C {lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {sets 2.5 ua} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M_P1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=vin}
T {mirror unit} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M_P2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l16 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} -20 200 0 1 {name=l17 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 20 170 0 0 {name=l18 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=vin}
T {mirror unit} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C_NI model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l20 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 420 230 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {rolls off loop noise, more slows the start} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=C_PI model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l22 sig_type=std_logic lab=vin}
C {lab_pin.sym} 840 230 0 0 {name=l23 sig_type=std_logic lab=pdiode}
T {rolls off loop noise, more slows the start} 910 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=M_P4 W=4 L=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l24 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 1240 200 0 1 {name=l25 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1280 170 0 0 {name=l26 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=vin}
T {mirror units} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_N4 W=4 L=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l28 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -20 400 0 1 {name=l29 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 20 430 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {mirror units} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=R_FN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 370 0 0 {name=l32 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} 420 430 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 400 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {filter, 31 kohm, its own noise stays below that it removes} 490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C_FN model=cap_mim_m3_1 W=30 L=30 MF=120 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 430 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {filter} 910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=M_N5 W=4 L=4 nf=1 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l37 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 1240 400 0 1 {name=l38 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1280 430 0 0 {name=l39 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1280 400 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {copies of m_n2, degenerated for low noise} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R_D1 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=copy}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 600 0 1 {name=l43 sig_type=std_logic lab=gnd}
T {copy of r_b} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 600 0 0 {name=R_D2 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l44 sig_type=std_logic lab=copy}
C {lab_pin.sym} 420 630 0 0 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 600 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {copy of r_b} 490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M_P5 W=4 L=4 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l47 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 820 600 0 1 {name=l48 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 860 570 0 0 {name=l49 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 600 0 0 {name=l50 sig_type=std_logic lab=vin}
T {four units to each 2.5 ua, the low density of m_b2} 910 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 600 0 0 {name=R_FP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 570 0 0 {name=l51 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 1260 630 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 600 0 1 {name=l53 sig_type=std_logic lab=gnd}
T {filter, 21 kohm, its own noise stays below that it removes} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C_FP model=cap_mim_m3_1 W=30 L=30 MF=60 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l54 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 830 0 0 {name=l55 sig_type=std_logic lab=vbp}
T {filter to vin} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=M_P6 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l56 sig_type=std_logic lab=half}
C {lab_pin.sym} 400 800 0 1 {name=l57 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 440 770 0 0 {name=l58 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 800 0 0 {name=l59 sig_type=std_logic lab=vin}
T {two units in series, half current} 490 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=M_P7 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l60 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 800 0 1 {name=l61 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 860 770 0 0 {name=l62 sig_type=std_logic lab=half}
C {lab_pin.sym} 860 800 0 0 {name=l63 sig_type=std_logic lab=vin}
T {two units in series, half current} 910 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=M_C W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l64 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1240 800 0 1 {name=l65 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1280 830 0 0 {name=l66 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 1280 800 0 0 {name=l67 sig_type=std_logic lab=gnd}
T {half m_cn unit, equal density} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R_C1 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l68 sig_type=std_logic lab=chain0}
C {lab_pin.sym} 0 1030 0 0 {name=l69 sig_type=std_logic lab=chain1}
C {lab_pin.sym} -20 1000 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 70 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1000 0 0 {name=R_C2 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 970 0 0 {name=l71 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 420 1030 0 0 {name=l72 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 400 1000 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 490 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1000 0 0 {name=R_C3 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 970 0 0 {name=l74 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 840 1030 0 0 {name=l75 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 820 1000 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 910 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=R_C4 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 970 0 0 {name=l77 sig_type=std_logic lab=chain3}
C {lab_pin.sym} 1260 1030 0 0 {name=l78 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 1240 1000 0 1 {name=l79 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 1330 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R_C5 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l80 sig_type=std_logic lab=chain4}
C {lab_pin.sym} 0 1230 0 0 {name=l81 sig_type=std_logic lab=chain5}
C {lab_pin.sym} -20 1200 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 70 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1200 0 0 {name=R_C6 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l83 sig_type=std_logic lab=chain5}
C {lab_pin.sym} 420 1230 0 0 {name=l84 sig_type=std_logic lab=chain6}
C {lab_pin.sym} 400 1200 0 1 {name=l85 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 490 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=R_C7 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1170 0 0 {name=l86 sig_type=std_logic lab=chain6}
C {lab_pin.sym} 840 1230 0 0 {name=l87 sig_type=std_logic lab=chain7}
C {lab_pin.sym} 820 1200 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 910 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1200 0 0 {name=R_C8 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l89 sig_type=std_logic lab=chain7}
C {lab_pin.sym} 1260 1230 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 1200 0 1 {name=l91 sig_type=std_logic lab=gnd}
T {copy of r_b, 0.4 v in all} 1330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M_S W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l92 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} -20 1400 0 1 {name=l93 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 1430 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1400 0 0 {name=l95 sig_type=std_logic lab=gnd}
T {kick} 70 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=M_SP W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l96 sig_type=std_logic lab=start}
C {lab_pin.sym} 400 1400 0 1 {name=l97 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 440 1370 0 0 {name=l98 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 1400 0 0 {name=l99 sig_type=std_logic lab=vin}
T {weak, tens of na, 0.42 um has a broken ss bin} 490 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=M_SN W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l100 sig_type=std_logic lab=start}
C {lab_pin.sym} 820 1400 0 1 {name=l101 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 860 1430 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1400 0 0 {name=l103 sig_type=std_logic lab=gnd}
T {mirror unit} 910 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1400 0 0 {name=C_S model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 0 {name=l104 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1260 1430 0 0 {name=l105 sig_type=std_logic lab=start}
T {0.45 pf against 0.12 pf of gates, start follows vin from 0 v} 1330 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M_K W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l106 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 1600 0 1 {name=l107 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 1630 0 0 {name=l108 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 20 1600 0 0 {name=l109 sig_type=std_logic lab=gnd}
T {follower, lifts ndiode to vin - vt so c_ni needs no start current} 70 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=M_TP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 0 {name=l110 sig_type=std_logic lab=startb}
C {lab_pin.sym} 400 1600 0 1 {name=l111 sig_type=std_logic lab=start}
C {lab_pin.sym} 440 1570 0 0 {name=l112 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 1600 0 0 {name=l113 sig_type=std_logic lab=vin}
T {inverter} 490 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M_TN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l114 sig_type=std_logic lab=startb}
C {lab_pin.sym} 820 1600 0 1 {name=l115 sig_type=std_logic lab=start}
C {lab_pin.sym} 860 1630 0 0 {name=l116 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1600 0 0 {name=l117 sig_type=std_logic lab=gnd}
T {inverter} 910 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=M_UN W=200 L=0.18 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 1600 0 1 {name=l119 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1280 1570 0 0 {name=l120 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 1600 0 0 {name=l121 sig_type=std_logic lab=vin}
T {keeps c_fn up with the ramp from 0.9 v at ss, 0.15 um leaks 80 na per 10 um at ff} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M_DV W=20 L=0.5 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1800 0 1 {name=l123 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 1830 0 0 {name=l124 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1800 0 0 {name=l125 sig_type=std_logic lab=gnd}
T {sinks the 18 ua that c_fp couples from the ramp} 70 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1800 0 0 {name=C_H model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l126 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 1830 0 0 {name=l127 sig_type=std_logic lab=hold}
T {1.8 pf, hold follows vin from 0 v} 490 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=M_HP W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1800 0 1 {name=l129 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 860 1770 0 0 {name=l130 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 1800 0 0 {name=l131 sig_type=std_logic lab=vin}
T {weak, tens of na, holds a slow ramp} 910 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=M_HE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 0 {name=l132 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1240 1800 0 1 {name=l133 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1280 1830 0 0 {name=l134 sig_type=std_logic lab=hold_source}
C {lab_pin.sym} 1280 1800 0 0 {name=l135 sig_type=std_logic lab=gnd}
T {counts from the loop start} 1330 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M_HN W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l136 sig_type=std_logic lab=hold_source}
C {lab_pin.sym} -20 2000 0 1 {name=l137 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 20 2030 0 0 {name=l138 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2000 0 0 {name=l139 sig_type=std_logic lab=gnd}
T {0.3 of a unit, releases 4 us after the loop starts at ss, tracks the boost} 70 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=M_HIP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2030 0 0 {name=l140 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 400 2000 0 1 {name=l141 sig_type=std_logic lab=hold}
C {lab_pin.sym} 440 1970 0 0 {name=l142 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 2000 0 0 {name=l143 sig_type=std_logic lab=vin}
T {inverter} 490 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2000 0 0 {name=M_HIN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l144 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 820 2000 0 1 {name=l145 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 2030 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2000 0 0 {name=l147 sig_type=std_logic lab=gnd}
T {inverter} 910 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2000 0 0 {name=M_HC W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 0 {name=l148 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1240 2000 0 1 {name=l149 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 2030 0 0 {name=l150 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 2000 0 0 {name=l151 sig_type=std_logic lab=gnd}
T {sinks the 1.25 ua of m_p7, m_cn off keeps the pass gate at vin} 1330 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M_OP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l152 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -20 2200 0 1 {name=l153 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 2170 0 0 {name=l154 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 2200 0 0 {name=l155 sig_type=std_logic lab=vin}
T {nor} 70 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2200 0 0 {name=M_OP2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2230 0 0 {name=l156 sig_type=std_logic lab=boost}
C {lab_pin.sym} 400 2200 0 1 {name=l157 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 440 2170 0 0 {name=l158 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 440 2200 0 0 {name=l159 sig_type=std_logic lab=vin}
T {nor} 490 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=M_ON1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l160 sig_type=std_logic lab=boost}
C {lab_pin.sym} 820 2200 0 1 {name=l161 sig_type=std_logic lab=start}
C {lab_pin.sym} 860 2230 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2200 0 0 {name=l163 sig_type=std_logic lab=gnd}
T {nor} 910 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=M_ON2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 0 {name=l164 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1240 2200 0 1 {name=l165 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1280 2230 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 2200 0 0 {name=l167 sig_type=std_logic lab=gnd}
T {nor} 1330 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M_BNF W=4 L=4 nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l168 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} -20 2400 0 1 {name=l169 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 20 2370 0 0 {name=l170 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 2400 0 0 {name=l171 sig_type=std_logic lab=vin}
T {copies of m_p4, twelve keep vbn within a few mv of the loop at ss} 70 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=M_BNE W=20 L=0.18 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l172 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} 400 2400 0 1 {name=l173 sig_type=std_logic lab=boost}
C {lab_pin.sym} 440 2430 0 0 {name=l174 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 2400 0 0 {name=l175 sig_type=std_logic lab=gnd}
T {switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff} 490 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=M_BN W=4 L=4 nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l176 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 820 2400 0 1 {name=l177 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 2430 0 0 {name=l178 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 2400 0 0 {name=l179 sig_type=std_logic lab=gnd}
T {copies of m_n4} 910 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2400 0 0 {name=M_BNS W=20 L=0.18 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=l180 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 2400 0 1 {name=l181 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1280 2430 0 0 {name=l182 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1280 2400 0 0 {name=l183 sig_type=std_logic lab=gnd}
T {switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff} 1330 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M_BPF W=4 L=4 nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l184 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} -20 2600 0 1 {name=l185 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 20 2630 0 0 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2600 0 0 {name=l187 sig_type=std_logic lab=gnd}
T {copies of m_n1} 70 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2600 0 0 {name=M_BPE W=20 L=0.18 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2570 0 0 {name=l188 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 2600 0 1 {name=l189 sig_type=std_logic lab=boost}
C {lab_pin.sym} 440 2630 0 0 {name=l190 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 440 2600 0 0 {name=l191 sig_type=std_logic lab=gnd}
T {switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff} 490 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2600 0 0 {name=M_BP W=4 L=4 nf=1 mult=48 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l192 sig_type=std_logic lab=psource}
C {lab_pin.sym} 820 2600 0 1 {name=l193 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 2570 0 0 {name=l194 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 2600 0 0 {name=l195 sig_type=std_logic lab=vin}
T {copies of m_p5, 48 keep vbp within a few mv of the loop at ss} 910 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2600 0 0 {name=M_BPS W=20 L=0.18 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l196 sig_type=std_logic lab=psource}
C {lab_pin.sym} 1240 2600 0 1 {name=l197 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1280 2630 0 0 {name=l198 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 2600 0 0 {name=l199 sig_type=std_logic lab=gnd}
T {switch, 60 ua at 50 mv at ss, 0.2 na of leakage at ff} 1330 2640 0 0 0.2 0.2 {}
