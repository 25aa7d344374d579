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
N 760 -370 760 -340 {lab=gate}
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
