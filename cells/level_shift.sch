v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -160 320 -160 {lab=vref}
N 320 -160 410 -160 {lab=vref}
N 410 -160 680 -160 {lab=vref}
N 320 -160 320 -130 {lab=vref}
N 320 -100 410 -100 {lab=vref}
N 410 -100 410 -160 {lab=vref}
N 280 -100 260 -100 {lab=vsh}
N 260 -100 260 -50 {lab=vsh}
N 260 -50 320 -50 {lab=vsh}
N 320 -70 320 -50 {lab=vsh}
N 320 -50 320 -30 {lab=vsh}
N 320 -30 320 -10 {lab=vsh}
N 320 -30 680 -30 {lab=vsh}
N 0 20 280 20 {lab=vbn}
N 320 20 410 20 {lab=gnd}
N 410 20 410 100 {lab=gnd}
N 320 50 320 100 {lab=gnd}
N 0 100 320 100 {lab=gnd}
N 320 100 410 100 {lab=gnd}
N 410 100 680 100 {lab=gnd}
C {iopin.sym} 0 -160 0 1 {name=p1 lab=vref}
C {opin.sym} 680 -30 0 0 {name=p2 lab=vsh}
C {ipin.sym} 0 20 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 100 0 1 {name=p4 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M_R W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M_S W=4.4 L=4 nf=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
T {one M_EA unit at nearly its
current, so equal current density} 440 -120 0 0 0.25 0.25 {}
T {1.1 mirror units, 2.75 uA, so vout sits centred} 440 30 0 0 0.25 0.25 {}
