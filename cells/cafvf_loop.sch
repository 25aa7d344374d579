v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vin}
N -300 0 -200 0 {lab=vin}
C {lab_pin.sym} -200 0 0 1 {name=l1 sig_type=std_logic lab=vin}
C {iopin.sym} -300 60 0 1 {name=p2 lab=vsense}
N -300 60 -200 60 {lab=vsense}
C {lab_pin.sym} -200 60 0 1 {name=l2 sig_type=std_logic lab=vsense}
C {iopin.sym} -300 120 0 1 {name=p3 lab=vout}
N -300 120 -200 120 {lab=vout}
C {lab_pin.sym} -200 120 0 1 {name=l3 sig_type=std_logic lab=vout}
C {ipin.sym} -300 180 0 0 {name=p4 lab=vg}
N -300 180 -200 180 {lab=vg}
C {lab_pin.sym} -200 180 0 1 {name=l4 sig_type=std_logic lab=vg}
C {iopin.sym} -300 240 0 1 {name=p5 lab=gate}
N -300 240 -200 240 {lab=gate}
C {lab_pin.sym} -200 240 0 1 {name=l5 sig_type=std_logic lab=gate}
C {iopin.sym} -300 300 0 1 {name=p6 lab=a}
N -300 300 -200 300 {lab=a}
C {lab_pin.sym} -200 300 0 1 {name=l6 sig_type=std_logic lab=a}
C {ipin.sym} -300 360 0 0 {name=p7 lab=vbn}
N -300 360 -200 360 {lab=vbn}
C {lab_pin.sym} -200 360 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {ipin.sym} -300 420 0 0 {name=p8 lab=vbp}
N -300 420 -200 420 {lab=vbp}
C {lab_pin.sym} -200 420 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {ipin.sym} -300 480 0 0 {name=p9 lab=vbc}
N -300 480 -200 480 {lab=vbc}
C {lab_pin.sym} -200 480 0 1 {name=l9 sig_type=std_logic lab=vbc}
C {ipin.sym} -300 540 0 0 {name=p10 lab=holdb}
N -300 540 -200 540 {lab=holdb}
C {lab_pin.sym} -200 540 0 1 {name=l10 sig_type=std_logic lab=holdb}
C {iopin.sym} -300 600 0 1 {name=p11 lab=gnd}
N -300 600 -200 600 {lab=gnd}
C {lab_pin.sym} -200 600 0 1 {name=l11 sig_type=std_logic lab=gnd}
T {loop and supply feed-forward} 100 -60 0 0 0.35 0.35 {}
N 100 0 2700 0 {lab=vin}
C {lab_pin.sym} 100 0 0 0 {name=l12 sig_type=std_logic lab=vin}
N 100 600 2700 600 {lab=gnd}
C {lab_pin.sym} 100 600 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M_B2 W=176 L=4 nf=44 mult=1 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 model=pfet_01v8 spiceprefix=X}
N 280 120 260 120 {lab=vbp}
C {lab_pin.sym} 260 120 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 320 90 320 0 {lab=vin}
N 320 150 320 170 {lab=gate}
C {lab_pin.sym} 320 170 0 1 {name=l15 sig_type=std_logic lab=gate}
N 320 120 360 120 {lab=vin}
N 360 120 360 0 {lab=vin}
T {44 units, 27 uA, alone under vin, so the gate can sit 0.2 V below it} 370 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M_CN W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 model=nfet_01v8 spiceprefix=X}
N 680 260 660 260 {lab=vbc}
C {lab_pin.sym} 660 260 0 0 {name=l16 sig_type=std_logic lab=vbc}
N 720 290 720 310 {lab=a}
C {lab_pin.sym} 720 310 0 1 {name=l17 sig_type=std_logic lab=a}
N 720 230 720 210 {lab=gate}
C {lab_pin.sym} 720 210 0 1 {name=l18 sig_type=std_logic lab=gate}
N 720 260 760 260 {lab=gnd}
N 760 260 760 600 {lab=gnd}
T {20 uA near weak inversion, so node a is fast} 770 215 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=M_FF W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 model=nfet_01v8 spiceprefix=X}
N 1080 260 1060 260 {lab=vbc}
C {lab_pin.sym} 1060 260 0 0 {name=l19 sig_type=std_logic lab=vbc}
N 1120 290 1120 310 {lab=s2}
C {lab_pin.sym} 1120 310 0 1 {name=l20 sig_type=std_logic lab=s2}
N 1120 230 1120 210 {lab=gate}
C {lab_pin.sym} 1120 210 0 1 {name=l21 sig_type=std_logic lab=gate}
N 1120 260 1160 260 {lab=gnd}
N 1160 260 1160 600 {lab=gnd}
T {cascode at the density of M_CN, class AB for falling supply} 1170 215 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M_B1 W=52 L=4 nf=13 mult=1 ad=8.12 as=8.12 pd=60.06 ps=60.06 nrd=0.005577 nrs=0.005577 model=nfet_01v8 spiceprefix=X}
N 680 500 660 500 {lab=vbn}
C {lab_pin.sym} 660 500 0 0 {name=l22 sig_type=std_logic lab=vbn}
N 720 530 720 600 {lab=gnd}
N 720 470 720 450 {lab=a}
C {lab_pin.sym} 720 450 0 1 {name=l23 sig_type=std_logic lab=a}
N 720 500 760 500 {lab=gnd}
N 760 500 760 600 {lab=gnd}
T {13 units, 32 uA, long for low gm and noise} 770 455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M_FS W=12 L=4 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02417 nrs=0.02417 model=nfet_01v8 spiceprefix=X}
N 1080 500 1060 500 {lab=vbn}
C {lab_pin.sym} 1060 500 0 0 {name=l24 sig_type=std_logic lab=vbn}
N 1120 530 1120 600 {lab=gnd}
N 1120 470 1120 450 {lab=s2}
C {lab_pin.sym} 1120 450 0 1 {name=l25 sig_type=std_logic lab=s2}
N 1120 500 1160 500 {lab=gnd}
N 1160 500 1160 600 {lab=gnd}
T {three units, 7 uA} 1170 455 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M_B3 W=20 L=4 nf=5 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 model=nfet_01v8 spiceprefix=X}
N 1480 500 1460 500 {lab=vbn}
C {lab_pin.sym} 1460 500 0 0 {name=l26 sig_type=std_logic lab=vbn}
N 1520 530 1520 600 {lab=gnd}
N 1520 470 1520 450 {lab=vout}
C {lab_pin.sym} 1520 450 0 1 {name=l27 sig_type=std_logic lab=vout}
N 1520 500 1560 500 {lab=gnd}
N 1560 500 1560 600 {lab=gnd}
T {five units, 12 uA bleed, lifts gm_pass at 0 mA} 1570 455 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 180 0 0 {name=C_FF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 1500 150 1500 130 {lab=s2}
C {lab_pin.sym} 1500 130 0 1 {name=l28 sig_type=std_logic lab=s2}
N 1500 210 1500 230 {lab=vin}
C {lab_pin.sym} 1500 230 0 1 {name=l29 sig_type=std_logic lab=vin}
T {six units, 10.9 pF, carries the ripple current
that the gate needs, bottom plate on vin} 1560 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M_EA1 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
N 1880 300 1860 300 {lab=vg}
C {lab_pin.sym} 1860 300 0 0 {name=l30 sig_type=std_logic lab=vg}
N 1920 270 1920 250 {lab=vsense}
C {lab_pin.sym} 1920 250 0 1 {name=l31 sig_type=std_logic lab=vsense}
N 1920 330 1920 350 {lab=a}
C {lab_pin.sym} 1920 350 0 1 {name=l32 sig_type=std_logic lab=a}
N 1920 300 1950 300 {lab=vsense}
C {lab_pin.sym} 1950 300 0 1 {name=l33 sig_type=std_logic lab=vsense}
T {four units of 3 uA, long for low DIBL} 1970 255 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M_EA2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
N 2080 300 2060 300 {lab=vg}
C {lab_pin.sym} 2060 300 0 0 {name=l34 sig_type=std_logic lab=vg}
N 2120 270 2120 250 {lab=vsense}
C {lab_pin.sym} 2120 250 0 1 {name=l35 sig_type=std_logic lab=vsense}
N 2120 330 2120 350 {lab=a}
C {lab_pin.sym} 2120 350 0 1 {name=l36 sig_type=std_logic lab=a}
N 2120 300 2150 300 {lab=vsense}
C {lab_pin.sym} 2150 300 0 1 {name=l37 sig_type=std_logic lab=vsense}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M_EA3 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
N 2280 300 2260 300 {lab=vg}
C {lab_pin.sym} 2260 300 0 0 {name=l38 sig_type=std_logic lab=vg}
N 2320 270 2320 250 {lab=vsense}
C {lab_pin.sym} 2320 250 0 1 {name=l39 sig_type=std_logic lab=vsense}
N 2320 330 2320 350 {lab=a}
C {lab_pin.sym} 2320 350 0 1 {name=l40 sig_type=std_logic lab=a}
N 2320 300 2350 300 {lab=vsense}
C {lab_pin.sym} 2350 300 0 1 {name=l41 sig_type=std_logic lab=vsense}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M_EA4 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
N 2480 300 2460 300 {lab=vg}
C {lab_pin.sym} 2460 300 0 0 {name=l42 sig_type=std_logic lab=vg}
N 2520 270 2520 250 {lab=vsense}
C {lab_pin.sym} 2520 250 0 1 {name=l43 sig_type=std_logic lab=vsense}
N 2520 330 2520 350 {lab=a}
C {lab_pin.sym} 2520 350 0 1 {name=l44 sig_type=std_logic lab=a}
N 2520 300 2550 300 {lab=vsense}
C {lab_pin.sym} 2550 300 0 1 {name=l45 sig_type=std_logic lab=vsense}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=M_FL W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 model=pfet_01v8 spiceprefix=X}
N 1880 500 1860 500 {lab=gate}
C {lab_pin.sym} 1860 500 0 0 {name=l46 sig_type=std_logic lab=gate}
N 1920 470 1920 450 {lab=vsense}
C {lab_pin.sym} 1920 450 0 1 {name=l47 sig_type=std_logic lab=vsense}
N 1920 530 1920 550 {lab=a}
C {lab_pin.sym} 1920 550 0 1 {name=l48 sig_type=std_logic lab=a}
N 1920 500 1950 500 {lab=vin}
C {lab_pin.sym} 1950 500 0 1 {name=l49 sig_type=std_logic lab=vin}
T {dropout floor: a pass finger from the sense line to node a,
on only once the pass device leaves saturation. 3 um outweighs
M_B1 less M_EA in deep dropout at ss (about 24 uA). Its well is on
vin, so that the pass device's V_SD raises its threshold at rest,
where its current would carry the supply into node a, and no
longer once the pass device is in dropout} 1990 470 0 0 0.25 0.25 {}
T {pull-up on the output} 100 840 0 0 0.35 0.35 {}
N 100 900 1900 900 {lab=vin}
C {lab_pin.sym} 100 900 0 0 {name=l50 sig_type=std_logic lab=vin}
N 100 1500 1900 1500 {lab=gnd}
C {lab_pin.sym} 100 1500 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 250 1180 0 0 {name=M_EU W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
N 230 1180 210 1180 {lab=vg}
C {lab_pin.sym} 210 1180 0 0 {name=l52 sig_type=std_logic lab=vg}
N 270 1150 270 1130 {lab=vsense}
C {lab_pin.sym} 270 1130 0 1 {name=l53 sig_type=std_logic lab=vsense}
N 270 1210 270 1230 {lab=x}
C {lab_pin.sym} 270 1230 0 1 {name=l54 sig_type=std_logic lab=x}
N 270 1180 300 1180 {lab=vsense}
C {lab_pin.sym} 300 1180 0 1 {name=l55 sig_type=std_logic lab=vsense}
T {one M_EA unit} 320 1135 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1380 0 0 {name=M_XS W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 model=nfet_01v8 spiceprefix=X}
N 530 1380 510 1380 {lab=vbn}
C {lab_pin.sym} 510 1380 0 0 {name=l56 sig_type=std_logic lab=vbn}
N 570 1410 570 1500 {lab=gnd}
N 570 1350 570 1330 {lab=x}
C {lab_pin.sym} 570 1330 0 1 {name=l57 sig_type=std_logic lab=x}
N 570 1380 610 1380 {lab=gnd}
N 610 1380 610 1500 {lab=gnd}
T {1.25 M_B1 units, holds x low
until M_EU carries 25% more} 620 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 1380 0 0 {name=M_XD W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 930 1380 910 1380 {lab=x}
C {lab_pin.sym} 910 1380 0 0 {name=l58 sig_type=std_logic lab=x}
N 970 1410 970 1500 {lab=gnd}
N 970 1350 970 1330 {lab=x}
C {lab_pin.sym} 970 1330 0 1 {name=l59 sig_type=std_logic lab=x}
N 970 1380 1010 1380 {lab=gnd}
N 1010 1380 1010 1500 {lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1380 0 0 {name=M_XM W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
N 1280 1380 1260 1380 {lab=x}
C {lab_pin.sym} 1260 1380 0 0 {name=l60 sig_type=std_logic lab=x}
N 1320 1410 1320 1500 {lab=gnd}
N 1320 1350 1320 1330 {lab=um}
C {lab_pin.sym} 1320 1330 0 1 {name=l61 sig_type=std_logic lab=um}
N 1320 1380 1360 1380 {lab=gnd}
N 1360 1380 1360 1500 {lab=gnd}
T {1:1, the excess of M_EU} 1370 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 1020 0 0 {name=M_UB W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 930 1020 910 1020 {lab=vbp}
C {lab_pin.sym} 910 1020 0 0 {name=l62 sig_type=std_logic lab=vbp}
N 970 990 970 900 {lab=vin}
N 970 1050 970 1070 {lab=um}
C {lab_pin.sym} 970 1070 0 1 {name=l63 sig_type=std_logic lab=um}
N 970 1020 1010 1020 {lab=vin}
N 1010 1020 1010 900 {lab=vin}
T {0.3 uA, returns um
to vin in tens of ns} 1020 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1020 0 0 {name=M_UM W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt spiceprefix=X}
N 1280 1020 1260 1020 {lab=um}
C {lab_pin.sym} 1260 1020 0 0 {name=l64 sig_type=std_logic lab=um}
N 1320 990 1320 900 {lab=vin}
N 1320 1050 1320 1070 {lab=um}
C {lab_pin.sym} 1320 1070 0 1 {name=l65 sig_type=std_logic lab=um}
N 1320 1020 1360 1020 {lab=vin}
N 1360 1020 1360 900 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1020 0 0 {name=M_UL W=200 L=0.15 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.2 nrd=0.00145 nrs=0.00145 model=pfet_01v8 spiceprefix=X}
N 1630 1020 1610 1020 {lab=gate}
C {lab_pin.sym} 1610 1020 0 0 {name=l66 sig_type=std_logic lab=gate}
N 1670 990 1670 900 {lab=vin}
N 1670 1050 1670 1070 {lab=ul}
C {lab_pin.sym} 1670 1070 0 1 {name=l67 sig_type=std_logic lab=ul}
N 1670 1020 1710 1020 {lab=vin}
N 1710 1020 1710 900 {lab=vin}
T {ten pass units, limit the pull-up
to a tenth of the pass current} 1720 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 1240 0 0 {name=M_UO W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 model=pfet_01v8_lvt spiceprefix=X}
N 1630 1240 1610 1240 {lab=um}
C {lab_pin.sym} 1610 1240 0 0 {name=l68 sig_type=std_logic lab=um}
N 1670 1210 1670 1190 {lab=ul}
C {lab_pin.sym} 1670 1190 0 1 {name=l69 sig_type=std_logic lab=ul}
N 1670 1270 1670 1290 {lab=gate}
C {lab_pin.sym} 1670 1290 0 1 {name=l70 sig_type=std_logic lab=gate}
N 1670 1240 1710 1240 {lab=vin}
N 1710 1240 1710 900 {lab=vin}
T {1:10, low threshold
for headroom at 1.62 V} 1720 1195 0 0 0.25 0.25 {}
T {pull-up on supply edges} 2100 840 0 0 0.35 0.35 {}
N 2100 900 3510 900 {lab=vin}
C {lab_pin.sym} 2100 900 0 0 {name=l71 sig_type=std_logic lab=vin}
N 2100 1500 3500 1500 {lab=gnd}
C {lab_pin.sym} 2100 1500 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1150 0 0 {name=C_DV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2200 1120 2200 1100 {lab=up}
C {lab_pin.sym} 2200 1100 0 1 {name=l73 sig_type=std_logic lab=up}
N 2200 1180 2200 1200 {lab=vin}
C {lab_pin.sym} 2200 1200 0 1 {name=l74 sig_type=std_logic lab=vin}
T {one unit, carries
supply edges to up} 2260 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2500 1250 0 0 {name=R_DU W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N 2500 1220 2500 1200 {lab=up}
C {lab_pin.sym} 2500 1200 0 1 {name=l75 sig_type=std_logic lab=up}
N 2500 1280 2500 1300 {lab=ub}
C {lab_pin.sym} 2500 1300 0 1 {name=l76 sig_type=std_logic lab=ub}
N 2480 1250 2460 1250 {lab=gnd}
C {lab_pin.sym} 2460 1250 0 0 {name=l77 sig_type=std_logic lab=gnd}
T {23 kohm, 45 ns with C_DV,
so up follows only the edge} 2560 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1020 0 0 {name=M_DP W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
N 2780 1020 2760 1020 {lab=vbp}
C {lab_pin.sym} 2760 1020 0 0 {name=l78 sig_type=std_logic lab=vbp}
N 2820 990 2820 900 {lab=vin}
N 2820 1050 2820 1070 {lab=ub}
C {lab_pin.sym} 2820 1070 0 1 {name=l79 sig_type=std_logic lab=ub}
N 2820 1020 2860 1020 {lab=vin}
N 2860 1020 2860 900 {lab=vin}
T {0.3 uA} 2870 975 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1380 0 0 {name=M_DR W=6 L=2 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 model=nfet_01v8 spiceprefix=X}
N 2780 1380 2760 1380 {lab=ub}
C {lab_pin.sym} 2760 1380 0 0 {name=l80 sig_type=std_logic lab=ub}
N 2820 1410 2820 1500 {lab=gnd}
N 2820 1350 2820 1330 {lab=ub}
C {lab_pin.sym} 2820 1330 0 1 {name=l81 sig_type=std_logic lab=ub}
N 2820 1380 2860 1380 {lab=gnd}
N 2860 1380 2860 1500 {lab=gnd}
T {sets M_DU to 0.05 uA} 2870 1335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 1380 0 0 {name=M_DU W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 3130 1380 3110 1380 {lab=up}
C {lab_pin.sym} 3110 1380 0 0 {name=l82 sig_type=std_logic lab=up}
N 3170 1410 3170 1500 {lab=gnd}
N 3170 1350 3170 1330 {lab=vm}
C {lab_pin.sym} 3170 1330 0 1 {name=l83 sig_type=std_logic lab=vm}
N 3170 1380 3210 1380 {lab=gnd}
N 3210 1380 3210 1500 {lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 1020 0 0 {name=M_VM W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt spiceprefix=X}
N 3130 1020 3110 1020 {lab=vm}
C {lab_pin.sym} 3110 1020 0 0 {name=l84 sig_type=std_logic lab=vm}
N 3170 990 3170 900 {lab=vin}
N 3170 1050 3170 1070 {lab=vm}
C {lab_pin.sym} 3170 1070 0 1 {name=l85 sig_type=std_logic lab=vm}
N 3170 1020 3210 1020 {lab=vin}
N 3210 1020 3210 900 {lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 1020 0 0 {name=M_VO W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 model=pfet_01v8_lvt spiceprefix=X}
N 3430 1020 3410 1020 {lab=vm}
C {lab_pin.sym} 3410 1020 0 0 {name=l86 sig_type=std_logic lab=vm}
N 3470 990 3470 900 {lab=vin}
N 3470 1050 3470 1070 {lab=gate}
C {lab_pin.sym} 3470 1070 0 1 {name=l87 sig_type=std_logic lab=gate}
N 3470 1020 3510 1020 {lab=vin}
N 3510 1020 3510 900 {lab=vin}
T {1:6} 3520 975 0 0 0.25 0.25 {}
T {hold while holdb is low} 100 1740 0 0 0.35 0.35 {}
N 100 1800 2300 1800 {lab=vin}
C {lab_pin.sym} 100 1800 0 0 {name=l88 sig_type=std_logic lab=vin}
N 100 2400 2300 2400 {lab=gnd}
C {lab_pin.sym} 100 2400 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1920 0 0 {name=M_GH W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
N 230 1920 210 1920 {lab=holdb}
C {lab_pin.sym} 210 1920 0 0 {name=l90 sig_type=std_logic lab=holdb}
N 270 1890 270 1800 {lab=vin}
N 270 1950 270 1970 {lab=gate}
C {lab_pin.sym} 270 1970 0 1 {name=l91 sig_type=std_logic lab=gate}
N 270 1920 310 1920 {lab=vin}
N 310 1920 310 1800 {lab=vin}
T {low threshold, holds the gate at vin
from 0.4 V of supply} 320 1875 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1920 0 0 {name=M_HIP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
N 680 1920 660 1920 {lab=holdb}
C {lab_pin.sym} 660 1920 0 0 {name=l92 sig_type=std_logic lab=holdb}
N 720 1890 720 1800 {lab=vin}
N 720 1950 720 1970 {lab=hold}
C {lab_pin.sym} 720 1970 0 1 {name=l93 sig_type=std_logic lab=hold}
N 720 1920 760 1920 {lab=vin}
N 760 1920 760 1800 {lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 700 2280 0 0 {name=M_HIN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 680 2280 660 2280 {lab=holdb}
C {lab_pin.sym} 660 2280 0 0 {name=l94 sig_type=std_logic lab=holdb}
N 720 2310 720 2400 {lab=gnd}
N 720 2250 720 2230 {lab=hold}
C {lab_pin.sym} 720 2230 0 1 {name=l95 sig_type=std_logic lab=hold}
N 720 2280 760 2280 {lab=gnd}
N 760 2280 760 2400 {lab=gnd}
T {inverter} 770 2235 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=M_HM W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
N 980 1920 960 1920 {lab=holdb}
C {lab_pin.sym} 960 1920 0 0 {name=l96 sig_type=std_logic lab=holdb}
N 1020 1890 1020 1800 {lab=vin}
N 1020 1950 1020 1970 {lab=um}
C {lab_pin.sym} 1020 1970 0 1 {name=l97 sig_type=std_logic lab=um}
N 1020 1920 1060 1920 {lab=vin}
N 1060 1920 1060 1800 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1920 0 0 {name=M_HV W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
N 1280 1920 1260 1920 {lab=holdb}
C {lab_pin.sym} 1260 1920 0 0 {name=l98 sig_type=std_logic lab=holdb}
N 1320 1890 1320 1800 {lab=vin}
N 1320 1950 1320 1970 {lab=vm}
C {lab_pin.sym} 1320 1970 0 1 {name=l99 sig_type=std_logic lab=vm}
N 1320 1920 1360 1920 {lab=vin}
N 1360 1920 1360 1800 {lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=M_HL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
N 1580 1920 1560 1920 {lab=holdb}
C {lab_pin.sym} 1560 1920 0 0 {name=l100 sig_type=std_logic lab=holdb}
N 1620 1890 1620 1800 {lab=vin}
N 1620 1950 1620 1970 {lab=ul}
C {lab_pin.sym} 1620 1970 0 1 {name=l101 sig_type=std_logic lab=ul}
N 1620 1920 1660 1920 {lab=vin}
N 1660 1920 1660 1800 {lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2280 0 0 {name=M_HA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 980 2280 960 2280 {lab=hold}
C {lab_pin.sym} 960 2280 0 0 {name=l102 sig_type=std_logic lab=hold}
N 1020 2310 1020 2400 {lab=gnd}
N 1020 2250 1020 2230 {lab=a}
C {lab_pin.sym} 1020 2230 0 1 {name=l103 sig_type=std_logic lab=a}
N 1020 2280 1060 2280 {lab=gnd}
N 1060 2280 1060 2400 {lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2280 0 0 {name=M_HS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1280 2280 1260 2280 {lab=hold}
C {lab_pin.sym} 1260 2280 0 0 {name=l104 sig_type=std_logic lab=hold}
N 1320 2310 1320 2400 {lab=gnd}
N 1320 2250 1320 2230 {lab=s2}
C {lab_pin.sym} 1320 2230 0 1 {name=l105 sig_type=std_logic lab=s2}
N 1320 2280 1360 2280 {lab=gnd}
N 1360 2280 1360 2400 {lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2280 0 0 {name=M_HX W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1580 2280 1560 2280 {lab=hold}
C {lab_pin.sym} 1560 2280 0 0 {name=l106 sig_type=std_logic lab=hold}
N 1620 2310 1620 2400 {lab=gnd}
N 1620 2250 1620 2230 {lab=x}
C {lab_pin.sym} 1620 2230 0 1 {name=l107 sig_type=std_logic lab=x}
N 1620 2280 1660 2280 {lab=gnd}
N 1660 2280 1660 2400 {lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2280 0 0 {name=M_HU W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
N 1880 2280 1860 2280 {lab=hold}
C {lab_pin.sym} 1860 2280 0 0 {name=l108 sig_type=std_logic lab=hold}
N 1920 2310 1920 2400 {lab=gnd}
N 1920 2250 1920 2230 {lab=up}
C {lab_pin.sym} 1920 2230 0 1 {name=l109 sig_type=std_logic lab=up}
N 1920 2280 1960 2280 {lab=gnd}
N 1960 2280 1960 2400 {lab=gnd}
T {the drive and the cascode stay defined while the bias block is off} 1000 2080 0 0 0.25 0.25 {}
