v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -440 -130 0 0 {name=p0 lab=IN}
C {devices/ipin.sym} -440 70 0 0 {name=p1 lab=EN}
C {devices/opin.sym} 480 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -440 -300 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} -440 240 0 1 {name=p4 lab=VSS}
N -440 -300 480 -300 {lab=VDDL}
N -440 240 480 240 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -220 -40 0 0 {name=MNA W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
T {gate, series pair sized for an OUT
rise as fast as its fall} -190 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -220 70 0 0 {name=MNB W=1.26 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
T {gate, EN low forces OUT low} -190 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -220 -220 0 0 {name=MPA W=1.68 L=0.15 nf=1 mult=1 body=VDDL model=pfet_01v8 spiceprefix=X}
T {gate, 1.68 um for a quick
rise of the gate at ss_cold} -190 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -40 -220 0 0 {name=MPB W=1.68 L=0.15 nf=1 mult=1 body=VDDL model=pfet_01v8 spiceprefix=X}
T {gate} -10 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 70 0 0 {name=MNO W=1.3 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
T {driver, fanout near 4 into 22 fF} 210 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -220 0 0 {name=MPO W=3.4 L=0.15 nf=1 mult=1 body=VDDL model=pfet_01v8 spiceprefix=X}
T {driver on the filtered rail against ripple jitter,
2.6 times MNO for even edges at ss_cold} 210 -175 0 0 0.2 0.2 {}
N -440 -130 -280 -130 {lab=IN}
N -280 -220 -280 -130 {lab=IN}
N -280 -130 -280 -40 {lab=IN}
N -280 -220 -240 -220 {lab=IN}
N -280 -40 -240 -40 {lab=IN}
N -440 70 -240 70 {lab=EN}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l1 lab=EN}
N -200 -300 -200 -250 {lab=VDDL}
N -20 -300 -20 -250 {lab=VDDL}
N 200 -300 200 -250 {lab=VDDL}
N -200 -190 -200 -120 {lab=X}
N -20 -190 -20 -120 {lab=X}
N -200 -120 -200 -70 {lab=X}
N -200 -120 -20 -120 {lab=X}
N -20 -120 120 -120 {lab=X}
C {devices/lab_wire.sym} 80 -120 0 0 {name=l2 lab=X}
N -200 -10 -200 40 {lab=NS}
C {devices/lab_pin.sym} -200 15 0 0 {name=l3 lab=NS}
N -200 100 -200 240 {lab=VSS}
N 120 -220 120 -120 {lab=X}
N 120 -120 120 70 {lab=X}
N 120 -220 160 -220 {lab=X}
N 120 70 160 70 {lab=X}
N 200 -190 200 -60 {lab=OUT}
N 200 -60 200 40 {lab=OUT}
N 200 -60 480 -60 {lab=OUT}
N 200 100 200 240 {lab=VSS}
