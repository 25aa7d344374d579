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
N 0 240 140 240 {lab=vin}
N 140 240 240 240 {lab=vin}
N 240 240 300 240 {lab=vin}
N 300 240 640 240 {lab=vin}
N 640 240 740 240 {lab=vin}
N 740 240 860 240 {lab=vin}
N 860 240 960 240 {lab=vin}
N 960 240 1200 240 {lab=vin}
N 140 260 140 240 {lab=vin}
N 140 290 240 290 {lab=vin}
N 240 290 240 240 {lab=vin}
N 100 290 80 290 {lab=gnd}
N 80 290 80 520 {lab=gnd}
N 300 280 300 240 {lab=vin}
N 140 320 140 370 {lab=hold}
N 300 340 300 370 {lab=hold}
N 140 370 300 370 {lab=hold}
N 300 370 400 370 {lab=hold}
N 400 370 570 370 {lab=hold}
N 400 370 400 400 {lab=hold}
N 360 430 330 430 {lab=vbc}
N 400 460 400 520 {lab=gnd}
N 400 430 500 430 {lab=gnd}
N 500 430 500 520 {lab=gnd}
N 640 270 640 240 {lab=vin}
N 640 300 740 300 {lab=vin}
N 740 300 740 240 {lab=vin}
N 600 300 570 300 {lab=hold}
N 570 300 570 370 {lab=hold}
N 570 370 570 420 {lab=hold}
N 570 420 600 420 {lab=hold}
N 640 330 640 360 {lab=holdb}
N 640 360 640 390 {lab=holdb}
N 640 360 820 360 {lab=holdb}
N 640 450 640 520 {lab=gnd}
N 640 420 740 420 {lab=gnd}
N 740 420 740 520 {lab=gnd}
N 860 330 860 240 {lab=vin}
N 860 360 960 360 {lab=vin}
N 960 360 960 240 {lab=vin}
N 860 390 860 400 {lab=gate}
N 860 400 900 400 {lab=gate}
N 0 520 80 520 {lab=gnd}
N 80 520 400 520 {lab=gnd}
N 400 520 500 520 {lab=gnd}
N 500 520 640 520 {lab=gnd}
N 640 520 740 520 {lab=gnd}
N 740 520 1200 520 {lab=gnd}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 310 0 0 {name=C_HOLD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 290 0 0 {name=M_HK W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 430 0 0 {name=M_HR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 300 0 0 {name=M_HIP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=M_HIN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 360 0 0 {name=M_GH W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 520 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 330 430 0 0 {name=l5 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 900 400 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_wire.sym} 480 370 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_wire.sym} 720 360 0 0 {name=l8 sig_type=std_logic lab=holdb}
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
T {weak, tens of nA, keeps
hold up on a slow ramp} 100 390 0 0 0.25 0.25 {}
T {0.45 pF, hold follows
vin from 0 V} 400 255 0 0 0.25 0.25 {}
T {release} 420 465 0 0 0.25 0.25 {}
T {inverter} 655 455 0 0 0.25 0.25 {}
T {low threshold, holds the gate at vin
from 0.4 V of supply, 1 um long since
0.35 um leaked 4 mV of vout at ff} 880 425 0 0 0.25 0.25 {}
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
