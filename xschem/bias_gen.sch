v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* bias_gen.sch  VCTRL to starving biases VBN and VBP
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -300 -500 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -460 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=VSS}

T {VCTRL to current} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=M1 W=6 L=0.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -290 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l4 lab=VBP}
T {VBP diode, about 1/5 of the launch header.
Its current sets the rail time constant,
so it takes most of the power budget} 60 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M2 W=4 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 20 -150 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -90 0 0 {name=l8 lab=DEGEN}
T {VCTRL input, W/L 2.7. Weak, so lock sits at
0.87 to 1.25 V, where the delay still moves
with VCTRL. At W/L 4 lock fell to 0.77 V at
fast, on the steep part of the delay curve
below a flat top, and the loop rang from reset} 60 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=R1 W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=DEGEN}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 0 0 0 0 {name=l11 lab=VSS}
T {About 0.5 kOhm only. More degeneration
caps the current at VCTRL = VDD and
the line misses its maximum-bias delay} 60 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -200 -120 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -150 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} -200 -90 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -220 -120 0 0 {name=l14 lab=VSS}
T {Floor, about 90 kOhm. Line delay at
minimum bias is 11.4 ns at ss, 1.7 V,
-20 C and 6.6 ns at ff, 1.7 V, 85 C,
so the loop can always reach one period} -400 -60 0 0 0.2 0.2 {}

T {Mirror into VBN} 360 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 0 0 {name=M3 W=6 L=0.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 420 -290 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 420 -260 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 420 -230 0 0 {name=l18 lab=VBN}
T {copy of M1} 460 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=M4 W=1.96 L=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 420 -120 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -90 0 0 {name=l22 lab=VSS}
T {VBN diode, about 1/5 of the launch footer} 460 -130 0 0 0.2 0.2 {}
