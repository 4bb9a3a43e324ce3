v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mbias_diode
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 630 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mtail
L=1
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 600 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 630 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mpair1
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l9 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 180 300 0 0 {name=l10 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} 220 330 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mpair2
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 270 2 0 {name=l13 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} 420 330 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 300 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mload1
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l17 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 220 -30 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mload2
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l21 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 420 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Mchop_in1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -380 170 2 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -420 200 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -380 230 2 0 {name=l27 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} -380 200 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 350 0 0 {name=Mchop_in2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -380 320 2 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -420 350 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -380 380 2 0 {name=l31 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} -380 350 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 200 0 0 {name=Mchop_in3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -230 170 2 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} -270 200 0 0 {name=l34 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -230 230 2 0 {name=l35 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} -230 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 350 0 0 {name=Mchop_in4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -230 320 2 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} -270 350 0 0 {name=l38 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -230 380 2 0 {name=l39 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} -230 350 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mchop_out1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l41 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 720 30 2 0 {name=l43 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 720 0 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mchop_out2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 120 2 0 {name=l45 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 680 150 0 0 {name=l46 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 720 180 2 0 {name=l47 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 720 150 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=Mchop_out3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 -30 2 0 {name=l49 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 830 0 0 0 {name=l50 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 870 30 2 0 {name=l51 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 870 0 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=Mchop_out4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 120 2 0 {name=l53 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 830 150 0 0 {name=l54 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 870 180 2 0 {name=l55 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 870 150 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mstage2
L=0.5
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 30 2 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 0 0 0 {name=l58 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 1120 -30 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=Mstage2_sink
L=1
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 300 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 330 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=Cmiller model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 -170 0 0 {name=l66 sig_type=std_logic lab=stage1_out}
C {ipin.sym} -700 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -700 120 0 0 {name=p4 lab=phi1}
C {ipin.sym} -700 160 0 0 {name=p5 lab=phi2}
C {opin.sym} -700 200 0 0 {name=p6 lab=out}
C {iopin.sym} -700 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 280 0 0 {name=p8 lab=vss}
