v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=vin}
C {opin.sym} 2980 2040 0 0 {name=p2 lab=vbn}
C {opin.sym} 2980 1900 0 0 {name=p3 lab=vbp}
C {opin.sym} 2980 1130 0 0 {name=p4 lab=vbc}
C {iopin.sym} -160 2240 0 1 {name=p5 lab=gnd}
N -160 0 2940 0 {lab=vin}
N -100 640 2940 640 {lab=gnd}
C {lab_pin.sym} -100 640 0 0 {name=l1 sig_type=std_logic lab=gnd}
N -100 800 2940 800 {lab=vin}
C {lab_pin.sym} -100 800 0 0 {name=l2 sig_type=std_logic lab=vin}
N -100 1440 2940 1440 {lab=gnd}
C {lab_pin.sym} -100 1440 0 0 {name=l3 sig_type=std_logic lab=gnd}
N -100 1600 2940 1600 {lab=vin}
C {lab_pin.sym} -100 1600 0 0 {name=l4 sig_type=std_logic lab=vin}
N -160 2240 2940 2240 {lab=gnd}
T {start-up} 0 -70 0 0 0.4 0.4 {}
B 4 -80 -100 1045 600 {dash=8 fill=false}
C {sky130_fd_pr/pfet3_01v8.sym} 80 130 0 0 {name=M_SP W=0.5 L=20 body=vin nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
N 100 0 100 100 {lab=vin}
N 100 160 100 240 {lab=start}
N 100 240 100 330 {lab=start}
N 60 130 40 130 {lab=ndiode}
N 40 130 40 240 {lab=ndiode}
N 40 240 40 360 {lab=ndiode}
N 40 360 60 360 {lab=ndiode}
N 0 240 40 240 {lab=ndiode}
C {lab_pin.sym} 0 240 0 0 {name=l5 sig_type=std_logic lab=ndiode}
T {weak, tens of na,
0.42 um has a
broken ss bin} 110 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 360 0 0 {name=M_SN W=2 L=4 body=gnd nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 100 390 100 640 {lab=gnd}
T {half a unit, so start still
kicks a loop that a brown-out
left half on at ff} 110 395 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 130 0 0 {name=C_S model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 320 0 320 100 {lab=vin}
N 320 160 320 240 {lab=start}
N 100 240 320 240 {lab=start}
N 320 240 560 240 {lab=start}
C {lab_wire.sym} 460 240 0 0 {name=l6 sig_type=std_logic lab=start}
T {0.45 pf against 0.12 pf
of gates, so start
follows vin from 0 v} 335 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 130 0 0 {name=M_K W=1 L=1 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 640 0 640 100 {lab=vin}
N 560 240 560 130 {lab=start}
N 560 130 600 130 {lab=start}
N 640 160 640 190 {lab=ndiode}
N 640 190 680 190 {lab=ndiode}
C {lab_pin.sym} 680 190 0 1 {name=l7 sig_type=std_logic lab=ndiode}
T {follower, lifts ndiode
to vin - vt, so c_ni
needs no start current} 650 25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 360 0 0 {name=M_S W=1 L=1 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 560 240 580 240 {lab=start}
N 580 240 580 360 {lab=start}
N 580 360 600 360 {lab=start}
N 640 330 640 290 {lab=pdiode}
N 640 290 680 290 {lab=pdiode}
C {lab_pin.sym} 680 290 0 1 {name=l8 sig_type=std_logic lab=pdiode}
N 640 390 640 640 {lab=gnd}
T {kick} 650 395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 130 0 0 {name=M_TP W=1 L=0.5 body=vin nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 360 0 0 {name=M_TN W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 580 240 840 240 {lab=start}
N 860 130 840 130 {lab=start}
N 840 130 840 240 {lab=start}
N 840 240 840 360 {lab=start}
N 840 360 860 360 {lab=start}
N 900 0 900 100 {lab=vin}
N 900 160 900 240 {lab=startb}
N 900 240 900 330 {lab=startb}
N 900 390 900 640 {lab=gnd}
N 900 240 960 240 {lab=startb}
C {lab_pin.sym} 960 240 0 1 {name=l9 sig_type=std_logic lab=startb}
T {inverter} 910 165 0 0 0.25 0.25 {}
T {inverter} 910 395 0 0 0.25 0.25 {}
T {beta multiplier} 1140 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 130 0 1 {name=M_P1 W=4 L=4 body=vin nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1440 130 0 0 {name=M_P2 W=4 L=4 body=vin nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 1280 0 1280 100 {lab=vin}
N 1460 0 1460 100 {lab=vin}
N 1320 130 1370 130 {lab=pdiode}
N 1370 130 1420 130 {lab=pdiode}
N 1370 130 1370 200 {lab=pdiode}
N 1370 200 1460 200 {lab=pdiode}
N 1460 160 1460 200 {lab=pdiode}
N 1460 200 1460 230 {lab=pdiode}
N 1460 230 1460 330 {lab=pdiode}
T {low-vt mirror unit,
runs at 1.2 v} 1260 170 0 1 0.25 0.25 {}
T {low-vt mirror unit,
runs at 1.2 v} 1470 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 360 0 1 {name=M_N1 W=4 L=4 body=gnd nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 360 0 0 {name=M_N2 W=4 L=4 body=gnd nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 1320 360 1370 360 {lab=ndiode}
N 1370 360 1420 360 {lab=ndiode}
N 1370 360 1370 290 {lab=ndiode}
N 1370 290 1280 290 {lab=ndiode}
N 1280 160 1280 260 {lab=ndiode}
N 1280 260 1280 290 {lab=ndiode}
N 1280 290 1280 330 {lab=ndiode}
N 1280 390 1280 640 {lab=gnd}
T {mirror unit} 1260 395 0 1 0.25 0.25 {}
T {eight units,
low loop gain} 1470 393 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 440 0 0 {name=C_NI model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1160 260 1280 260 {lab=ndiode}
N 1160 260 1160 410 {lab=ndiode}
N 1160 470 1160 640 {lab=gnd}
C {lab_wire.sym} 1270 260 0 0 {name=l10 sig_type=std_logic lab=ndiode}
T {rolls off
loop noise,
more slows
the start} 1140 480 0 1 0.25 0.25 {}
N 1460 390 1460 420 {lab=degen}
N 1460 420 1460 440 {lab=degen}
C {lab_pin.sym} 1460 420 0 0 {name=l11 sig_type=std_logic lab=degen}
C {sky130_fd_pr/res_high_po.sym} 1460 470 0 0 {name=R_B W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 470 0 0 {name=l12 sig_type=std_logic lab=gnd}
N 1460 500 1460 640 {lab=gnd}
T {sets 2.5 ua} 1475 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 140 0 0 {name=C_PI model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 1640 0 1640 110 {lab=vin}
N 1640 170 1640 230 {lab=pdiode}
N 1460 230 1640 230 {lab=pdiode}
C {lab_wire.sym} 1540 230 0 0 {name=l13 sig_type=std_logic lab=pdiode}
T {rolls off loop noise,
more slows the start} 1655 30 0 0 0.25 0.25 {}
T {vbn output} 1880 -70 0 0 0.4 0.4 {}
N 1640 230 1900 230 {lab=pdiode}
N 1900 230 1900 130 {lab=pdiode}
N 1900 130 1940 130 {lab=pdiode}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 130 0 0 {name=M_P4 W=4 L=4 body=vin nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 1980 0 1980 100 {lab=vin}
N 1980 160 1980 260 {lab=nmirror}
N 1980 260 1980 340 {lab=nmirror}
N 1980 340 1980 370 {lab=nmirror}
T {low-vt mirror units} 1990 165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 400 0 0 {name=M_N4 W=4 L=4 body=gnd nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 1940 400 1920 400 {lab=nmirror}
N 1920 400 1920 340 {lab=nmirror}
N 1920 340 1980 340 {lab=nmirror}
N 1980 430 1980 640 {lab=gnd}
T {mirror units} 1990 440 0 0 0.25 0.25 {}
N 1980 260 2100 260 {lab=nmirror}
C {lab_wire.sym} 2090 260 0 0 {name=l14 sig_type=std_logic lab=nmirror}
N 2100 260 2100 290 {lab=nmirror}
C {sky130_fd_pr/res_high_po.sym} 2100 320 0 0 {name=R_FN W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 320 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {filter, 31 kohm,
its noise stays below
what it removes} 2115 345 0 0 0.25 0.25 {}
N 2100 350 2100 420 {lab=nfilter}
N 2100 420 2300 420 {lab=nfilter}
C {lab_wire.sym} 2200 420 0 0 {name=l69 sig_type=std_logic lab=nfilter}
C {sky130_fd_pr/nfet3_01v8.sym} 2330 400 1 0 {name=M_IN W=4 L=0.5 body=gnd nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 2330 360 2330 380 {lab=vin}
N 2330 360 2350 360 {lab=vin}
C {lab_pin.sym} 2350 360 0 1 {name=l70 sig_type=std_logic lab=vin}
T {gate on vin, 1 to 4 kohm
at rest, over 0.5 mohm at
1.2 v, so c_fn holds
through a dip} 2120 440 0 0 0.25 0.25 {}
N 2360 420 2420 420 {lab=vbn}
N 2420 420 2420 450 {lab=vbn}
N 2420 420 2480 420 {lab=vbn}
C {lab_pin.sym} 2480 420 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 480 0 0 {name=C_FN model=cap_mim_m3_1 W=30 L=30 MF=120 spiceprefix=X}
N 2420 510 2420 640 {lab=gnd}
T {filter} 2435 515 0 0 0.25 0.25 {}
T {vbp output} 0 690 0 0 0.4 0.4 {}
T {headroom} 2600 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2680 130 0 0 {name=M_RH W=0.5 L=8 body=vin nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
N 2700 0 2700 100 {lab=vin}
N 2660 130 2640 130 {lab=gnd}
C {lab_pin.sym} 2640 130 0 0 {name=l84 sig_type=std_logic lab=gnd}
N 2700 160 2700 240 {lab=headroom}
N 2700 240 2700 330 {lab=headroom}
N 2700 240 2760 240 {lab=headroom}
C {lab_pin.sym} 2760 240 0 1 {name=l85 sig_type=std_logic lab=headroom}
T {0.5/8 with its gate on gnd
outruns the sink above about
1.4 v of vin at every corner} 2710 35 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 360 0 0 {name=M_RS W=1 L=4 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 2660 360 2640 360 {lab=ndiode}
C {lab_pin.sym} 2640 360 0 0 {name=l86 sig_type=std_logic lab=ndiode}
N 2700 390 2700 640 {lab=gnd}
T {quarter unit, 0.6 ua} 2710 395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 930 0 0 {name=M_P5 W=4 L=4 body=vin nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 120 800 120 900 {lab=vin}
N 80 930 80 1000 {lab=pmirror}
N 80 1000 120 1000 {lab=pmirror}
N 120 960 120 1000 {lab=pmirror}
N 120 1000 120 1060 {lab=pmirror}
N 120 1060 120 1130 {lab=pmirror}
T {four units to each 2.5 ua,
the low density of m_b2} 130 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1160 0 0 {name=M_N5 W=4 L=4 body=gnd nf=1 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 40 1160 80 1160 {lab=ndiode}
C {lab_pin.sym} 40 1160 0 0 {name=l17 sig_type=std_logic lab=ndiode}
T {copies of m_n2,
degenerated for low noise} 130 1195 0 0 0.25 0.25 {}
N 120 1060 240 1060 {lab=pmirror}
C {lab_wire.sym} 230 1060 0 0 {name=l18 sig_type=std_logic lab=pmirror}
N 240 1060 240 1090 {lab=pmirror}
C {sky130_fd_pr/res_high_po.sym} 240 1120 0 0 {name=R_FP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1120 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {filter, 21 kohm,
its noise stays below
what it removes} 255 995 0 0 0.25 0.25 {}
N 240 1150 240 1170 {lab=pfilter}
N 240 1170 450 1170 {lab=pfilter}
C {lab_wire.sym} 330 1170 0 0 {name=l71 sig_type=std_logic lab=pfilter}
C {sky130_fd_pr/nfet3_01v8.sym} 480 1150 1 0 {name=M_IP W=4 L=0.5 body=gnd nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 510 1170 600 1170 {lab=vbp}
N 480 1110 480 1130 {lab=headroom}
N 480 1110 500 1110 {lab=headroom}
C {lab_pin.sym} 500 1110 0 1 {name=l72 sig_type=std_logic lab=headroom}
T {gate on headroom,
1.3 kohm at rest,
open in a dip} 345 1195 0 0 0.25 0.25 {}
N 600 1170 680 1170 {lab=vbp}
C {lab_pin.sym} 680 1170 0 1 {name=l20 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=C_FP model=cap_mim_m3_1 W=30 L=30 MF=60 spiceprefix=X}
N 600 800 600 930 {lab=vin}
N 600 990 600 1170 {lab=vbp}
T {filter to vin} 615 995 0 0 0.25 0.25 {}
N 120 1190 120 1260 {lab=copy}
N 120 1260 120 1290 {lab=copy}
N 120 1260 340 1260 {lab=copy}
N 340 1260 340 1290 {lab=copy}
C {lab_wire.sym} 200 1260 0 0 {name=l21 sig_type=std_logic lab=copy}
C {sky130_fd_pr/res_high_po.sym} 120 1320 0 0 {name=R_D1 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1320 0 0 {name=l22 sig_type=std_logic lab=gnd}
N 120 1350 120 1440 {lab=gnd}
T {copy of r_b} 135 1355 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 340 1320 0 0 {name=R_D2 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1320 0 0 {name=l23 sig_type=std_logic lab=gnd}
N 340 1350 340 1440 {lab=gnd}
T {copy of r_b} 355 1355 0 0 0.25 0.25 {}
T {hold timer} 820 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 930 0 0 {name=M_HP W=0.5 L=20 body=vin nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
N 960 800 960 900 {lab=vin}
N 880 930 920 930 {lab=ndiode}
C {lab_pin.sym} 880 930 0 0 {name=l24 sig_type=std_logic lab=ndiode}
N 960 960 960 1040 {lab=hold}
N 960 1040 960 1100 {lab=hold}
T {weak, tens of na,
holds a slow ramp} 970 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1130 0 0 {name=M_HE W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 880 1130 920 1130 {lab=startb}
C {lab_pin.sym} 880 1130 0 0 {name=l25 sig_type=std_logic lab=startb}
N 960 1160 960 1200 {lab=hold_source}
N 960 1200 960 1240 {lab=hold_source}
C {lab_pin.sym} 960 1200 0 0 {name=l26 sig_type=std_logic lab=hold_source}
T {counts from
the loop start} 970 1163 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1270 0 0 {name=M_HN W=1.2 L=4 body=gnd nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 model=nfet_01v8 spiceprefix=X}
N 880 1270 920 1270 {lab=ndiode}
C {lab_pin.sym} 880 1270 0 0 {name=l27 sig_type=std_logic lab=ndiode}
N 960 1300 960 1370 {lab=hold_tail}
C {lab_wire.sym} 960 1330 0 0 {name=l62 sig_type=std_logic lab=hold_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1400 0 0 {name=M_HV W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 960 1430 960 1440 {lab=gnd}
N 720 1310 800 1310 {lab=settled}
N 800 1310 800 1400 {lab=settled}
N 800 1400 920 1400 {lab=settled}
C {lab_wire.sym} 860 1400 0 0 {name=l63 sig_type=std_logic lab=settled}
T {passes only once vbn
has settled} 1060 1395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 1250 0 0 {name=M_VP W=4 L=4 body=vin nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 720 1200 720 1220 {lab=vin}
C {lab_pin.sym} 720 1200 0 1 {name=l64 sig_type=std_logic lab=vin}
N 680 1250 660 1250 {lab=pdiode}
C {lab_pin.sym} 660 1250 0 0 {name=l65 sig_type=std_logic lab=pdiode}
N 720 1280 720 1310 {lab=settled}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1340 0 0 {name=M_VN W=3 L=4 body=gnd nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 model=nfet_01v8 spiceprefix=X}
N 680 1340 660 1340 {lab=vbn}
C {lab_pin.sym} 660 1340 0 0 {name=l66 sig_type=std_logic lab=vbn}
N 720 1370 720 1380 {lab=settled_tail}
C {lab_wire.sym} 720 1375 0 0 {name=l82 sig_type=std_logic lab=settled_tail}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1410 0 0 {name=M_VS W=2 L=0.5 body=gnd nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 680 1410 660 1410 {lab=hold}
C {lab_pin.sym} 660 1410 0 0 {name=l73 sig_type=std_logic lab=hold}
T {opens the comparator after the release,
2/0.5 passes its 1.9 ua with hold at 0.75 v} 730 1445 0 0 0.25 0.25 {}
T {low-vt mirror unit} 540 1215 0 0 0.25 0.25 {}
T {0.75 of a unit, so settled
stays low until vbn is
within about 20 mv} 480 1375 0 0 0.25 0.25 {}
T {0.3 of a unit,
releases 4 us after
loop start at ss,
tracks the boost} 970 1305 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 930 0 0 {name=C_H model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1200 800 1200 900 {lab=vin}
N 1200 960 1200 1040 {lab=hold}
N 960 1040 1160 1040 {lab=hold}
N 1160 1040 1200 1040 {lab=hold}
N 1200 1040 1520 1040 {lab=hold}
C {lab_wire.sym} 1300 1040 0 0 {name=l28 sig_type=std_logic lab=hold}
T {1.8 pf, hold
follows vin
from 0 v} 1215 965 0 0 0.25 0.25 {}
N 1160 1040 1160 1200 {lab=hold}
N 1160 1200 1200 1200 {lab=hold}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 1200 0 0 {name=M_HC W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1240 1170 1240 1120 {lab=vbc}
N 1240 1120 1300 1120 {lab=vbc}
C {lab_pin.sym} 1300 1120 0 1 {name=l29 sig_type=std_logic lab=vbc}
N 1240 1230 1240 1440 {lab=gnd}
T {sinks the 1.25 ua of m_p7,
m_cn off holds the pass
gate at vin} 1250 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 930 0 0 {name=M_HIP W=1 L=0.5 body=vin nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 1150 0 0 {name=M_HIN W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1580 800 1580 900 {lab=vin}
N 1540 930 1520 930 {lab=hold}
N 1520 930 1520 1040 {lab=hold}
N 1520 1040 1520 1150 {lab=hold}
N 1520 1150 1540 1150 {lab=hold}
N 1580 960 1580 1040 {lab=holdb}
N 1580 1040 1580 1120 {lab=holdb}
N 1580 1040 1640 1040 {lab=holdb}
C {opin.sym} 1640 1040 0 0 {name=p6 lab=holdb}
N 1580 1180 1580 1440 {lab=gnd}
T {inverter} 1590 965 0 0 0.25 0.25 {}
T {inverter} 1590 1185 0 0 0.25 0.25 {}
T {vbc replica} 1800 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2480 900 0 0 {name=M_CL W=1 L=1 body=vin nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt spiceprefix=X}
N 2500 840 2500 870 {lab=vbc}
N 2500 840 2530 840 {lab=vbc}
C {lab_pin.sym} 2530 840 0 1 {name=l76 sig_type=std_logic lab=vbc}
N 2460 900 2440 900 {lab=headroom}
C {lab_pin.sym} 2440 900 0 0 {name=l77 sig_type=std_logic lab=headroom}
T {low vt, conducts only
while headroom is low} 2620 880 0 0 0.25 0.25 {}
N 2500 930 2500 960 {lab=vbc_steal}
C {lab_wire.sym} 2500 945 0 0 {name=l83 sig_type=std_logic lab=vbc_steal}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 990 0 0 {name=M_CS W=1 L=8 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 2460 990 2440 990 {lab=ndiode}
C {lab_pin.sym} 2440 990 0 0 {name=l78 sig_type=std_logic lab=ndiode}
N 2500 1020 2500 1040 {lab=gnd}
C {lab_pin.sym} 2500 1040 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {an eighth of a unit takes a
quarter of the replica current,
so vbc sags to about 0.9 v
and m_cn lets the pass
gate rise in dropout} 2620 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 930 0 0 {name=M_P6 W=4 L=4 body=vin nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 1060 0 0 {name=M_P7 W=4 L=4 body=vin nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 1920 800 1920 900 {lab=vin}
N 1920 960 1920 1000 {lab=half}
N 1920 1000 1920 1030 {lab=half}
C {lab_pin.sym} 1920 1000 0 1 {name=l31 sig_type=std_logic lab=half}
N 1880 930 1860 930 {lab=pdiode}
N 1860 930 1860 1000 {lab=pdiode}
N 1860 1000 1860 1060 {lab=pdiode}
N 1860 1060 1880 1060 {lab=pdiode}
N 1820 1000 1860 1000 {lab=pdiode}
C {lab_pin.sym} 1820 1000 0 0 {name=l32 sig_type=std_logic lab=pdiode}
T {two low-vt units in series,
half current} 2030 905 0 0 0.25 0.25 {}
T {two low-vt units in series,
half current} 2030 1035 0 0 0.25 0.25 {}
N 1920 1090 1920 1130 {lab=vbc}
N 1920 1130 1920 1170 {lab=vbc}
N 1920 1170 1920 1200 {lab=vbc}
N 1920 1130 2700 1130 {lab=vbc}
N 2700 1130 2980 1130 {lab=vbc}
C {sky130_fd_pr/res_high_po.sym} 2700 1160 0 0 {name=R_FC W=0.35 L=97 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 1160 0 0 {name=l67 sig_type=std_logic lab=gnd}
N 2700 1190 2700 1210 {lab=vbc_shunt}
C {lab_wire.sym} 2700 1200 0 0 {name=l68 sig_type=std_logic lab=vbc_shunt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1240 0 0 {name=C_FC model=cap_mim_m3_1 W=30 L=15 MF=1 spiceprefix=X}
N 2700 1270 2700 1290 {lab=gnd}
C {lab_pin.sym} 2700 1290 0 0 {name=l61 sig_type=std_logic lab=gnd}
T {89 kohm, so vbc still floats on
the gate of m_cn near the crossover,
which holds 50 deg at ss} 2820 1142 0 0 0.25 0.25 {}
T {0.9 pf, with r_fc a shunt that
takes the replica chain's noise
off vbc near 3 mhz} 2820 1215 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 1230 0 1 {name=M_C W=2.5 L=0.5 body=gnd nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 model=nfet_01v8 spiceprefix=X}
N 1960 1230 1960 1170 {lab=vbc}
N 1960 1170 1920 1170 {lab=vbc}
T {half m_cn unit,
equal density} 1980 1150 0 0 0.25 0.25 {}
N 1920 1260 1920 1330 {lab=chain0}
N 1920 1330 1970 1330 {lab=chain0}
C {lab_pin.sym} 1920 1300 0 0 {name=l33 sig_type=std_logic lab=chain0}
T {r_c1 to r_c8, copies of r_b,
0.4 v in all} 2250 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1330 3 0 {name=R_C1 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2000 1350 2000 1440 {lab=gnd}
N 2030 1330 2090 1330 {lab=chain1}
C {lab_wire.sym} 2080 1330 0 0 {name=l34 sig_type=std_logic lab=chain1}
C {sky130_fd_pr/res_high_po.sym} 2120 1330 3 0 {name=R_C2 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2120 1350 2120 1440 {lab=gnd}
N 2150 1330 2210 1330 {lab=chain2}
C {lab_wire.sym} 2200 1330 0 0 {name=l35 sig_type=std_logic lab=chain2}
C {sky130_fd_pr/res_high_po.sym} 2240 1330 3 0 {name=R_C3 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2240 1350 2240 1440 {lab=gnd}
N 2270 1330 2330 1330 {lab=chain3}
C {lab_wire.sym} 2320 1330 0 0 {name=l36 sig_type=std_logic lab=chain3}
C {sky130_fd_pr/res_high_po.sym} 2360 1330 3 0 {name=R_C4 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2360 1350 2360 1440 {lab=gnd}
N 2390 1330 2450 1330 {lab=chain4}
C {lab_wire.sym} 2440 1330 0 0 {name=l37 sig_type=std_logic lab=chain4}
C {sky130_fd_pr/res_high_po.sym} 2480 1330 3 0 {name=R_C5 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2480 1350 2480 1440 {lab=gnd}
N 2510 1330 2570 1330 {lab=chain5}
C {lab_wire.sym} 2560 1330 0 0 {name=l38 sig_type=std_logic lab=chain5}
C {sky130_fd_pr/res_high_po.sym} 2600 1330 3 0 {name=R_C6 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2600 1350 2600 1440 {lab=gnd}
N 2630 1330 2690 1330 {lab=chain6}
C {lab_wire.sym} 2680 1330 0 0 {name=l39 sig_type=std_logic lab=chain6}
C {sky130_fd_pr/res_high_po.sym} 2720 1330 3 0 {name=R_C7 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2720 1350 2720 1440 {lab=gnd}
N 2750 1330 2810 1330 {lab=chain7}
C {lab_wire.sym} 2800 1330 0 0 {name=l40 sig_type=std_logic lab=chain7}
C {sky130_fd_pr/res_high_po.sym} 2840 1330 3 0 {name=R_C8 W=0.35 L=37.6 model=res_high_po spiceprefix=X mult=1}
N 2840 1350 2840 1440 {lab=gnd}
N 2870 1330 2900 1330 {lab=gnd}
N 2900 1330 2900 1440 {lab=gnd}
T {line preset} 0 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1730 0 0 {name=M_UN W=200 L=0.18 body=vin nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 model=pfet_01v8 spiceprefix=X}
N 120 1600 120 1700 {lab=vin}
N 40 1730 80 1730 {lab=startb}
C {lab_pin.sym} 40 1730 0 0 {name=l41 sig_type=std_logic lab=startb}
N 120 1760 120 1800 {lab=vbn}
N 120 1800 180 1800 {lab=vbn}
C {lab_pin.sym} 180 1800 0 1 {name=l42 sig_type=std_logic lab=vbn}
T {keeps c_fn up with the ramp
from 0.9 v at ss, 0.15 um
leaks 80 na per 10 um at ff} 250 1705 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1960 0 0 {name=M_DV W=20 L=0.5 body=gnd nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
N 120 1930 120 1880 {lab=vbp}
N 120 1880 180 1880 {lab=vbp}
C {lab_pin.sym} 180 1880 0 1 {name=l43 sig_type=std_logic lab=vbp}
N 40 1960 80 1960 {lab=start}
C {lab_pin.sym} 40 1960 0 0 {name=l44 sig_type=std_logic lab=start}
N 120 1990 120 2240 {lab=gnd}
T {sinks the 18 ua that c_fp
couples from the ramp} 250 1930 0 0 0.25 0.25 {}
T {boost nor} 600 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8.sym} 720 1730 0 0 {name=M_OP1 W=2 L=0.5 body=vin nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
N 740 1600 740 1700 {lab=vin}
N 660 1730 700 1730 {lab=start}
C {lab_pin.sym} 660 1730 0 0 {name=l45 sig_type=std_logic lab=start}
N 740 1760 740 1790 {lab=nor_mid}
N 740 1790 740 1820 {lab=nor_mid}
C {lab_pin.sym} 740 1790 0 1 {name=l46 sig_type=std_logic lab=nor_mid}
T {nor} 850 1715 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 720 1850 0 0 {name=M_OP2 W=2 L=0.5 body=vin nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
N 660 1850 700 1850 {lab=holdb}
N 660 1850 660 1950 {lab=holdb}
N 660 1950 660 2060 {lab=holdb}
N 660 2060 700 2060 {lab=holdb}
N 620 1950 660 1950 {lab=holdb}
C {lab_pin.sym} 620 1950 0 0 {name=l47 sig_type=std_logic lab=holdb}
T {nor} 850 1835 0 0 0.25 0.25 {}
N 740 1880 740 1960 {lab=boost}
N 740 1960 740 2030 {lab=boost}
N 740 1960 980 1960 {lab=boost}
N 980 1960 980 2030 {lab=boost}
N 980 1960 1200 1960 {lab=boost}
N 1200 1960 1340 1960 {lab=boost}
N 1200 1960 1200 1920 {lab=boost}
C {opin.sym} 1200 1920 0 0 {name=p7 lab=boost}
C {lab_wire.sym} 1100 1960 0 0 {name=l48 sig_type=std_logic lab=boost}
C {sky130_fd_pr/nfet3_01v8.sym} 720 2060 0 0 {name=M_ON2 W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 740 2090 740 2240 {lab=gnd}
T {nor} 750 2095 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 2060 0 1 {name=M_ON1 W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1020 2060 1060 2060 {lab=start}
C {lab_pin.sym} 1060 2060 0 1 {name=l49 sig_type=std_logic lab=start}
N 980 2090 980 2240 {lab=gnd}
T {nor} 970 2095 0 1 0.25 0.25 {}
T {boost currents} 1240 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 1700 0 0 {name=M_BNF W=4 L=4 body=vin nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 1420 1600 1420 1670 {lab=vin}
N 1340 1700 1380 1700 {lab=pdiode}
C {lab_pin.sym} 1340 1700 0 0 {name=l50 sig_type=std_logic lab=pdiode}
N 1420 1730 1420 1760 {lab=nfeed}
N 1420 1760 1420 1790 {lab=nfeed}
C {lab_pin.sym} 1420 1760 0 1 {name=l51 sig_type=std_logic lab=nfeed}
T {low-vt copies of m_p4, twelve
keep vbn within a few mv
of the loop at ss} 1430 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 1820 0 0 {name=M_BNE W=20 L=0.18 body=gnd nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8_lvt spiceprefix=X}
N 1340 1820 1380 1820 {lab=boost}
N 1340 1820 1340 1960 {lab=boost}
N 1340 1960 1340 1980 {lab=boost}
N 1340 1980 1380 1980 {lab=boost}
T {switch, 60 ua at 50 mv at ss,
low vt because its source is vbn
and the boost starts with vin
still near 1.1 v} 1570 1790 0 0 0.25 0.25 {}
N 1420 1850 1420 1900 {lab=vbn}
N 1420 1900 1420 1950 {lab=vbn}
N 1420 1900 1560 1900 {lab=vbn}
N 1560 1900 1560 2040 {lab=vbn}
N 1560 2040 2980 2040 {lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1980 0 0 {name=M_BNS W=20 L=0.18 body=gnd nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
T {switch, 60 ua at 50 mv
at ss, 0.2 na of
leakage at ff} 1580 1950 0 0 0.25 0.25 {}
N 1420 2010 1420 2040 {lab=nsink}
N 1420 2040 1420 2070 {lab=nsink}
C {lab_pin.sym} 1420 2040 0 1 {name=l52 sig_type=std_logic lab=nsink}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 2100 0 0 {name=M_BN W=4 L=4 body=gnd nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 1340 2100 1380 2100 {lab=vbn}
C {lab_pin.sym} 1340 2100 0 0 {name=l53 sig_type=std_logic lab=vbn}
N 1420 2130 1420 2240 {lab=gnd}
T {copies of m_n4} 1430 2140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 1700 0 0 {name=M_BP W=4 L=4 body=vin nf=1 mult=48 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 2000 1600 2000 1670 {lab=vin}
N 1920 1700 1960 1700 {lab=vbp}
C {lab_pin.sym} 1920 1700 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 2000 1730 2000 1760 {lab=psource}
N 2000 1760 2000 1790 {lab=psource}
C {lab_pin.sym} 2000 1760 0 1 {name=l55 sig_type=std_logic lab=psource}
T {copies of m_p5, 48 keep
vbp within a few mv
of the loop at ss} 2100 1665 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 1820 0 0 {name=M_BPS W=20 L=0.18 body=gnd nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
N 1920 1820 1960 1820 {lab=boost}
C {lab_pin.sym} 1920 1820 0 0 {name=l56 sig_type=std_logic lab=boost}
T {switch, 60 ua at 50 mv
at ss, 0.2 na of
leakage at ff} 2100 1790 0 0 0.25 0.25 {}
N 2000 1850 2000 1900 {lab=vbp}
N 2000 1900 2000 1950 {lab=vbp}
N 2000 1900 2980 1900 {lab=vbp}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 1980 0 0 {name=M_BPE W=20 L=0.18 body=gnd nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
N 1920 1980 1960 1980 {lab=boost}
C {lab_pin.sym} 1920 1980 0 0 {name=l57 sig_type=std_logic lab=boost}
T {switch, 60 ua at 50 mv
at ss, 0.2 na of
leakage at ff} 2100 1950 0 0 0.25 0.25 {}
N 2000 2010 2000 2020 {lab=pfeed}
N 2000 2020 2000 2070 {lab=pfeed}
C {lab_pin.sym} 2000 2020 0 1 {name=l58 sig_type=std_logic lab=pfeed}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 2100 0 0 {name=M_BPF W=4 L=4 body=gnd nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
N 1920 2100 1960 2100 {lab=ndiode}
C {lab_pin.sym} 1920 2100 0 0 {name=l59 sig_type=std_logic lab=ndiode}
N 2000 2130 2000 2240 {lab=gnd}
T {copies of m_n1} 2010 2140 0 0 0.25 0.25 {}
