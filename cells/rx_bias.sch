v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_bias} 40 0 0 0 0.5 0.5 {}
T {reference and mirrors} 60 90 0 0 0.4 0.4 {}
T {cascode replicas} 1380 90 0 0 0.4 0.4 {}
T {enable switches} 1980 90 0 0 0.4 0.4 {}
T {wake timer} 2620 90 0 0 0.4 0.4 {}
T {READY gate} 3420 90 0 0 0.4 0.4 {}
T {switch key} 4480 90 0 0 0.4 0.4 {}
T {takes IBIAS while EN is low,
one reference unit keeps
the pin a diode drop up} 210 520 0 0 0.2 0.2 {}
T {closes the MD1 path when
EN is low, at the VSS end
for full overdrive} 210 680 0 0 0.2 0.2 {}
T {opens the reference when EN is low,
wide to drop under 80 mV at ss_cold} 690 360 0 0 0.2 0.2 {}
T {15.6 kohm, the 20 uA lifts the
cascode gate 0.26 to 0.37 V over NX,
MR1's Vdsat plus 0.2 V or more} 720 470 0 0 0.2 0.2 {}
T {low-voltage cascode, lvt keeps
MR1's drain 0.1 V above MA1's} 700 610 0 0 0.2 0.2 {}
T {reference unit,
2 uA/um for low Vdsat} 440 880 0 0 0.2 0.2 {}
T {bypass of MS2 and RF, lvt
for 0.75 V at ss_cold,
small for injection} 990 785 0 0 0.2 0.2 {}
T {isolates the filtered
node when EN is low} 700 950 0 0 0.2 0.2 {}
T {about 40 kohm, filter
corner near 2.5 MHz} 860 950 0 0 0.2 0.2 {}
T {about 1.3 pF, tau near
60 ns with the tail gates} 1050 950 0 0 0.2 0.2 {}
T {two p units of 12/0.5,
lvt for headroom at ss_cold} 1270 345 0 0 0.2 0.2 {}
T {cascode of MA1} 1230 715 0 0 0.2 0.2 {}
T {two units, 40 uA
into the VBP diode} 1230 880 0 0 0.2 0.2 {}
T {15.6 kohm, holds the fold sources
0.3 V below VDD, their Vdsat
plus 100 mV at ss_hot} 1470 300 0 0 0.2 0.2 {}
T {replica of the top cascode at
its density for 800 uA, so VCP
tracks its Vsg} 1470 580 0 0 0.2 0.2 {}
T {cascode of MC1} 1470 715 0 0 0.2 0.2 {}
T {one unit, 20 uA
into the VCP diode} 1470 880 0 0 0.2 0.2 {}
T {one p unit, 20 uA
into the VCN diode} 1770 290 0 0 0.2 0.2 {}
T {replica of the bottom cascode
at its density for 900 uA, so
VCN tracks its Vgs} 1770 715 0 0 0.2 0.2 {}
T {15.6 kohm, lifts VCN 0.3 V above
the replica, the sink's Vdsat
plus 50 mV at ss_hot} 1770 885 0 0 0.2 0.2 {}
T {enable inverter} 2070 715 0 0 0.2 0.2 {}
T {enable inverter} 2070 880 0 0 0.2 0.2 {}
T {turns the p sources off} 2270 345 0 0 0.2 0.2 {}
T {parks VCP at VDD} 2470 345 0 0 0.2 0.2 {}
T {turns the output
cascodes off} 2270 880 0 0 0.2 0.2 {}
T {parks VCN at VSS} 2470 880 0 0 0.2 0.2 {}
T {timer source, 1/12 of a p unit
sets the pulse with CW} 2730 290 0 0 0.2 0.2 {}
T {clears the timer,
minimum size} 2730 880 0 0 0.2 0.2 {}
T {timer cap, 0.8 pF holds
WAKE 140 ns or more
past settling} 2850 880 0 0 0.2 0.2 {}
T {wake NOR, series p pair
drives only the gate of MW1} 3130 280 0 0 0.2 0.2 {}
T {long to limit crowbar
on the slow timer ramp} 3130 420 0 0 0.2 0.2 {}
T {long to limit crowbar
on the slow timer ramp} 3050 880 0 0 0.2 0.2 {}
T {minimum size, drops WAKE
as soon as ENB rises} 3290 880 0 0 0.2 0.2 {}
T {timer inverter, long to
limit crowbar on the ramp} 3530 605 0 0 0.2 0.2 {}
T {timer inverter, long to
limit crowbar on the ramp} 3530 880 0 0 0.2 0.2 {}
T {READY high only with EN high,
the timer run out and WAKE low} 3870 280 0 0 0.2 0.2 {}
T {TB holds READY low through
the EN edge while WAKE rises} 3870 420 0 0 0.2 0.2 {}
T {WAKE in the stack, so READY
never rises before the pulse ends} 3870 560 0 0 0.2 0.2 {}
T {ready NOR} 3770 880 0 0 0.2 0.2 {}
T {ready NOR} 3990 880 0 0 0.2 0.2 {}
T {drops READY as soon
as ENB rises} 4210 880 0 0 0.2 0.2 {}
N 40 160 4960 160 {lab=VDD}
N 40 1000 4960 1000 {lab=VSS}
N 40 300 200 300 {lab=IBIAS}
N 200 300 560 300 {lab=IBIAS}
N 200 300 200 400 {lab=IBIAS}
N 200 400 200 450 {lab=IBIAS}
N 160 480 160 400 {lab=IBIAS}
N 160 400 200 400 {lab=IBIAS}
N 200 510 200 610 {lab=ND}
N 200 670 200 1000 {lab=VSS}
N 120 640 160 640 {lab=ENB}
N 560 300 560 350 {lab=IBIAS}
N 480 380 520 380 {lab=ENB}
N 560 410 560 440 {lab=NIN}
N 560 440 560 470 {lab=NIN}
N 560 440 1140 440 {lab=NIN}
N 1140 440 1140 680 {lab=NIN}
N 1140 680 1180 680 {lab=NIN}
N 540 500 510 500 {lab=VSS}
N 560 530 560 590 {lab=NX}
N 560 590 560 650 {lab=NX}
N 560 590 680 590 {lab=NX}
N 680 590 680 720 {lab=NX}
N 600 680 640 680 {lab=NIN}
N 560 710 560 810 {lab=NR}
N 560 870 560 1000 {lab=VSS}
N 600 840 680 840 {lab=NX}
N 680 840 720 840 {lab=NX}
N 750 880 750 920 {lab=EN}
N 750 920 710 920 {lab=EN}
N 780 840 820 840 {lab=NF}
N 850 860 850 1000 {lab=VSS}
N 680 840 680 720 {lab=NX}
N 680 720 980 720 {lab=NX}
N 980 780 980 840 {lab=VBN}
N 920 750 940 750 {lab=WAKE}
N 880 840 980 840 {lab=VBN}
N 980 840 1040 840 {lab=VBN}
N 1040 840 1040 880 {lab=VBN}
N 1040 940 1040 1000 {lab=VSS}
N 1040 840 1180 840 {lab=VBN}
N 1220 870 1220 1000 {lab=VSS}
N 1220 710 1220 810 {lab=NA}
N 1220 160 1220 210 {lab=VDD}
N 1220 270 1220 320 {lab=VBP}
N 1220 320 1220 450 {lab=VBP}
N 1220 450 1220 650 {lab=VBP}
N 1260 240 1260 320 {lab=VBP}
N 1260 320 1220 320 {lab=VBP}
N 1220 450 1280 450 {lab=VBP}
N 1380 840 1420 840 {lab=VBN}
N 1460 870 1460 1000 {lab=VSS}
N 1380 680 1420 680 {lab=NIN}
N 1460 710 1460 810 {lab=NC}
N 1420 420 1420 480 {lab=VCP}
N 1420 480 1460 480 {lab=VCP}
N 1460 450 1460 480 {lab=VCP}
N 1460 480 1460 560 {lab=VCP}
N 1460 560 1460 650 {lab=VCP}
N 1460 560 1520 560 {lab=VCP}
N 1460 160 1460 230 {lab=VDD}
N 1460 290 1460 390 {lab=NSHP}
N 1440 260 1410 260 {lab=VSS}
N 1760 160 1760 210 {lab=VDD}
N 1680 240 1720 240 {lab=VBP}
N 1760 270 1760 450 {lab=VCN}
N 1760 450 1760 620 {lab=VCN}
N 1760 620 1760 650 {lab=VCN}
N 1760 450 1820 450 {lab=VCN}
N 1720 680 1720 620 {lab=VCN}
N 1720 620 1760 620 {lab=VCN}
N 1760 710 1760 810 {lab=NSH}
N 1760 870 1760 1000 {lab=VSS}
N 1740 840 1720 840 {lab=VSS}
N 1720 840 1720 1000 {lab=VSS}
N 2060 160 2060 650 {lab=VDD}
N 2060 870 2060 1000 {lab=VSS}
N 2020 680 2020 760 {lab=EN}
N 2020 760 2020 840 {lab=EN}
N 1980 760 2020 760 {lab=EN}
N 2060 710 2060 760 {lab=ENB}
N 2060 760 2060 810 {lab=ENB}
N 2060 760 2180 760 {lab=ENB}
N 2180 760 2180 840 {lab=ENB}
N 2180 840 2220 840 {lab=ENB}
N 2180 760 2380 760 {lab=ENB}
N 2380 760 2380 840 {lab=ENB}
N 2380 840 2420 840 {lab=ENB}
N 2260 870 2260 1000 {lab=VSS}
N 2260 810 2260 790 {lab=NIN}
N 2260 790 2320 790 {lab=NIN}
N 2460 870 2460 1000 {lab=VSS}
N 2460 810 2460 790 {lab=VCN}
N 2460 790 2520 790 {lab=VCN}
N 2260 160 2260 210 {lab=VDD}
N 2260 270 2260 300 {lab=VBP}
N 2260 300 2320 300 {lab=VBP}
N 2460 160 2460 210 {lab=VDD}
N 2460 270 2460 300 {lab=VCP}
N 2460 300 2520 300 {lab=VCP}
N 2180 240 2220 240 {lab=EN}
N 2180 240 2180 330 {lab=EN}
N 2180 330 2380 330 {lab=EN}
N 2380 330 2380 240 {lab=EN}
N 2380 240 2420 240 {lab=EN}
N 2140 330 2180 330 {lab=EN}
N 2720 160 2720 210 {lab=VDD}
N 2640 240 2680 240 {lab=VBP}
N 2720 270 2720 560 {lab=TIMER}
N 2720 560 2720 700 {lab=TIMER}
N 2720 700 2720 810 {lab=TIMER}
N 2720 870 2720 1000 {lab=VSS}
N 2640 840 2680 840 {lab=ENB}
N 2720 700 2840 700 {lab=TIMER}
N 2840 700 2840 730 {lab=TIMER}
N 2840 790 2840 1000 {lab=VSS}
N 2720 560 2960 560 {lab=TIMER}
N 2960 380 2960 560 {lab=TIMER}
N 2960 560 2960 840 {lab=TIMER}
N 3120 160 3120 210 {lab=VDD}
N 3120 270 3120 350 {lab=NW}
N 3040 240 3080 240 {lab=ENB}
N 2960 380 3080 380 {lab=TIMER}
N 2960 840 3000 840 {lab=TIMER}
N 3200 840 3240 840 {lab=ENB}
N 3120 410 3120 720 {lab=WAKE}
N 3040 720 3120 720 {lab=WAKE}
N 3120 720 3280 720 {lab=WAKE}
N 3040 720 3040 810 {lab=WAKE}
N 3280 720 3280 810 {lab=WAKE}
N 3040 870 3040 1000 {lab=VSS}
N 3280 870 3280 1000 {lab=VSS}
N 3520 160 3520 530 {lab=VDD}
N 3520 870 3520 1000 {lab=VSS}
N 3480 560 3480 700 {lab=TIMER}
N 3480 700 3480 840 {lab=TIMER}
N 3420 700 3480 700 {lab=TIMER}
N 3520 590 3520 700 {lab=TB}
N 3520 700 3520 810 {lab=TB}
N 3520 700 3680 700 {lab=TB}
N 3680 380 3680 700 {lab=TB}
N 3680 700 3680 840 {lab=TB}
N 3860 160 3860 210 {lab=VDD}
N 3860 270 3860 350 {lab=NY}
N 3860 410 3860 490 {lab=NZ}
N 3780 240 3820 240 {lab=ENB}
N 3680 380 3820 380 {lab=TB}
N 3780 520 3820 520 {lab=WAKE}
N 3680 840 3720 840 {lab=TB}
N 3900 840 3940 840 {lab=WAKE}
N 4120 840 4160 840 {lab=ENB}
N 3860 550 3860 720 {lab=READY}
N 3760 720 3860 720 {lab=READY}
N 3860 720 3980 720 {lab=READY}
N 3980 720 4200 720 {lab=READY}
N 4200 720 4360 720 {lab=READY}
C {devices/lab_pin.sym} 4360 720 0 1 {name=l46 lab=READY}
N 3760 720 3760 810 {lab=READY}
N 3980 720 3980 810 {lab=READY}
N 4200 720 4200 810 {lab=READY}
N 3760 870 3760 1000 {lab=VSS}
N 3980 870 3980 1000 {lab=VSS}
N 4200 870 4200 1000 {lab=VSS}
C {devices/iopin.sym} 40 300 0 1 {name=p0 lab=IBIAS}
C {devices/ipin.sym} 40 420 0 0 {name=p1 lab=EN}
C {devices/opin.sym} 4960 400 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} 4960 460 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} 4960 520 0 0 {name=p4 lab=VCN}
C {devices/opin.sym} 4960 580 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} 4960 640 0 0 {name=p9 lab=VSW}
C {devices/opin.sym} 4960 720 0 0 {name=p6 lab=READY}
C {devices/iopin.sym} 40 160 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 40 1000 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 180 480 0 0 {name=MD1 W=10 L=1 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 640 0 0 {name=MS7 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 380 0 0 {name=MS1 W=8 L=0.15 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 560 500 0 0 {name=RCB W=0.69 L=32 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 580 680 0 1 {name=MR2 W=10 L=1 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 840 0 1 {name=MR1 W=10 L=1 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 750 860 3 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 960 750 0 0 {name=MW1 W=2 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 850 840 3 0 {name=RF W=0.69 L=90 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 910 0 0 {name=CF W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 840 0 0 {name=MA1 W=20 L=1 nf=4 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 680 0 0 {name=MA2 W=20 L=1 nf=4 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 240 0 1 {name=MPD W=24 L=0.5 nf=2 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 840 0 0 {name=MC1 W=10 L=1 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 680 0 0 {name=MC2 W=10 L=1 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1440 420 0 0 {name=MPC W=1 L=0.35 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1460 260 0 0 {name=RSHP W=0.69 L=32 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1740 240 0 0 {name=MPN W=12 L=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1740 680 0 0 {name=MNC W=0.6 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1760 840 0 0 {name=RSH W=0.69 L=32 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 680 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2040 840 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 840 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 840 0 0 {name=MS6 W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 240 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 240 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2700 240 0 0 {name=MW2 W=1 L=0.5 nf=1 mult=1 body=VDD model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 760 0 0 {name=CW W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 840 0 0 {name=MW3 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 240 0 0 {name=MW4 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 380 0 0 {name=MW5 W=1 L=0.5 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3260 840 0 0 {name=MW6 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3020 840 0 0 {name=MW7 W=0.42 L=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 560 0 0 {name=MY1 W=1 L=0.5 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 840 0 0 {name=MY2 W=0.42 L=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3840 240 0 0 {name=MY3 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3840 380 0 0 {name=MY4 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3840 520 0 0 {name=MY7 W=1 L=0.15 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4180 840 0 0 {name=MY5 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3740 840 0 0 {name=MY6 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3960 840 0 0 {name=MY8 W=0.42 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 640 0 0 {name=l1 lab=ENB}
C {devices/lab_wire.sym} 200 560 0 0 {name=l2 lab=ND}
C {devices/lab_pin.sym} 480 380 0 0 {name=l3 lab=ENB}
C {devices/lab_wire.sym} 900 440 0 0 {name=l4 lab=NIN}
C {devices/lab_wire.sym} 660 840 0 0 {name=l5 lab=NX}
C {devices/lab_pin.sym} 710 920 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 920 750 0 0 {name=l7 lab=WAKE}
C {devices/lab_wire.sym} 815 840 0 0 {name=l8 lab=NF}
C {devices/lab_wire.sym} 1140 840 0 0 {name=l9 lab=VBN}
C {devices/lab_wire.sym} 1220 760 0 0 {name=l10 lab=NA}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l13 lab=NIN}
C {devices/lab_wire.sym} 1460 760 0 0 {name=l14 lab=NC}
C {devices/lab_pin.sym} 1520 560 0 1 {name=l15 lab=VCP}
C {devices/lab_wire.sym} 1460 340 0 0 {name=l16 lab=NSHP}
C {devices/lab_pin.sym} 1410 260 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l19 lab=VCN}
C {devices/lab_wire.sym} 1760 760 0 0 {name=l20 lab=NSH}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l21 lab=EN}
C {devices/lab_wire.sym} 2140 760 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 2320 790 0 1 {name=l23 lab=NIN}
C {devices/lab_pin.sym} 2520 790 0 1 {name=l24 lab=VCN}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l26 lab=VCP}
C {devices/lab_pin.sym} 2140 330 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 2640 240 0 0 {name=l28 lab=VBP}
C {devices/lab_pin.sym} 2640 840 0 0 {name=l29 lab=ENB}
C {devices/lab_wire.sym} 2820 560 0 0 {name=l30 lab=TIMER}
C {devices/lab_wire.sym} 3120 310 0 0 {name=l31 lab=NW}
C {devices/lab_pin.sym} 3040 240 0 0 {name=l32 lab=ENB}
C {devices/lab_pin.sym} 3200 840 0 0 {name=l33 lab=ENB}
C {devices/lab_wire.sym} 3220 720 0 0 {name=l34 lab=WAKE}
C {devices/lab_pin.sym} 3420 700 0 0 {name=l35 lab=TIMER}
C {devices/lab_wire.sym} 3620 700 0 0 {name=l36 lab=TB}
C {devices/lab_wire.sym} 3860 310 0 0 {name=l37 lab=NY}
C {devices/lab_wire.sym} 3860 450 0 0 {name=l38 lab=NZ}
C {devices/lab_pin.sym} 3780 240 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 3780 520 0 0 {name=l40 lab=WAKE}
C {devices/lab_pin.sym} 3900 840 0 0 {name=l41 lab=WAKE}
C {devices/lab_pin.sym} 4120 840 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 510 500 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 640 680 0 1 {name=l44 lab=NIN}
C {devices/lab_wire.sym} 560 760 0 0 {name=l45 lab=NR}
C {sky130_fd_pr/res_high_po.sym} 4600 280 0 0 {name=RSW W=0.69 L=110 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 4550 280 0 0 {name=l47 lab=VSS}
C {devices/lab_wire.sym} 4600 450 0 0 {name=l48 lab=VSW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 620 0 0 {name=CSW W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4580 680 0 0 {name=MSK W=5 L=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4540 680 0 0 {name=l49 lab=VBN}
C {devices/lab_wire.sym} 4600 760 0 0 {name=l50 lab=NSK}
C {sky130_fd_pr/nfet3_01v8.sym} 4580 840 0 0 {name=MSE W=1 L=0.15 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4540 840 0 0 {name=l51 lab=EN}
T {about 52 kohm at tt, VSW sits
the key current times RSW, 0.44
to 0.53 V, below VDD} 4620 200 0 0 0.2 0.2 {}
T {half a unit, about 9 uA} 4620 710 0 0 0.2 0.2 {}
T {opens the key
when EN is low} 4620 870 0 0 0.2 0.2 {}
T {about 1 pF to VSS, so VSW
holds against the ripple} 4780 560 0 0 0.2 0.2 {}
N 4600 160 4600 250 {lab=VDD}
N 4580 280 4550 280 {lab=VSS}
N 4600 310 4600 560 {lab=VSW}
N 4600 560 4600 650 {lab=VSW}
N 4600 560 4760 560 {lab=VSW}
N 4760 560 4760 590 {lab=VSW}
N 4760 650 4760 1000 {lab=VSS}
N 4540 680 4560 680 {lab=VBN}
N 4600 710 4600 810 {lab=NSK}
N 4540 840 4560 840 {lab=EN}
N 4600 870 4600 1000 {lab=VSS}
