v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias_diode
L=4
W=4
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
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mbias_copy
L=4
W=4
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
C {lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mbias_pref
L=2
W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 30 2 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mcasc_bias_src
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 30 2 0 {name=l15 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mcasc_bias_diode
L=10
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
C {lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mtail
L=2
W=192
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
C {lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 30 2 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mpair1
L=1.5
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} 20 330 2 0 {name=l27 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 20 300 2 0 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mpair2
L=1.5
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} 320 330 2 0 {name=l31 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 320 300 2 0 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mpcasc1
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l33 sig_type=std_logic lab=pair_d1}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 2 0 {name=l35 sig_type=std_logic lab=casc_d1}
C {lab_pin.sym} 620 300 2 0 {name=l36 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mpcasc2
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l37 sig_type=std_logic lab=pair_d2}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 330 2 0 {name=l39 sig_type=std_logic lab=casc_d2}
C {lab_pin.sym} 920 300 2 0 {name=l40 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mncasc1
L=1
W=16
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
C {lab_pin.sym} 1220 270 2 0 {name=l41 sig_type=std_logic lab=casc_d1}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 330 2 0 {name=l43 sig_type=std_logic lab=load_d1}
C {lab_pin.sym} 1220 300 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mncasc2
L=1
W=16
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
C {lab_pin.sym} 1520 270 2 0 {name=l45 sig_type=std_logic lab=casc_d2}
C {lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1520 330 2 0 {name=l47 sig_type=std_logic lab=load_d2}
C {lab_pin.sym} 1520 300 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mload1
L=6
W=36
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l49 sig_type=std_logic lab=load_d1}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 630 2 0 {name=l51 sig_type=std_logic lab=load_s1}
C {lab_pin.sym} 20 600 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mload2
L=6
W=36
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l53 sig_type=std_logic lab=load_d2}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 320 630 2 0 {name=l55 sig_type=std_logic lab=load_s2}
C {lab_pin.sym} 320 600 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mdegen1
L=5.5
W=4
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
C {lab_pin.sym} 620 570 2 0 {name=l57 sig_type=std_logic lab=load_s1}
C {lab_pin.sym} 580 600 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Mdegen2
L=5.5
W=4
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
C {lab_pin.sym} 920 570 2 0 {name=l61 sig_type=std_logic lab=load_s2}
C {lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 630 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mchop_in1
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
C {lab_pin.sym} 1220 570 2 0 {name=l65 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1220 630 2 0 {name=l67 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} 1220 600 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Mchop_in2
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
C {lab_pin.sym} 1520 570 2 0 {name=l69 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 600 0 0 {name=l70 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 630 2 0 {name=l71 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} 1520 600 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mchop_in3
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
C {lab_pin.sym} 20 870 2 0 {name=l73 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 930 2 0 {name=l75 sig_type=std_logic lab=pair_g1}
C {lab_pin.sym} 20 900 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=Mchop_in4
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
C {lab_pin.sym} 320 870 2 0 {name=l77 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 900 0 0 {name=l78 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 320 930 2 0 {name=l79 sig_type=std_logic lab=pair_g2}
C {lab_pin.sym} 320 900 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Mchop_out1
L=0.15
W=4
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
C {lab_pin.sym} 620 870 2 0 {name=l81 sig_type=std_logic lab=casc_d1}
C {lab_pin.sym} 580 900 0 0 {name=l82 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 930 2 0 {name=l83 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 620 900 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=Mchop_out2
L=0.15
W=4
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
C {lab_pin.sym} 920 870 2 0 {name=l85 sig_type=std_logic lab=casc_d2}
C {lab_pin.sym} 880 900 0 0 {name=l86 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 920 930 2 0 {name=l87 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 920 900 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mchop_out3
L=0.15
W=4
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
C {lab_pin.sym} 1220 870 2 0 {name=l89 sig_type=std_logic lab=casc_d2}
C {lab_pin.sym} 1180 900 0 0 {name=l90 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1220 930 2 0 {name=l91 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1220 900 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=Mchop_out4
L=0.15
W=4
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
C {lab_pin.sym} 1520 870 2 0 {name=l93 sig_type=std_logic lab=casc_d1}
C {lab_pin.sym} 1480 900 0 0 {name=l94 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 930 2 0 {name=l95 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 1520 900 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mstage2
L=6
W=36
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 20 1230 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=Mstage2_load
L=2
W=320
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 1170 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 1230 2 0 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1200 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Cmiller model=cap_mim_m3_1 W=50 L=50 MF=4 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 30 0 0 {name=l106 sig_type=std_logic lab=miller_mid}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 300 0 0 {name=Rnull
W=2
L=3.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 270 0 0 {name=l107 sig_type=std_logic lab=miller_mid}
C {lab_pin.sym} 1900 330 0 0 {name=l108 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 1880 300 0 0 {name=l109 sig_type=std_logic lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phi1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi2}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
