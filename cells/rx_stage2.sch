v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -440 -20 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -440 200 0 0 {name=p1 lab=INN}
C {devices/opin.sym} 440 -20 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -440 280 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -440 -320 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -440 360 0 1 {name=p5 lab=VSS}
N -440 -320 440 -320 {lab=VDD}
N -440 360 440 360 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -180 60 0 0 {name=MNA W=6 L=0.15 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
T {MNA: bias half, n side, 6 um for
100 uA through S2's wiring at ss_cold} -430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -180 -100 0 0 {name=MPA W=12 L=0.35 nf=4 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
T {MPA: bias half, p side, 12 um, twice MNA;
less gate load on the preamplifier's PP} -430 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 60 0 1 {name=MNB W=6 L=0.15 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
T {MNB: output half, twin of MNA} 430 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -100 0 1 {name=MPB W=12 L=0.35 nf=4 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
T {MPB: output half, twin of MPA} 430 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -20 190 0 0 {name=MNT W=20 L=0.15 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
T {n tail on the self-bias node, 20 um;
evens the S2 edges of ss_hot at the
preamplifier's 0.79 V output level} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -250 0 0 {name=MPT W=60 L=0.35 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
T {p tail on the self-bias node, 60 um;
speeds the S2 rise of ss_cold at the
preamplifier's 0.8 to 0.86 V output level} 100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 280 0 0 {name=MNE W=12 L=0.15 nf=4 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
T {enable, wide to keep its drop under 20 mV} 100 270 0 0 0.2 0.2 {}
N -440 -20 -240 -20 {lab=INP}
N -240 -100 -240 -20 {lab=INP}
N -240 -20 -240 60 {lab=INP}
N -240 -100 -200 -100 {lab=INP}
N -240 60 -200 60 {lab=INP}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l1 lab=INN}
C {devices/lab_pin.sym} 200 60 0 1 {name=l2 lab=INN}
N 0 -320 0 -280 {lab=VDD}
N 0 -220 0 -170 {lab=PT}
C {devices/lab_pin.sym} 0 -195 0 1 {name=l3 lab=PT}
N -160 -170 0 -170 {lab=PT}
N 0 -170 160 -170 {lab=PT}
N -160 -170 -160 -130 {lab=PT}
N 160 -170 160 -130 {lab=PT}
N -160 -70 -160 -20 {lab=VB}
N -160 -20 -160 30 {lab=VB}
N -160 -20 -40 -20 {lab=VB}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l4 lab=VB}
N -40 -250 -40 -20 {lab=VB}
N -40 -20 -40 190 {lab=VB}
N 160 -70 160 -20 {lab=OUT}
N 160 -20 160 30 {lab=OUT}
N 160 -20 300 -20 {lab=OUT}
N 300 -20 440 -20 {lab=OUT}
N 300 -60 300 -20 {lab=OUT}
N -160 90 -160 130 {lab=NT}
N 160 90 160 130 {lab=NT}
N -160 130 0 130 {lab=NT}
N 0 130 160 130 {lab=NT}
N 0 130 0 160 {lab=NT}
C {devices/lab_pin.sym} 0 145 0 1 {name=l5 lab=NT}
N 0 220 0 250 {lab=NE}
C {devices/lab_pin.sym} 0 235 0 1 {name=l6 lab=NE}
N -440 280 -40 280 {lab=EN}
N 0 310 0 360 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -90 0 0 {name=RFB W=0.35 L=67 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l7 lab=VB}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l8 lab=VSS}
T {RFB: about 70 kohm
from S2 to VB, keeps VB
off the rails within a bit,
so the edge skew follows
the input common mode
at under half the rate} 240 20 0 0 0.2 0.2 {}
