v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -140 200 -140 {lab=vsh}
N 200 -140 200 -130 {lab=vsh}
N 200 -70 200 -40 {lab=vg}
N 200 -40 440 -40 {lab=vg}
N 440 -40 540 -40 {lab=vg}
N 540 -40 640 -40 {lab=vg}
N 200 -140 540 -140 {lab=vsh}
N 540 -140 540 -130 {lab=vsh}
N 540 -70 540 -40 {lab=vg}
N 0 -200 480 -200 {lab=boost}
N 480 -200 480 -100 {lab=boost}
N 480 -100 500 -100 {lab=boost}
N 440 -40 440 -10 {lab=vg}
N 180 -100 160 -100 {lab=gnd}
N 160 -100 160 100 {lab=gnd}
N 440 50 440 100 {lab=gnd}
N 0 100 160 100 {lab=gnd}
N 160 100 440 100 {lab=gnd}
N 440 100 640 100 {lab=gnd}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=vsh}
C {opin.sym} 640 -40 0 0 {name=p2 lab=vg}
C {iopin.sym} 0 100 0 1 {name=p3 lab=gnd}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=boost}
C {sky130_fd_pr/nfet3_01v8.sym} 520 -100 0 0 {name=M_FB W=1 L=0.5 body=gnd nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {2 kOhm across R_F while the lines
are boosted, so vg has resettled
to vsh at the release} 700 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R_F W=0.35 L=148 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 20 0 0 {name=C_F model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {150 kOhm, with C_F a 27 kHz
pole on the reference} 180 0 0 0 0.25 0.25 {}
T {40 pF, 3 tau of 6 us fit
the start-up budget} 580 0 0 0 0.25 0.25 {}
