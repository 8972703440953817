v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* pfd.sch  tri-state phase-frequency detector with start-up mask
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -900 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -900 -940 0 0 {name=p1 lab=REF}
C {ipin.sym} -900 -900 0 0 {name=p2 lab=FB}
C {ipin.sym} -900 -860 0 0 {name=p3 lab=RST_N}
C {opin.sym} -760 -940 0 0 {name=p4 lab=UP}
C {opin.sym} -760 -900 0 0 {name=p5 lab=UPB}
C {opin.sym} -760 -860 0 0 {name=p6 lab=DN}
C {opin.sym} -760 -820 0 0 {name=p7 lab=DNB}
C {iopin.sym} -900 -820 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -780 0 0 {name=p9 lab=VSS}

T {Input inverters} -900 -700 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -840 -620 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -880 -620 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -800 -620 0 0 {name=l2 lab=RN}
C {sky130_stdcells/inv_1.sym} -840 -440 0 0 {name=xi3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -880 -440 0 0 {name=l5 lab=FB}
C {lab_pin.sym} -800 -440 0 0 {name=l6 lab=FN}
C {sky130_stdcells/nor2_1.sym} -700 -360 0 0 {name=xi4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -380 0 0 {name=l7 lab=FN}
C {lab_pin.sym} -760 -340 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -640 -360 0 0 {name=l9 lab=FN_LOAD}
T {dummy nor2 gives FN the load that the
mask gate xi5 puts on RN} -900 -300 0 0 0.2 0.2 {}

T {Start-up mask} -900 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} -820 -100 0 0 {name=xi5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -880 -120 0 0 {name=l11 lab=RN}
C {lab_pin.sym} -880 -80 0 0 {name=l12 lab=ARM}
C {lab_pin.sym} -760 -100 0 0 {name=l13 lab=CKA}
T {CKA is REF gated off once ARM is set,
which saves 20 uW of flop clocking} -900 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} -600 -100 0 0 {name=xs1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -690 -120 0 0 {name=l15 lab=CKA}
C {lab_pin.sym} -690 -100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -690 -80 0 0 {name=l17 lab=RST_N}
C {lab_pin.sym} -510 -120 0 0 {name=l18 lab=S1}
C {sky130_stdcells/dfrtn_1.sym} -340 -100 0 0 {name=xs2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -430 -120 0 0 {name=l19 lab=CKA}
C {lab_pin.sym} -430 -100 0 0 {name=l20 lab=S1}
C {lab_pin.sym} -430 -80 0 0 {name=l21 lab=RST_N}
C {lab_pin.sym} -250 -120 0 0 {name=l22 lab=S2}
T {RST_N release synchronised on the
falling REF edge (falling CKA), 2 ns
from any edge that the core sees} -640 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} -80 -100 0 0 {name=xarm VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -170 -120 0 0 {name=l23 lab=CKA}
C {lab_pin.sym} -170 -100 0 0 {name=l24 lab=S2}
C {lab_pin.sym} -170 -80 0 0 {name=l25 lab=RST_N}
C {lab_pin.sym} 10 -120 0 0 {name=l26 lab=ARM}
C {lab_pin.sym} 10 -100 0 0 {name=l27 lab=ARMN}
T {ARM rises 0.3 ns after the first rising
REF edge, which the held core drops, so the
first FB edge pairs with the second REF edge} -160 -40 0 0 0.2 0.2 {}

T {Detector core} -400 -1000 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} -340 -900 0 0 {name=xua VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -400 -920 0 0 {name=l28 lab=RN}
C {lab_pin.sym} -400 -880 0 0 {name=l29 lab=UB}
C {lab_pin.sym} -280 -900 0 0 {name=l30 lab=NU1}
C {sky130_stdcells/nand2_1.sym} -160 -900 0 0 {name=xub VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -220 -920 0 0 {name=l31 lab=NU1}
C {lab_pin.sym} -220 -880 0 0 {name=l32 lab=NU3}
C {lab_pin.sym} -100 -900 0 0 {name=l33 lab=NU2}
C {sky130_stdcells/nand2_1.sym} 20 -900 0 0 {name=xuc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -920 0 0 {name=l34 lab=NU2}
C {lab_pin.sym} -40 -880 0 0 {name=l35 lab=RSD}
C {lab_pin.sym} 80 -900 0 0 {name=l36 lab=NU3}
C {sky130_stdcells/nand3_1.sym} 200 -900 0 0 {name=xuo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -940 0 0 {name=l37 lab=NU1}
C {lab_pin.sym} 140 -900 0 0 {name=l38 lab=NU2}
C {lab_pin.sym} 140 -860 0 0 {name=l39 lab=RSD}
C {lab_pin.sym} 260 -900 0 0 {name=l40 lab=UB}

C {sky130_stdcells/nand2_1.sym} -340 -700 0 0 {name=xda VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -400 -720 0 0 {name=l41 lab=FN}
C {lab_pin.sym} -400 -680 0 0 {name=l42 lab=DB}
C {lab_pin.sym} -280 -700 0 0 {name=l43 lab=ND1}
C {sky130_stdcells/nand2_1.sym} -160 -700 0 0 {name=xdb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -220 -720 0 0 {name=l44 lab=ND1}
C {lab_pin.sym} -220 -680 0 0 {name=l45 lab=ND3}
C {lab_pin.sym} -100 -700 0 0 {name=l46 lab=ND2}
C {sky130_stdcells/nand2_1.sym} 20 -700 0 0 {name=xdc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -720 0 0 {name=l47 lab=ND2}
C {lab_pin.sym} -40 -680 0 0 {name=l48 lab=RSD}
C {lab_pin.sym} 80 -700 0 0 {name=l49 lab=ND3}
C {sky130_stdcells/nand3_1.sym} 200 -700 0 0 {name=xdo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -740 0 0 {name=l50 lab=ND1}
C {lab_pin.sym} 140 -700 0 0 {name=l51 lab=ND2}
C {lab_pin.sym} 140 -660 0 0 {name=l52 lab=RSD}
C {lab_pin.sym} 260 -700 0 0 {name=l53 lab=DB}
T {UB and DB are active low. Each half arms on
the rising input edge and holds until RSD.} -400 -620 0 0 0.2 0.2 {}

T {Reset path} -400 -520 0 0 0.3 0.3 {}
C {sky130_stdcells/a41oi_1.sym} -300 -400 0 0 {name=xrs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -380 -480 0 0 {name=l54 lab=NU1}
C {lab_pin.sym} -380 -440 0 0 {name=l55 lab=ND1}
C {lab_pin.sym} -380 -400 0 0 {name=l56 lab=NU2}
C {lab_pin.sym} -380 -360 0 0 {name=l57 lab=ND2}
C {lab_pin.sym} -380 -330 0 0 {name=l58 lab=ARMN}
C {lab_pin.sym} -220 -400 0 0 {name=l59 lab=RS}
T {NU1 and ND1 on the adjacent A1, A2
pins keep the two halves matched} -400 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -80 -400 0 0 {name=xrd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 -400 0 0 {name=l60 lab=RS}
C {lab_pin.sym} -40 -400 0 0 {name=l61 lab=RSN}
C {sky130_stdcells/inv_1.sym} 60 -400 0 0 {name=xrd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 20 -400 0 0 {name=l62 lab=RSN}
C {lab_pin.sym} 100 -400 0 0 {name=l63 lab=RSD}
T {two inv_1 of reset delay give 130 to 220 ps
pulses at lock; without them the pulses are
too short to reach the rail} -120 -360 0 0 0.2 0.2 {}

T {UP outputs} 400 -1000 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 460 -900 0 0 {name=xua1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 -900 0 0 {name=l64 lab=UB}
C {lab_pin.sym} 500 -900 0 0 {name=l65 lab=UN1}
C {sky130_stdcells/inv_1.sym} 460 -820 0 0 {name=xub1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 -820 0 0 {name=l66 lab=UB}
C {lab_pin.sym} 500 -820 0 0 {name=l67 lab=UM1}
C {sky130_stdcells/inv_1.sym} 600 -820 0 0 {name=xub2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -820 0 0 {name=l68 lab=UM1}
C {lab_pin.sym} 640 -820 0 0 {name=l69 lab=UM2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -700 0 0 {name=MUX1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 -700 0 0 {name=l70 lab=UN1}
C {lab_pin.sym} 480 -730 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 480 -670 0 0 {name=l72 lab=UM2}
C {lab_pin.sym} 480 -700 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -600 0 0 {name=MUX2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -600 0 0 {name=l74 lab=UN1}
C {lab_pin.sym} 480 -630 0 0 {name=l75 lab=UM2}
C {lab_pin.sym} 480 -570 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 480 -600 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -700 0 0 {name=MUX3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l78 lab=UM2}
C {lab_pin.sym} 620 -730 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 620 -670 0 0 {name=l80 lab=UN1}
C {lab_pin.sym} 620 -700 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MUX4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l82 lab=UM2}
C {lab_pin.sym} 620 -630 0 0 {name=l83 lab=UN1}
C {lab_pin.sym} 620 -570 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 620 -600 0 0 {name=l85 lab=VSS}
T {weak cross-coupled pair pulls UN1 and UM2 into
one crossing, so UP and UPB switch together} 660 -720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 760 -900 0 0 {name=xuf1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 -900 0 0 {name=l117 lab=UM2}
N 800 -900 880 -900 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -950 0 0 {name=MPUF1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -980 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 920 -950 0 0 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -850 0 0 {name=MNUF1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 920 -850 0 0 {name=l121 lab=VSS}
N 920 -920 920 -900 {}
N 920 -900 920 -880 {}
N 880 -950 880 -900 {}
N 880 -900 880 -850 {}
N 920 -900 1000 -900 {}
C {sky130_stdcells/inv_1.sym} 1040 -900 0 0 {name=xuf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1080 -900 0 0 {name=l122 lab=UP}
C {sky130_stdcells/inv_1.sym} 1160 -900 0 0 {name=xuf2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1120 -900 0 0 {name=l123 lab=UN1}
N 1200 -900 1280 -900 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -950 0 0 {name=MPUF2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -980 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1320 -950 0 0 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -850 0 0 {name=MNUF2 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -820 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1320 -850 0 0 {name=l127 lab=VSS}
N 1320 -920 1320 -900 {}
N 1320 -900 1320 -880 {}
N 1280 -950 1280 -900 {}
N 1280 -900 1280 -850 {}
N 1320 -900 1400 -900 {}
C {sky130_stdcells/inv_1.sym} 1440 -900 0 0 {name=xuf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1480 -900 0 0 {name=l128 lab=UPB}
T {The middle stage has a strong pull-up and a weak
pull-down, so UP and UPB fall early and rise late
with kit edges, and the PMOS pair makes before it
breaks. Equal stage counts on every switch drive
keep the UP and DN pulse ends together} 1500 -960 0 0 0.2 0.2 {}

T {DN outputs} 400 -500 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 460 -400 0 0 {name=xda1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 -400 0 0 {name=l90 lab=DB}
C {lab_pin.sym} 500 -400 0 0 {name=l91 lab=DN1}
C {sky130_stdcells/inv_1.sym} 460 -320 0 0 {name=xdb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 -320 0 0 {name=l92 lab=DB}
C {lab_pin.sym} 500 -320 0 0 {name=l93 lab=DM1}
C {sky130_stdcells/inv_1.sym} 600 -320 0 0 {name=xdb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -320 0 0 {name=l94 lab=DM1}
C {lab_pin.sym} 640 -320 0 0 {name=l95 lab=DM2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -200 0 0 {name=MDX1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 -200 0 0 {name=l96 lab=DN1}
C {lab_pin.sym} 480 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 480 -170 0 0 {name=l98 lab=DM2}
C {lab_pin.sym} 480 -200 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=MDX2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -100 0 0 {name=l100 lab=DN1}
C {lab_pin.sym} 480 -130 0 0 {name=l101 lab=DM2}
C {lab_pin.sym} 480 -70 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=MDX3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l104 lab=DM2}
C {lab_pin.sym} 620 -230 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l106 lab=DN1}
C {lab_pin.sym} 620 -200 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MDX4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l108 lab=DM2}
C {lab_pin.sym} 620 -130 0 0 {name=l109 lab=DN1}
C {lab_pin.sym} 620 -70 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l111 lab=VSS}
C {sky130_stdcells/inv_1.sym} 760 -400 0 0 {name=xdf1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 -400 0 0 {name=l129 lab=DM2}
N 800 -400 880 -400 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -450 0 0 {name=MPDF1 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 920 -450 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MNDF1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -320 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 920 -350 0 0 {name=l133 lab=VSS}
N 920 -420 920 -400 {}
N 920 -400 920 -380 {}
N 880 -450 880 -400 {}
N 880 -400 880 -350 {}
N 920 -400 1000 -400 {}
C {sky130_stdcells/inv_1.sym} 1040 -400 0 0 {name=xdf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1080 -400 0 0 {name=l134 lab=DN}
C {sky130_stdcells/inv_1.sym} 1160 -400 0 0 {name=xdf2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1120 -400 0 0 {name=l135 lab=DN1}
N 1200 -400 1280 -400 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -450 0 0 {name=MPDF2 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 1320 -450 0 0 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=MNDF2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1320 -350 0 0 {name=l139 lab=VSS}
N 1320 -420 1320 -400 {}
N 1320 -400 1320 -380 {}
N 1280 -450 1280 -400 {}
N 1280 -400 1280 -350 {}
N 1320 -400 1400 -400 {}
C {sky130_stdcells/inv_1.sym} 1440 -400 0 0 {name=xdf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1480 -400 0 0 {name=l140 lab=DNB}
T {skewed the other way, strong pull-down and weak
pull-up: DN and DNB rise early and fall late, so
the NMOS pair makes before it breaks} 1500 -460 0 0 0.2 0.2 {}
