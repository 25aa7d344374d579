v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/cafvf_loop.py} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vsense}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vout}
C {ipin.sym} -200 20 0 0 {name=p4 lab=vg}
C {iopin.sym} -200 60 0 0 {name=p5 lab=gate}
C {iopin.sym} -200 100 0 0 {name=p6 lab=a}
C {ipin.sym} -200 140 0 0 {name=p7 lab=vbn}
C {ipin.sym} -200 180 0 0 {name=p8 lab=vbp}
C {ipin.sym} -200 220 0 0 {name=p9 lab=vbc}
C {iopin.sym} -200 260 0 0 {name=p10 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_EA1 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vsense}
T {one of four replica units, 2.5 uA each, long for low DIBL} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M_EA2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vsense}
T {one of four replica units, 2.5 uA each, long for low DIBL} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M_EA3 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vsense}
T {one of four replica units, 2.5 uA each, long for low DIBL} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M_EA4 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vsense}
T {one of four replica units, 2.5 uA each, long for low DIBL} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_CN W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 200 0 1 {name=l18 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {20 uA near weak inversion, so node a is fast} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M_B1 W=48 L=4 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 200 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 230 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 200 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {12 mirror units, 30 uA, long for low gm and noise} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M_B2 W=128 L=4 nf=32 mult=1 ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 200 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 170 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 200 0 0 {name=l28 sig_type=std_logic lab=vin}
T {32 mirror units of 0.6 uA, so it keeps saturation at the 0.2 V that the pass device leaves it at ff and 0 mA} 910 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M_B3 W=32 L=4 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l29 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1240 200 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 230 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 200 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {8 mirror units, 20 uA bleed lifts gm_pass at zero load} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C_HOLD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=hold}
T {0.45 pF, hold follows vin from 0 V} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=M_HK W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 430 0 0 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 400 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 370 0 0 {name=l37 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 400 0 0 {name=l38 sig_type=std_logic lab=vin}
T {weak, tens of nA, keeps hold up on a slow ramp} 490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M_HR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 860 430 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 400 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {release} 910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=M_HIP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l43 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1240 400 0 1 {name=l44 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 370 0 0 {name=l45 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 400 0 0 {name=l46 sig_type=std_logic lab=vin}
T {inverter} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M_HIN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 600 0 1 {name=l48 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {inverter} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M_GH W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l51 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 600 0 1 {name=l52 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 440 570 0 0 {name=l53 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 600 0 0 {name=l54 sig_type=std_logic lab=vin}
T {low threshold, holds the gate at vin from 0.4 V of supply, 1 um long since 0.35 um leaked 4 mV of vout at ff} 490 640 0 0 0.2 0.2 {}
