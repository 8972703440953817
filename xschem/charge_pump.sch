v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* charge_pump.sch  current-steering pump, reset switch, loop capacitor
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -700 -860 0 0 0.3 0.3 {}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=UP}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=UPB}
C {ipin.sym} -700 -720 0 0 {name=p3 lab=DN}
C {ipin.sym} -700 -680 0 0 {name=p4 lab=DNB}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=RST_N}
C {iopin.sym} -560 -800 0 0 {name=p6 lab=VCTRL}
C {iopin.sym} -560 -760 0 0 {name=p7 lab=DUMP}
C {iopin.sym} -560 -720 0 0 {name=p8 lab=IBUF}
C {iopin.sym} -560 -680 0 0 {name=p9 lab=VDD}
C {iopin.sym} -560 -640 0 0 {name=p10 lab=VSS}
T {IBUF sinks the cp_buffer bias current
(2.2 uA at typical flows into this pin)} -700 -600 0 0 0.2 0.2 {}

T {Reference} -700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -660 -400 0 0 {name=R1 W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -660 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -660 -370 0 0 {name=l2 lab=NREF}
C {lab_pin.sym} -680 -400 0 0 {name=l3 lab=VSS}
T {Icp: 9.4 uA reference at typical,
pump units are 2x; change L to
scale Icp} -640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 -260 0 0 {name=MR W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -260 0 0 {name=l4 lab=NREF}
C {lab_pin.sym} -540 -290 0 0 {name=l5 lab=NREF}
C {lab_pin.sym} -540 -230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -540 -260 0 0 {name=l7 lab=VSS}
T {NMOS unit 8/4, long for output
resistance and matching} -620 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -400 -260 0 0 {name=MM W=8.45 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -260 0 0 {name=l8 lab=NREF}
C {lab_pin.sym} -380 -290 0 0 {name=l9 lab=PDIO}
C {lab_pin.sym} -380 -230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -380 -260 0 0 {name=l11 lab=VSS}
T {5.6 % wider than a unit: 1.5 % for its
drain, 0.1 to 0.3 V below the diode, and
4 % more IUP for the charge that the UP
switch path loses in each pulse, which
set the static error late at slow_cold} -420 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MPD W=48 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -400 0 0 {name=l12 lab=PDIO}
C {lab_pin.sym} -380 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -380 -370 0 0 {name=l14 lab=PDIO}
C {lab_pin.sym} -380 -400 0 0 {name=l15 lab=VDD}
T {PMOS unit 48/2, wide for a low
saturation voltage at VCTRL 1.45 V} -360 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -240 -260 0 0 {name=MIB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -260 0 0 {name=l16 lab=NREF}
C {lab_pin.sym} -220 -290 0 0 {name=l17 lab=IBUF}
C {lab_pin.sym} -220 -230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -220 -260 0 0 {name=l19 lab=VSS}
T {quarter unit for the buffer} -260 -200 0 0 0.2 0.2 {}

T {Current sources} 0 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -760 0 0 {name=MPS1 W=48 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -760 0 0 {name=l20 lab=PDIO}
C {lab_pin.sym} 60 -790 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 60 -730 0 0 {name=l22 lab=SP}
C {lab_pin.sym} 60 -760 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -760 0 0 {name=MPS2 W=48 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -760 0 0 {name=l24 lab=PDIO}
C {lab_pin.sym} 220 -790 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 220 -730 0 0 {name=l26 lab=SP}
C {lab_pin.sym} 220 -760 0 0 {name=l27 lab=VDD}
T {two PMOS units, IUP} 260 -780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 40 -260 0 0 {name=MNS1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 0 {name=l28 lab=NREF}
C {lab_pin.sym} 60 -290 0 0 {name=l29 lab=SN}
C {lab_pin.sym} 60 -230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 60 -260 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MNS2 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -260 0 0 {name=l32 lab=NREF}
C {lab_pin.sym} 220 -290 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 220 -230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 -260 0 0 {name=l35 lab=VSS}
T {two NMOS units, IDN} 260 -240 0 0 0.2 0.2 {}

T {Steering switches} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=MSU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -600 0 0 {name=l36 lab=UPB}
C {lab_pin.sym} 60 -630 0 0 {name=l37 lab=SP}
C {lab_pin.sym} 60 -570 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 60 -600 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MSUD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l40 lab=UP}
C {lab_pin.sym} 220 -630 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 220 -570 0 0 {name=l42 lab=DUMP}
C {lab_pin.sym} 220 -600 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -420 0 0 {name=MSD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -420 0 0 {name=l44 lab=DN}
C {lab_pin.sym} 60 -450 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 60 -390 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 60 -420 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MSDD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -420 0 0 {name=l48 lab=DNB}
C {lab_pin.sym} 220 -450 0 0 {name=l49 lab=DUMP}
C {lab_pin.sym} 220 -390 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 220 -420 0 0 {name=l51 lab=VSS}
T {equal PMOS and NMOS widths give the
PFD equal loads and cancel the gate
feedthrough of UPB and DN on VCTRL} 260 -530 0 0 0.2 0.2 {}

T {Reset and loop filter} 600 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -760 0 0 {name=MRS W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -760 0 0 {name=l52 lab=RST_N}
C {lab_pin.sym} 660 -790 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 660 -760 0 0 {name=l55 lab=VDD}
T {pulls VCTRL from 0 V to within 50 mV
of VDD (minimum delay) in 7 ns or less.
Drains onto the capacitor, not VCTRL, so
the reset does not wait on RZ} 700 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -600 0 0 {name=CL W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 660 -730 660 -640 {lab=VZ}
N 660 -640 660 -630 {lab=VZ}
N 800 -650 800 -640 {lab=VZ}
N 800 -640 660 -640 {lab=VZ}
C {lab_wire.sym} 730 -640 0 0 {name=p60 sig_type=std_logic lab=VZ}
C {sky130_fd_pr/res_high_po.sym} 800 -680 0 0 {name=RZ W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -710 0 0 {name=l60 lab=VCTRL}
C {lab_pin.sym} 780 -680 0 0 {name=l61 lab=VSS}
T {about 100 kOhm; R C of about 50 ns puts a
zero on the lag of the bias rails, which is
60 to 100 ns with the widened cell. At
150 kOhm the loop held a limit cycle at fast} 840 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -570 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CV W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l62 lab=VCTRL}
C {lab_pin.sym} 1000 -570 0 0 {name=l63 lab=VSS}
T {about 100 fF, a fifth of CL: holds VCTRL
through each pump pulse, which would else
swing by I times RZ and move the switch
currents (static error 26 ps at slow_cold
without it)} 1040 -620 0 0 0.2 0.2 {}
T {about 0.5 pF, top plate on RZ. Small, so the
loop locks from reset in about 250 ns at
slow_cold, where its gain is lowest} 700 -610 0 0 0.2 0.2 {}
T {No capacitor on SN. With both switch pairs making
before they break SN never floats, and the 34 fF
that once balanced it against SP slowed its recovery
from the DN gate kick (up to 8 ps of phase)} 400 -300 0 0 0.2 0.2 {}
