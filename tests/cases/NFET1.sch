v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -20 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 20 0 0 0 {name=p4 lab=B}
