v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -740 -140 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -740 -100 0 0 {name=p1 lab=INN}
C {devices/opin.sym} 1000 -90 0 0 {name=p2 lab=PP}
C {devices/opin.sym} 1000 90 0 0 {name=p3 lab=PN}
C {devices/ipin.sym} -740 540 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -740 -500 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -740 240 0 0 {name=p6 lab=VCN}
C {devices/ipin.sym} -740 -300 0 0 {name=p7 lab=VCP}
C {devices/ipin.sym} -740 -400 0 0 {name=p10 lab=VSW}
C {devices/iopin.sym} -700 -600 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -700 600 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -260 430 0 0 {name=MN1 W=32 L=0.35 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 430 0 0 {name=l1 lab=INP}
T {MN1 and MN2: n pair, 150 uA
each near 100 mV overdrive} -100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 430 0 1 {name=MN2 W=32 L=0.35 nf=8 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 1 {name=l2 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -320 0 0 {name=MP1 W=256 L=0.35 nf=64 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -160 -320 0 0 {name=l3 lab=INP}
T {MP1 and MP2: p pair, well on its
source, wide for gm and offset
where it works alone} -100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -320 0 1 {name=MP2 W=256 L=0.35 nf=64 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -320 0 1 {name=l4 lab=INN}
C {sky130_fd_pr/nfet3_01v8.sym} -20 530 0 0 {name=MTN W=120 L=1 nf=12 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 530 0 0 {name=l5 lab=VBN}
T {n tail, 12 bias units, 240 uA,
settles within a bit at ss_hot} 120 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -500 0 0 {name=MTP W=180 L=0.5 nf=15 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l6 lab=VBP}
T {p tail, 15 p units, 300 uA} 10 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -540 -500 0 0 {name=MPS1 W=480 L=0.5 nf=40 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
T {folding source, 800 uA, cascode gm
keeps the CM loop's second pole high} -510 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 -500 0 1 {name=MPS2 W=480 L=0.5 nf=40 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l7 lab=VBP}
T {twin of MPS1} 510 -460 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -540 -300 0 0 {name=MPC1 W=40 L=0.35 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
T {top cascode} -510 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 -300 0 1 {name=MPC2 W=40 L=0.35 nf=8 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l8 lab=VCP}
T {twin of MPC1} 510 -260 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -540 240 0 0 {name=MNC1 W=28 L=0.15 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
T {bottom cascode, low input impedance
at the large fold node FN1} -510 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 240 0 1 {name=MNC2 W=28 L=0.15 nf=4 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 240 0 1 {name=l9 lab=VCN}
T {twin of MNC1} 510 280 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -540 480 0 0 {name=MNS1 W=80 L=0.5 nf=16 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 480 0 0 {name=l10 lab=CMS}
T {folding sink on the sensed CM, 600 to
900 uA at an output CM near 0.8 V} -510 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 540 480 0 1 {name=MNS2 W=80 L=0.5 nf=16 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
T {twin of MNS1} 510 520 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 -60 0 0 {name=RL1 W=1.41 L=9.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l11 lab=VSS}
T {RL1: 2.4 kohm load and CM sense,
in a width the generator draws} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 60 2 1 {name=RL2 W=1.41 L=9.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 660 60 0 0 {name=l12 lab=VSS}
T {RL2: twin of RL1
CF2: twin of CF1} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -60 0 0 {name=CF1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CF1: 34 fF across RL1, a zero that
cancels the CMS pole of the CM loop} 640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 60 2 1 {name=CF2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -200 0 1 {name=MSW W=64 L=0.35 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l21 lab=VSW}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l22 lab=PT}
C {devices/lab_pin.sym} 360 -140 0 0 {name=l23 lab=VSS}
T {MSW: current switch, well on PT. Past
VSW plus its Vsg it takes the p tail,
so the tail never starves into the pair
and VSW, not the ripple, ends its range} 420 -170 0 0 0.2 0.2 {}
N -700 -600 1000 -600 {lab=VDD}
N -520 -600 -520 -530 {lab=VDD}
N 0 -600 0 -530 {lab=VDD}
N 520 -600 520 -530 {lab=VDD}
N -700 600 1000 600 {lab=VSS}
N -520 510 -520 600 {lab=VSS}
N 0 560 0 600 {lab=VSS}
N 520 510 520 600 {lab=VSS}
N -740 -500 -560 -500 {lab=VBP}
N -740 -300 -560 -300 {lab=VCP}
N -740 240 -560 240 {lab=VCN}
N 0 -470 0 -380 {lab=PT}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l13 lab=PT}
N -120 -380 -30 -380 {lab=PT}
N -30 -380 0 -380 {lab=PT}
N 0 -380 30 -380 {lab=PT}
N 30 -380 120 -380 {lab=PT}
N -120 -380 -120 -350 {lab=PT}
N 120 -380 120 -350 {lab=PT}
N -120 -320 -30 -320 {lab=PT}
N -30 -320 -30 -380 {lab=PT}
N 120 -320 30 -320 {lab=PT}
N 30 -320 30 -380 {lab=PT}
N -240 460 0 460 {lab=NT}
N 0 460 240 460 {lab=NT}
N 0 460 0 500 {lab=NT}
C {devices/lab_pin.sym} 0 480 0 1 {name=l14 lab=NT}
N -520 -470 -520 -410 {lab=FP1}
N -520 -410 -520 -330 {lab=FP1}
N -520 -410 -240 -410 {lab=FP1}
N -240 400 -240 -410 {lab=FP1}
C {devices/lab_pin.sym} -520 -410 0 0 {name=l15 lab=FP1}
N 520 -470 520 -410 {lab=FP2}
N 520 -410 520 -330 {lab=FP2}
N 240 -410 520 -410 {lab=FP2}
N 240 400 240 -410 {lab=FP2}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l16 lab=FP2}
N -520 270 -520 360 {lab=FN1}
N -520 360 -520 450 {lab=FN1}
N -520 360 -120 360 {lab=FN1}
N -120 -290 -120 360 {lab=FN1}
C {devices/lab_pin.sym} -520 360 0 0 {name=l17 lab=FN1}
N 520 270 520 360 {lab=FN2}
N 520 360 520 450 {lab=FN2}
N 120 360 520 360 {lab=FN2}
N 120 -290 120 360 {lab=FN2}
C {devices/lab_pin.sym} 520 360 0 1 {name=l18 lab=FN2}
N -520 -270 -520 210 {lab=PN}
C {devices/lab_pin.sym} -520 -40 0 0 {name=l19 lab=PN}
N 680 90 880 90 {lab=PN}
N 880 90 1000 90 {lab=PN}
N 520 -270 520 -90 {lab=PP}
N 520 -90 520 210 {lab=PP}
N 520 -90 680 -90 {lab=PP}
N 680 -90 880 -90 {lab=PP}
N 880 -90 1000 -90 {lab=PP}
N 680 -30 680 0 {lab=CMS}
N 680 0 680 30 {lab=CMS}
N 880 -30 880 0 {lab=CMS}
N 880 0 880 30 {lab=CMS}
N 680 0 880 0 {lab=CMS}
C {devices/lab_wire.sym} 820 0 0 0 {name=l20 lab=CMS}
N 610 0 680 0 {lab=CMS}
N 610 0 610 480 {lab=CMS}
N 560 480 610 480 {lab=CMS}
N 360 -230 360 -245 {lab=PT}
N 360 -245 360 -260 {lab=PT}
N 360 -200 330 -200 {lab=PT}
N 330 -200 330 -245 {lab=PT}
N 330 -245 360 -245 {lab=PT}
N 360 -170 360 -140 {lab=VSS}
