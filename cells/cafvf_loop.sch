v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -460 760 -460 {lab=vin}
N 760 -460 860 -460 {lab=vin}
N 860 -460 1200 -460 {lab=vin}
N 0 -400 740 -400 {lab=vbp}
N 760 -430 760 -460 {lab=vin}
N 760 -400 860 -400 {lab=vin}
N 860 -400 860 -460 {lab=vin}
N 760 -370 800 -370 {lab=s2}
N 760 -340 760 -310 {lab=gate}
N 760 -340 1200 -340 {lab=gate}
N 0 -280 740 -280 {lab=vbc}
N 760 -280 860 -280 {lab=gnd}
N 760 -250 760 -120 {lab=a}
N 760 -120 760 -50 {lab=a}
N 760 -50 760 30 {lab=a}
N 760 -120 1200 -120 {lab=a}
N 0 -200 90 -200 {lab=vsense}
N 90 -200 180 -200 {lab=vsense}
N 180 -200 300 -200 {lab=vsense}
N 300 -200 390 -200 {lab=vsense}
N 390 -200 480 -200 {lab=vsense}
N 480 -200 600 -200 {lab=vsense}
N 600 -200 690 -200 {lab=vsense}
N 180 -150 180 -200 {lab=vsense}
N 300 -150 300 -200 {lab=vsense}
N 480 -150 480 -200 {lab=vsense}
N 600 -150 600 -200 {lab=vsense}
N 180 -120 90 -120 {lab=vsense}
N 90 -120 90 -200 {lab=vsense}
N 300 -120 390 -120 {lab=vsense}
N 480 -120 390 -120 {lab=vsense}
N 390 -120 390 -200 {lab=vsense}
N 600 -120 690 -120 {lab=vsense}
N 690 -120 690 -200 {lab=vsense}
N 180 -90 180 -50 {lab=a}
N 300 -90 300 -50 {lab=a}
N 480 -90 480 -50 {lab=a}
N 600 -90 600 -50 {lab=a}
N 180 -50 300 -50 {lab=a}
N 300 -50 480 -50 {lab=a}
N 480 -50 600 -50 {lab=a}
N 600 -50 760 -50 {lab=a}
N 220 -120 240 -120 {lab=vg}
N 240 -120 260 -120 {lab=vg}
N 240 -120 240 0 {lab=vg}
N 520 -120 540 -120 {lab=vg}
N 540 -120 560 -120 {lab=vg}
N 540 -120 540 0 {lab=vg}
N 0 0 240 0 {lab=vg}
N 240 0 540 0 {lab=vg}
N 0 60 720 60 {lab=vbn}
N 760 90 760 140 {lab=gnd}
N 760 60 860 60 {lab=gnd}
N 860 60 860 140 {lab=gnd}
N 960 60 930 60 {lab=vbn}
N 1000 30 1000 -20 {lab=vout}
N 1000 -20 1200 -20 {lab=vout}
N 1000 90 1000 140 {lab=gnd}
N 1000 60 1100 60 {lab=gnd}
N 1100 60 1100 140 {lab=gnd}
N 0 140 760 140 {lab=gnd}
N 760 140 860 140 {lab=gnd}
N 860 140 1000 140 {lab=gnd}
N 1000 140 1100 140 {lab=gnd}
N 1100 140 1200 140 {lab=gnd}
N 0 240 860 240 {lab=vin}
N 0 360 820 360 {lab=holdb}
N 860 240 960 240 {lab=vin}
N 960 240 1200 240 {lab=vin}
N 860 330 860 240 {lab=vin}
N 860 360 960 360 {lab=vin}
N 960 360 960 240 {lab=vin}
N 860 390 860 400 {lab=gate}
N 860 400 900 400 {lab=gate}
N 200 790 120 790 {lab=s2}
N 200 850 200 880 {lab=vin}
N 420 790 420 760 {lab=vin}
N 420 760 460 760 {lab=vin}
N 420 820 460 820 {lab=vin}
N 460 820 460 760 {lab=vin}
N 380 820 360 820 {lab=diode}
N 360 820 360 880 {lab=diode}
N 360 880 420 880 {lab=diode}
N 420 850 420 880 {lab=diode}
N 420 880 420 910 {lab=diode}
N 420 880 560 880 {lab=diode}
N 380 940 340 940 {lab=vbn}
N 420 970 420 1000 {lab=gnd}
N 420 940 460 940 {lab=gnd}
N 460 940 460 1000 {lab=gnd}
N 420 1000 460 1000 {lab=gnd}
N 460 1000 660 1000 {lab=gnd}
N 540 910 520 910 {lab=gnd}
N 560 940 660 940 {lab=cascode}
N 660 940 740 940 {lab=cascode}
N 740 940 740 820 {lab=cascode}
N 740 820 780 820 {lab=cascode}
N 820 790 860 790 {lab=s2}
N 860 790 900 790 {lab=s2}
N 820 820 860 820 {lab=s2}
N 860 820 860 790 {lab=s2}
N 820 850 820 880 {lab=gate}
N 1080 790 1080 760 {lab=vin}
N 1080 790 1120 790 {lab=vin}
N 1120 790 1120 820 {lab=vin}
N 1080 820 1120 820 {lab=vin}
N 1040 820 1010 820 {lab=vbp}
N 1080 850 1080 880 {lab=s2}
N 1280 910 1280 880 {lab=a}
N 1240 940 1210 940 {lab=vbn}
N 1280 970 1280 1000 {lab=gnd}
N 1280 940 1320 940 {lab=gnd}
N 1320 940 1320 1000 {lab=gnd}
N 1280 1000 1320 1000 {lab=gnd}
C {iopin.sym} 0 -460 0 1 {name=p1 lab=vin}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=vsense}
C {iopin.sym} 1200 -20 0 0 {name=p3 lab=vout}
C {ipin.sym} 0 0 0 0 {name=p4 lab=vg}
C {iopin.sym} 1200 -340 0 0 {name=p5 lab=gate}
C {iopin.sym} 1200 -120 0 0 {name=p6 lab=a}
C {ipin.sym} 0 60 0 0 {name=p7 lab=vbn}
C {ipin.sym} 0 -400 0 0 {name=p8 lab=vbp}
C {ipin.sym} 0 -280 0 0 {name=p9 lab=vbc}
C {ipin.sym} 0 360 0 0 {name=p11 lab=holdb}
C {iopin.sym} 0 140 0 1 {name=p10 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 1 {name=M_EA1 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -120 0 0 {name=M_EA2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 1 {name=M_EA3 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -120 0 0 {name=M_EA4 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -280 0 0 {name=M_CN W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=M_B1 W=48 L=4 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -400 0 0 {name=M_B2 W=128 L=4 nf=32 mult=1 ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=M_B3 W=32 L=4 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -280 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 930 60 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 360 0 0 {name=M_GH W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 900 400 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 -370 0 1 {name=l9 sig_type=std_logic lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 820 0 0 {name=C_FF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 820 0 0 {name=M_FD W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=M_FS W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 560 910 0 0 {name=R_FF W=0.35 L=592 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 970 0 0 {name=C_FG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 820 0 0 {name=M_FF W=48 L=0.5 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 790 0 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} 200 880 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 460 760 0 1 {name=l12 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 940 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 1000 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 910 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 900 790 0 1 {name=l16 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 880 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_wire.sym} 480 880 0 0 {name=l18 sig_type=std_logic lab=diode}
C {lab_wire.sym} 610 940 0 0 {name=l19 sig_type=std_logic lab=cascode}
C {sky130_fd_pr/pfet_01v8.sym} 1060 820 0 0 {name=M_FB W=24 L=4 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 940 0 0 {name=M_FK W=6 L=4 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 760 0 1 {name=l20 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1010 820 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 880 0 1 {name=l22 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 880 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 1210 940 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 1000 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {32 units of 0.6 uA, saturated at the 0.2 V
that the pass device leaves at ff and 0 mA} 700 -450 0 1 0.25 0.25 {}
T {20 uA near weak inversion,
so node a is fast} 700 -330 0 1 0.25 0.25 {}
T {four units of 2.5 uA,
long for low DIBL} 270 -40 0 0 0.25 0.25 {}
T {12 units, 30 uA,
long for low gm and noise} 700 10 0 1 0.25 0.25 {}
T {8 units, 20 uA bleed,
lifts gm_pass at 0 mA} 1015 -12 0 0 0.25 0.25 {}
T {pass gate hold} 0 170 0 0 0.35 0.35 {}
T {low threshold, holds the gate at vin
from 0.4 V of supply, 1 um long since
0.35 um leaked 4 mV of vout at ff} 880 425 0 0 0.25 0.25 {}
N 1480 -420 1440 -420 {lab=vg}
N 1520 -450 1520 -470 {lab=vsense}
N 1520 -470 1580 -470 {lab=vsense}
N 1520 -420 1580 -420 {lab=vsense}
N 1520 -390 1520 -370 {lab=above}
N 1520 -370 1580 -370 {lab=above}
N 1480 -200 1440 -200 {lab=vbn}
N 1520 -230 1520 -250 {lab=above}
N 1520 -250 1580 -250 {lab=above}
N 1520 -200 1580 -200 {lab=gnd}
N 1520 -170 1520 -150 {lab=gnd}
N 1520 -150 1580 -150 {lab=gnd}
N 1780 -420 1740 -420 {lab=gate}
N 1820 -450 1820 -470 {lab=vin}
N 1820 -470 1880 -470 {lab=vin}
N 1820 -420 1880 -420 {lab=vin}
N 1820 -390 1820 -370 {lab=excess}
N 1820 -370 1880 -370 {lab=excess}
N 1780 -200 1740 -200 {lab=vbn}
N 1820 -230 1820 -250 {lab=excess}
N 1820 -250 1880 -250 {lab=excess}
N 1820 -200 1880 -200 {lab=gnd}
N 1820 -170 1820 -150 {lab=gnd}
N 1820 -150 1880 -150 {lab=gnd}
N 2080 -200 2040 -200 {lab=above}
N 2120 -230 2120 -250 {lab=liftb}
N 2120 -250 2180 -250 {lab=liftb}
N 2120 -200 2180 -200 {lab=gnd}
N 2120 -170 2120 -150 {lab=gnd}
N 2120 -150 2180 -150 {lab=gnd}
N 2080 20 2040 20 {lab=excess}
N 2120 -10 2120 -30 {lab=liftb}
N 2120 -30 2180 -30 {lab=liftb}
N 2120 20 2180 20 {lab=gnd}
N 2120 50 2120 70 {lab=gnd}
N 2120 70 2180 70 {lab=gnd}
N 2080 -420 2040 -420 {lab=vbp}
N 2120 -450 2120 -470 {lab=vin}
N 2120 -470 2180 -470 {lab=vin}
N 2120 -420 2180 -420 {lab=vin}
N 2120 -390 2120 -370 {lab=liftb}
N 2120 -370 2180 -370 {lab=liftb}
N 2380 -420 2340 -420 {lab=liftb}
N 2420 -450 2420 -470 {lab=vin}
N 2420 -470 2480 -470 {lab=vin}
N 2420 -420 2480 -420 {lab=vin}
N 2420 -390 2420 -370 {lab=gate}
N 2420 -370 2480 -370 {lab=gate}
N 1480 240 1440 240 {lab=vg}
N 1520 210 1520 190 {lab=vsense}
N 1520 190 1580 190 {lab=vsense}
N 1520 240 1580 240 {lab=vsense}
N 1520 270 1520 290 {lab=belowb}
N 1520 290 1580 290 {lab=belowb}
N 1480 460 1440 460 {lab=vbn}
N 1520 430 1520 410 {lab=belowb}
N 1520 410 1580 410 {lab=belowb}
N 1520 460 1580 460 {lab=gnd}
N 1520 490 1520 510 {lab=gnd}
N 1520 510 1580 510 {lab=gnd}
N 1780 240 1740 240 {lab=belowb}
N 1820 210 1820 190 {lab=vsense}
N 1820 190 1880 190 {lab=vsense}
N 1820 240 1880 240 {lab=vsense}
N 1820 270 1820 290 {lab=lower}
N 1820 290 1880 290 {lab=lower}
N 1780 460 1740 460 {lab=vbn}
N 1820 430 1820 410 {lab=lower}
N 1820 410 1880 410 {lab=lower}
N 1820 460 1880 460 {lab=gnd}
N 1820 490 1820 510 {lab=gnd}
N 1820 510 1880 510 {lab=gnd}
N 2080 460 2040 460 {lab=excess}
N 2120 430 2120 410 {lab=lower}
N 2120 410 2180 410 {lab=lower}
N 2120 460 2180 460 {lab=gnd}
N 2120 490 2120 510 {lab=gnd}
N 2120 510 2180 510 {lab=gnd}
N 2380 460 2340 460 {lab=lower}
N 2420 430 2420 410 {lab=gate}
N 2420 410 2480 410 {lab=gate}
N 2420 460 2480 460 {lab=gnd}
N 2420 490 2420 510 {lab=gnd}
N 2420 510 2480 510 {lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=M_DA W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -420 0 0 {name=l101 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 -470 0 1 {name=l102 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 -420 0 1 {name=l103 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 -370 0 1 {name=l104 sig_type=std_logic lab=above}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M_TA W=3 L=4 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -200 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 -250 0 1 {name=l106 sig_type=std_logic lab=above}
C {lab_pin.sym} 1580 -200 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 -150 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=M_DX W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -420 0 0 {name=l109 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1880 -470 0 1 {name=l110 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1880 -420 0 1 {name=l111 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1880 -370 0 1 {name=l112 sig_type=std_logic lab=excess}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M_TX W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -200 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1880 -250 0 1 {name=l114 sig_type=std_logic lab=excess}
C {lab_pin.sym} 1880 -200 0 1 {name=l115 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1880 -150 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M_NA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -200 0 0 {name=l117 sig_type=std_logic lab=above}
C {lab_pin.sym} 2180 -250 0 1 {name=l118 sig_type=std_logic lab=liftb}
C {lab_pin.sym} 2180 -200 0 1 {name=l119 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2180 -150 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 20 0 0 {name=M_NX W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 20 0 0 {name=l121 sig_type=std_logic lab=excess}
C {lab_pin.sym} 2180 -30 0 1 {name=l122 sig_type=std_logic lab=liftb}
C {lab_pin.sym} 2180 20 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2180 70 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -420 0 0 {name=M_LL W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -420 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 -470 0 1 {name=l126 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2180 -420 0 1 {name=l127 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2180 -370 0 1 {name=l128 sig_type=std_logic lab=liftb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -420 0 0 {name=M_UP W=2 L=0.7 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -420 0 0 {name=l129 sig_type=std_logic lab=liftb}
C {lab_pin.sym} 2480 -470 0 1 {name=l130 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2480 -420 0 1 {name=l131 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2480 -370 0 1 {name=l132 sig_type=std_logic lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=M_DB W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 240 0 0 {name=l133 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 190 0 1 {name=l134 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 240 0 1 {name=l135 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1580 290 0 1 {name=l136 sig_type=std_logic lab=belowb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=M_TB W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 460 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 410 0 1 {name=l138 sig_type=std_logic lab=belowb}
C {lab_pin.sym} 1580 460 0 1 {name=l139 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 510 0 1 {name=l140 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=M_IB W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 240 0 0 {name=l141 sig_type=std_logic lab=belowb}
C {lab_pin.sym} 1880 190 0 1 {name=l142 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1880 240 0 1 {name=l143 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1880 290 0 1 {name=l144 sig_type=std_logic lab=lower}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=M_LB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 460 0 0 {name=l145 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1880 410 0 1 {name=l146 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1880 460 0 1 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1880 510 0 1 {name=l148 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=M_XB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 460 0 0 {name=l149 sig_type=std_logic lab=excess}
C {lab_pin.sym} 2180 410 0 1 {name=l150 sig_type=std_logic lab=lower}
C {lab_pin.sym} 2180 460 0 1 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2180 510 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 460 0 0 {name=M_DN W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 460 0 0 {name=l153 sig_type=std_logic lab=lower}
C {lab_pin.sym} 2480 410 0 1 {name=l154 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2480 460 0 1 {name=l155 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2480 510 0 1 {name=l156 sig_type=std_logic lab=gnd}
T {half an M_EA unit at the same
density, half its current at rest} 1440 -355 0 0 0.25 0.25 {}
T {three quarters of an M_B1 unit, so M_DA
trips at 1.5 times its rest current, a full
unit left a gap on the return from dropout} 1440 -135 0 0 0.25 0.25 {}
T {one 2000th of M_P,
2.5 uA at 5 mA} 1740 -355 0 0 0.25 0.25 {}
T {10 uA, so the floor sits near
what 20 mA needs, 5 uA oscillated} 1740 -135 0 0 0.25 0.25 {}
T {minimum, drives liftb only} 2040 -135 0 0 0.25 0.25 {}
T {minimum, drives liftb only} 2040 85 0 0 0.25 0.25 {}
T {one M_B2 unit, 0.6 uA,
holds liftb at vin at rest} 2040 -355 0 0 0.25 0.25 {}
T {pull-up, 0.7 um long to soften the lift
after a supply step at 0 mA, 1/0.5 left 126 mV
of overshoot at ff and 0 pF} 2340 -355 0 0 0.25 0.25 {}
T {one M_EA unit, so its
rest current tracks M_EA} 1440 305 0 0 0.25 0.25 {}
T {one M_B1 unit at twice its length,
so M_DB trips at half its rest current} 1440 525 0 0 0.25 0.25 {}
T {source on vsense, off at rest, 1 um long
since 0.5 um fired the pull-down late in
the power-up ramp and lifted vout past vg} 1740 305 0 0 0.25 0.25 {}
T {one M_B1 unit, 2.5 uA, turns M_DN off
fast, 1/4 let the pull-down carry vout
past vg at power-up} 1740 525 0 0 0.25 0.25 {}
T {stronger than M_IB,
so the floor wins in dropout} 2040 525 0 0 0.25 0.25 {}
T {pull-down, 1 um long because
0.5 um rang after a release
at 0.1 mA and 50 pF} 2340 525 0 0 0.25 0.25 {}
T {gate drive, pull-up} 1400 -540 0 0 0.35 0.35 {}
T {gate drive, pull-down} 1400 140 0 0 0.35 0.35 {}
T {supply feed-forward} 0 700 0 0 0.35 0.35 {}
T {six units, 10.9 pF, carries the
ripple current that the gate needs
through M_FF, bottom plate on vin} 60 900 0 0 0.25 0.25 {}
T {low threshold, 2/4 at about 0.5 uA,
splits the headroom under vin between
M_B2 (ss, 5 mA) and M_FF (ff, 0 mA)} 480 690 0 0 0.25 0.25 {}
T {about 0.5 uA from vbn} 200 960 0 0 0.25 0.25 {}
T {540 kOhm with C_FG,
corner near 160 kHz} 470 1015 0 0 0.25 0.25 {}
T {1.8 pF, holds the cascode
gate still above the corner} 675 1010 0 0 0.25 0.25 {}
T {low threshold, 8 fingers of 6 um,
weak inversion for gm and for
headroom at ff and 0 mA} 835 720 0 0 0.25 0.25 {}
T {six units of 0.6 uA, more
gm in M_FF at 10 MHz} 960 905 0 0 0.25 0.25 {}
T {takes the M_FB current
out of node a, so I_EA holds} 1200 1020 0 0 0.25 0.25 {}
