v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* cp_buffer.sch  unity-gain OTA holding the pump dump node
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -600 -760 0 0 0.3 0.3 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=INN}
C {opin.sym} -480 -700 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -620 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -600 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -540 0 0 {name=p6 lab=VSS}
T {IBIAS is a current drawn out of this pin
(2.2 uA at typical, sunk by charge_pump)} -600 -500 0 0 0.2 0.2 {}

T {Bias} -600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -300 0 0 {name=MB1 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -300 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -540 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -540 -270 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -540 -300 0 0 {name=l4 lab=VDD}
T {diode for the drawn
bias current; fold
sources are 4x} -520 -360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MB2 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} -380 -330 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -380 -270 0 0 {name=l7 lab=NB}
C {lab_pin.sym} -380 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=MB3 W=2.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -180 0 0 {name=l9 lab=NB}
C {lab_pin.sym} -380 -210 0 0 {name=l10 lab=NB}
C {lab_pin.sym} -380 -150 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 -180 0 0 {name=l12 lab=VSS}
T {tail reference,
tail is 3.2x} -360 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -240 -300 0 0 {name=MB4 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -300 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} -220 -330 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -220 -270 0 0 {name=l15 lab=NC}
C {lab_pin.sym} -220 -300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -240 -180 0 0 {name=MB5 W=0.7 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -180 0 0 {name=l17 lab=NC}
C {lab_pin.sym} -220 -210 0 0 {name=l18 lab=NC}
C {lab_pin.sym} -220 -150 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -220 -180 0 0 {name=l20 lab=VSS}
T {weak diode sets NC so
the mirror keeps about
0.15 V across MN3, MN4} -200 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -40 -300 0 0 {name=MB7 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -300 0 0 {name=l21 lab=PC}
C {lab_pin.sym} -20 -330 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -20 -270 0 0 {name=l23 lab=PC}
C {lab_pin.sym} -20 -300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -40 -180 0 0 {name=MB6 W=2.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -180 0 0 {name=l25 lab=NB}
C {lab_pin.sym} -20 -210 0 0 {name=l26 lab=PC}
C {lab_pin.sym} -20 -150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -20 -180 0 0 {name=l28 lab=VSS}
T {weak diode sets PC, fold
sources keep about 0.2 V} 0 -360 0 0 0.2 0.2 {}

T {Input pair and tail} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 240 -180 0 0 {name=MI1 W=8 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 260 -210 0 0 {name=l30 lab=F1}
C {lab_pin.sym} 260 -150 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 260 -180 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -180 0 0 {name=MI2 W=8 L=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l33 lab=INN}
C {lab_pin.sym} 420 -210 0 0 {name=l34 lab=F2}
C {lab_pin.sym} 420 -150 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 420 -180 0 0 {name=l36 lab=VSS}
T {native pair, Vgs near 0.1 V, so the
input reaches down to 0.45 V with the
tail still saturated} 200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=MT W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 340 -70 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 340 -10 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l40 lab=VSS}
T {7 uA, the most the output can sink or
source while the pump pulses one way} 360 -40 0 0 0.2 0.2 {}

T {Folded cascode} 600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -660 0 0 {name=MP1 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -660 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 640 -690 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 640 -630 0 0 {name=l43 lab=F1}
C {lab_pin.sym} 640 -660 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -660 0 0 {name=MP2 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -660 0 0 {name=l45 lab=IBIAS}
C {lab_pin.sym} 840 -690 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 840 -630 0 0 {name=l47 lab=F2}
C {lab_pin.sym} 840 -660 0 0 {name=l48 lab=VDD}
T {8.7 uA each, above the tail
so no cascode starves} 880 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 620 -540 0 0 {name=MP3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -540 0 0 {name=l49 lab=PC}
C {lab_pin.sym} 640 -570 0 0 {name=l50 lab=F1}
C {lab_pin.sym} 640 -510 0 0 {name=l51 lab=X}
C {lab_pin.sym} 640 -540 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -540 0 0 {name=MP4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -540 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 840 -570 0 0 {name=l54 lab=F2}
C {lab_pin.sym} 840 -510 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 840 -540 0 0 {name=l56 lab=VDD}
T {short cascodes keep the fold
pole well above the unity gain} 880 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 620 -420 0 0 {name=MN5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -420 0 0 {name=l57 lab=NC}
C {lab_pin.sym} 640 -450 0 0 {name=l58 lab=X}
C {lab_pin.sym} 640 -390 0 0 {name=l59 lab=Y1}
C {lab_pin.sym} 640 -420 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -420 0 0 {name=MN6 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -420 0 0 {name=l61 lab=NC}
C {lab_pin.sym} 840 -450 0 0 {name=l62 lab=OUT}
C {lab_pin.sym} 840 -390 0 0 {name=l63 lab=Y2}
C {lab_pin.sym} 840 -420 0 0 {name=l64 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MN3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l65 lab=X}
C {lab_pin.sym} 640 -330 0 0 {name=l66 lab=Y1}
C {lab_pin.sym} 640 -270 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 640 -300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 0 {name=MN4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l69 lab=X}
C {lab_pin.sym} 840 -330 0 0 {name=l70 lab=Y2}
C {lab_pin.sym} 840 -270 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 840 -300 0 0 {name=l72 lab=VSS}
T {low-voltage cascode mirror, small
gates keep the mirror pole high} 880 -320 0 0 0.2 0.2 {}

T {Output capacitor} 1100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -300 0 0 {name=CC W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 1120 -270 0 0 {name=l74 lab=VSS}
T {sets the dominant pole (phase margin
74 degrees or more) and holds DUMP while
the pump switches} 1150 -310 0 0 0.2 0.2 {}
