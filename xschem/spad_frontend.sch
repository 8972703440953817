v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* spad_frontend.sch  passive quench and Schmitt shaper for the SPAD
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {quench
L 36 gives 37 kohm, 32 to 42 over the
corners. With 50 fF of junction the
anode is back below the low threshold
2.1 to 3.4 ns after an avalanche} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1 L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=ANODE}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=VSS}

T {Schmitt input stack
NMOS 1.5 um against the 0.42/0.5
feedback device puts the rising
threshold at 0.89 to 0.98 V over the
corners, well inside the 1.5 V swing} 240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=ANODE}
C {lab_pin.sym} 420 -200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=pstack}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l8 lab=pstack}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=ANODE}
C {lab_pin.sym} 420 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=shaped}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=shaped}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=ANODE}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=nstack}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l16 lab=nstack}
C {lab_pin.sym} 380 100 0 0 {name=l17 lab=ANODE}
C {lab_pin.sym} 420 100 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=VSS}

T {hysteresis feedback
long weak NMOS sets the rising
threshold, minimum PMOS keeps the
falling one at 0.49 to 0.67 V, so
the recharge stays short} 560 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l20 lab=pstack}
C {lab_pin.sym} 580 -100 0 0 {name=l21 lab=shaped}
C {lab_pin.sym} 620 -100 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=shaped}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=nstack}

T {output inverter
2:1 P:N for equal edges into the
launch flip-flop clock and wire} 760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M7 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l29 lab=shaped}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l31 lab=STOP}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l32 lab=STOP}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=shaped}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=VSS}

C {ipin.sym} -100 -300 0 0 {name=p1 lab=ANODE}
C {opin.sym} 0 -300 0 0 {name=p2 lab=STOP}
C {iopin.sym} -100 -250 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p4 lab=VSS}
