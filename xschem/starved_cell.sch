v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* starved_cell.sch  non-inverting current-starved delay cell
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -500 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=RESET}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}

T {Sizing} -400 -220 0 0 0.3 0.3 {}
T {X and OUT are driven up and down at one speed, because the
replica carries the falling clock edge 2 ns behind the rising
one, and 60 ps per cell of rise-fall skew closes or fills
the 2 ns pulse by tap 32.
Headers have 1.8 times the footer W/L (lvt PMOS against NMOS).
Starving devices share their L with the bias_gen diodes, and
the switches are sized for the maximum-bias delay at ss, 1.7 V, 85 C.
Widths are 1.8 times a schematic-only sizing, to carry the
14 fF of drawn wiring on each cell's nodes.} -400 -180 0 0 0.2 0.2 {}

T {First stage, IN to X} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=M1 W=19 L=0.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -290 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l4 lab=HEAD1}
T {X rise, current of M4} 60 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=M2 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=HEAD1}
C {lab_pin.sym} 20 -140 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -110 0 0 {name=l8 lab=X}
T {switch, 1.5 times M3 for equal
rise and fall of X} 60 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3 W=2.95 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=FOOT1}
T {lvt switch, turns on early on the
slow IN edge. 0.44 um2, because its
threshold sets much of the stage sigma} 60 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M4 W=10.2 L=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=FOOT1}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
T {Launch footer, X fall.
4.3 um2 for the stage sigma,
W/L 24 for the maximum bias} 60 100 0 0 0.2 0.2 {}

T {Second stage, X to OUT} 360 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 0 0 {name=M5 W=32.8 L=0.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 420 -290 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -260 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -230 0 0 {name=l20 lab=HEAD2}
T {Launch header, OUT rise.
14 um2 for the stage sigma} 460 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -140 0 0 {name=M6 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l21 lab=X}
C {lab_pin.sym} 420 -170 0 0 {name=l22 lab=HEAD2}
C {lab_pin.sym} 420 -140 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -110 0 0 {name=l24 lab=OUT}
T {switch} 460 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M7 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=FOOT2}
T {lvt switch} 460 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M8 W=17.4 L=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 420 90 0 0 {name=l30 lab=FOOT2}
C {lab_pin.sym} 420 120 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=VSS}
T {OUT fall, current of M5} 460 110 0 0 0.2 0.2 {}

T {Reset} 660 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M9 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l33 lab=RESET}
C {lab_pin.sym} 720 -30 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 720 0 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 30 0 0 {name=l36 lab=VSS}
T {Ratioed: pulls OUT low against the
starved header until X rises one stage
later. A series reset PMOS in the pull-up
cost too much launch delay at ss, 1.7 V.
Sized to win against the header at
VCTRL = VDD at ss, 1.7 V, 85 C with the
whole line high, so every tap clears
together whatever the bias} 760 -20 0 0 0.2 0.2 {}
