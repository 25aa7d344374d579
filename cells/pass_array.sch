v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/pass_array.py} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=gate}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=a}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vout}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vsense}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_P W=20 L=0.15 nf=4 mult=100 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vin}
T {100 units of 4 x 5 um, 5 mA at V_SG 1.0 V with 0.27 V drop at ss and -20 C} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R_M W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=cm_top}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=vin}
T {0.73 kohm at tt in series with C_M, a zero that lifts the margin at 0 mA and 50 pF; over the vin well} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C_M model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=cm_top}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=vsense}
T {9 pF Miller capacitance, returned to the sense line} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C_C model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=vsense}
T {11 pF indirect compensation into node a, returned to the sense line} 1330 40 0 0 0.2 0.2 {}
