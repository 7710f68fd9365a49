v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term} 60 20 0 0 0.5 0.5 {}
T {50 ohm at 48 ohm/sq,
4 um wide for current
and matching} 110 160 0 0 0.2 0.2 {}
T {twin of R1} 190 290 0 0 0.2 0.2 {}
T {about 2 pF, holds the tap
below 50 ohm past 100 MHz} 640 280 0 0 0.2 0.2 {}
N 60 120 300 120 {lab=RXP}
N 300 120 300 150 {lab=RXP}
N 300 210 300 240 {lab=CT}
N 300 240 300 270 {lab=CT}
N 300 240 540 240 {lab=CT}
N 540 240 540 270 {lab=CT}
N 300 330 300 380 {lab=RXN}
N 60 380 300 380 {lab=RXN}
N 540 330 540 460 {lab=VSS}
N 60 460 820 460 {lab=VSS}
C {devices/iopin.sym} 60 120 0 1 {name=p0 lab=RXP}
C {devices/iopin.sym} 60 380 0 1 {name=p1 lab=RXN}
C {devices/iopin.sym} 60 460 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 300 180 0 0 {name=R1 W=4 L=4.1 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 300 300 0 0 {name=R2 W=4 L=4.1 mult=1 model=res_generic_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 300 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 440 240 0 0 {name=l1 lab=CT}
