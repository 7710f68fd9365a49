v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_rail} 60 20 0 0 0.5 0.5 {}
T {about 500 ohm, 18 mV drop at the
stage and gate current of ss_cold} 110 170 0 0 0.2 0.2 {}
T {about 48 pF of gate in 4800 um2,
tau 25 ns against the 20 ns ripple
period, passes a sixth of the
ripple to VDDL} 560 400 0 0 0.2 0.2 {}
N 60 120 760 120 {lab=VDD}
N 300 120 300 160 {lab=VDD}
N 300 220 300 280 {lab=VDDL}
N 300 280 680 280 {lab=VDDL}
N 300 280 300 420 {lab=VDDL}
N 300 420 380 420 {lab=VDDL}
N 420 390 420 340 {lab=VSS}
N 420 340 540 340 {lab=VSS}
N 540 340 540 540 {lab=VSS}
N 420 450 420 540 {lab=VSS}
N 60 540 760 540 {lab=VSS}
C {devices/iopin.sym} 60 120 0 1 {name=p0 lab=VDD}
C {devices/opin.sym} 680 280 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} 60 540 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 300 190 0 0 {name=RF W=2 L=20.5 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 420 0 0 {name=MC W=1200 L=4 nf=120 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
