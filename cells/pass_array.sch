v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -300 780 -300 {lab=vin}
N 780 -300 890 -300 {lab=vin}
N 890 -300 1120 -300 {lab=vin}
N 780 -300 780 -250 {lab=vin}
N 780 -220 890 -220 {lab=vin}
N 890 -220 890 -300 {lab=vin}
N 460 -140 420 -140 {lab=vin}
N 0 -220 480 -220 {lab=gate}
N 480 -220 740 -220 {lab=gate}
N 480 -220 480 -170 {lab=gate}
N 780 -190 780 -160 {lab=vout}
N 780 -160 1120 -160 {lab=vout}
N 480 -110 480 -50 {lab=cm_top}
N 0 -40 120 -40 {lab=a}
N 120 -40 120 10 {lab=a}
N 120 70 120 100 {lab=vsense}
N 480 10 480 100 {lab=vsense}
N 120 100 480 100 {lab=vsense}
N 480 100 1120 100 {lab=vsense}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vin}
C {iopin.sym} 0 -220 0 1 {name=p2 lab=gate}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=a}
C {iopin.sym} 1120 -160 0 0 {name=p4 lab=vout}
C {iopin.sym} 1120 100 0 0 {name=p5 lab=vsense}
C {sky130_fd_pr/pfet_01v8.sym} 760 -220 0 0 {name=M_P W=20 L=0.15 nf=4 mult=100 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 480 -140 0 0 {name=R_M W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -140 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} 480 -80 0 1 {name=l2 sig_type=std_logic lab=cm_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -20 0 0 {name=C_M model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 40 0 0 {name=C_C model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
T {100 units of 4 x 5 um, 5 mA
with 0.27 V drop at ss, -20 C} 920 -250 0 0 0.25 0.25 {}
T {0.73 kOhm at tt, over a vin well,
its zero lifts the margin at 0 mA, 50 pF} 600 -140 0 0 0.25 0.25 {}
T {9.1 pF Miller capacitor,
returned to the sense line} 600 -20 0 0 0.25 0.25 {}
T {10.9 pF into node a,
returned to the sense line} 240 20 0 0 0.25 0.25 {}
