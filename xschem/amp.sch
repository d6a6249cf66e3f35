v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBP L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ibp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {ibp diode, one PMOS unit} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBN L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ibn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vssa}
T {ibn diode, one NMOS unit; the fold sinks repeat it, so it sets the o1 common mode} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPC L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ibp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vbnc}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdda}
T {unit for the NMOS cascode bias} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNC L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vbnc}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vbnc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vssa}
T {weak diode sets vbnc one Vdsat above the fold} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNP L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vssa}
T {unit for the PMOS cascode bias} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPP L=4 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdda}
T {diode sets vbpc, wide enough that MNP stays saturated at the doubled current} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1R L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=ibp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vcm1ref}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdda}
T {unit into one M5 copy} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M5R L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vcm1ref}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=vcm1ref}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vssa}
T {replica of one third of M5 sets the o1 level} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP2R L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=ibp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=vcm2ref}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdda}
T {unit for the o2 level} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MR2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 lab=vcm2ref}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=vcm2ref}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=vssa}
T {long diode, W=4 keeps o2 near 0.73 V at ss_cold, where the plain switches that pass o2 still conduct} 2740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1H0 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 lab=ibp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l43 lab=sh1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l44 lab=vdda}
T {copies of MP1R and M5R} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5H0 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l45 lab=sh2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 lab=vcm1ref}
C {devices/lab_pin.sym} 320 330 0 0 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 320 300 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP2H0 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 lab=ibp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l51 lab=sh3}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 lab=vdda}
T {copies of MP2R and MR2} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MR2H0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l53 lab=sh4}
C {devices/lab_pin.sym} 880 300 0 0 {name=l54 lab=vcm2ref}
C {devices/lab_pin.sym} 920 330 0 0 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 920 300 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP1H1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=ibp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 lab=sh1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M5H1 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l61 lab=sh2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l62 lab=vcm1ref}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP2H1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l66 lab=ibp}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l67 lab=sh3}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MR2H1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l69 lab=sh4}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l70 lab=vcm2ref}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MP1H2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l74 lab=ibp}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l75 lab=sh1}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M5H2 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l77 lab=sh2}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l78 lab=vcm1ref}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2H2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l81 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=ibp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l83 lab=sh3}
C {devices/lab_pin.sym} 20 600 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MR2H2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l85 lab=sh4}
C {devices/lab_pin.sym} 280 600 0 0 {name=l86 lab=vcm2ref}
C {devices/lab_pin.sym} 320 630 0 0 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 320 600 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSH1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l89 lab=vcm1ref}
C {devices/lab_pin.sym} 580 600 0 0 {name=l90 lab=hold}
C {devices/lab_pin.sym} 620 630 0 0 {name=l91 lab=sh1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l92 lab=vssa}
T {drain-side switches, on in hold} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSH2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l93 lab=vcm1ref}
C {devices/lab_pin.sym} 880 600 0 0 {name=l94 lab=hold}
C {devices/lab_pin.sym} 920 630 0 0 {name=l95 lab=sh2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSH3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l97 lab=vcm2ref}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l98 lab=hold}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l99 lab=sh3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MSH4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l101 lab=vcm2ref}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l102 lab=hold}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l103 lab=sh4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M00 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l106 lab=ibp}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l107 lab=tail}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l108 lab=vdda}
T {tail 8 uA, four units, for 0.05% settling at ss_cold} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M01 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l109 lab=vdda}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l110 lab=ibp}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l111 lab=tail}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M02 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l114 lab=ibp}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l115 lab=tail}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M03 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l117 lab=vdda}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l118 lab=ibp}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l119 lab=tail}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M1P L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l121 lab=tail}
C {devices/lab_pin.sym} -20 900 0 0 {name=l122 lab=inp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l123 lab=foldn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l124 lab=vdda}
T {LVT pair at 0.5 V input common mode, 32 um2 a side for 1.5 mV offset sigma} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=M1N L=1 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l125 lab=tail}
C {devices/lab_pin.sym} 280 900 0 0 {name=l126 lab=inn}
C {devices/lab_pin.sym} 320 930 0 0 {name=l127 lab=foldp}
C {devices/lab_pin.sym} 320 900 0 0 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M3P0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l129 lab=foldp}
C {devices/lab_pin.sym} 580 900 0 0 {name=l130 lab=cm1g}
C {devices/lab_pin.sym} 620 930 0 0 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 620 900 0 0 {name=l132 lab=vssa}
T {fold sink 6 uA, gate from CMFB1, three ibn units of 16 um2 for matching} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M3N0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l133 lab=foldn}
C {devices/lab_pin.sym} 880 900 0 0 {name=l134 lab=cm1g}
C {devices/lab_pin.sym} 920 930 0 0 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 920 900 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M3P1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l137 lab=foldp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l138 lab=cm1g}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l140 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M3N1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l141 lab=foldn}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l142 lab=cm1g}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M3P2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l145 lab=foldp}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l146 lab=cm1g}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M3N2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l149 lab=foldn}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l150 lab=cm1g}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l151 lab=vssa}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M4P L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l153 lab=o1p}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l154 lab=vbnc}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l155 lab=foldp}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l156 lab=vssa}
T {NMOS cascode 2 uA} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M4N L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l157 lab=o1n}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l158 lab=vbnc}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l159 lab=foldn}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l160 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7P L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l161 lab=topp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l162 lab=vbpc}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l163 lab=o1p}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l164 lab=vdda}
T {PMOS cascode} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M7N L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l165 lab=topn}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l166 lab=vbpc}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l167 lab=o1n}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l168 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M6P L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l169 lab=vdda}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l170 lab=ibp}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l171 lab=topp}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l172 lab=vdda}
T {top source 2 uA} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M6N L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l173 lab=vdda}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l174 lab=ibp}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l175 lab=topn}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l176 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M5P0 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l177 lab=o2p}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l178 lab=g2p}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l179 lab=vssa}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l180 lab=vssa}
T {three copies, weak inversion for gm} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M5N0 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l181 lab=o2n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l182 lab=g2n}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l183 lab=vssa}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M8P0 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l185 lab=vdda}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l186 lab=cm2g}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l187 lab=o2p}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l188 lab=vdda}
T {load units, gate from CMFB2} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M8N0 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l189 lab=vdda}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l190 lab=cm2g}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l191 lab=o2n}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l192 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M5P1 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l193 lab=o2p}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l194 lab=g2p}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l195 lab=vssa}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l196 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=M5N1 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l197 lab=o2n}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l198 lab=g2n}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l199 lab=vssa}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l200 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M8P1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l202 lab=cm2g}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l203 lab=o2p}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l204 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M8N1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l205 lab=vdda}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l206 lab=cm2g}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l207 lab=o2n}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l208 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M5P2 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l209 lab=o2p}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l210 lab=g2p}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l211 lab=vssa}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l212 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M5N2 L=0.5 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l213 lab=o2n}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l214 lab=g2n}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l215 lab=vssa}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M8P2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l218 lab=cm2g}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l219 lab=o2p}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l220 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M8N2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l221 lab=vdda}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l222 lab=cm2g}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l223 lab=o2n}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l224 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=SGPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l225 lab=o1p}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l226 lab=p1}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l227 lab=g2p}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l228 lab=vssa}
T {second stage joins o1 in phase 1} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=SGPp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l229 lab=g2p}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l230 lab=p1b}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l231 lab=o1p}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l232 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=SGNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l233 lab=o1n}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l234 lab=p1}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l235 lab=g2n}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l236 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1500 0 0 {name=SGNp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l237 lab=g2n}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l238 lab=p1b}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l239 lab=o1n}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l240 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=SKPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l241 lab=vcm1ref}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l242 lab=p2}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l243 lab=g2p}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l244 lab=vssa}
T {park at quiescent level in phase 2} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=SKPp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l245 lab=g2p}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l246 lab=p2b}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l247 lab=vcm1ref}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l248 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=SKNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l249 lab=vcm1ref}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l250 lab=p2}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l251 lab=g2n}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l252 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=SKNp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l253 lab=g2n}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l254 lab=p2b}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l255 lab=vcm1ref}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l256 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CCP model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l257 lab=o1p}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l258 lab=ccp}
T {Miller 3 pF stays on o1} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CCN model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l259 lab=o1n}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l260 lab=ccn}
C {sky130_fd_pr/res_high_po.sym} 1800 1800 0 0 {name=RZP W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l261 lab=ccp}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l262 lab=rzp}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l263 lab=vssa}
T {nulling resistor} 1840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1800 0 0 {name=RZN W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l264 lab=ccn}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l265 lab=rzn}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l266 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=SCPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l267 lab=rzp}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l268 lab=p1}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l269 lab=o2p}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l270 lab=vssa}
T {Miller switch, phase 1} 2440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1800 0 0 {name=SCPp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1770 0 0 {name=l271 lab=o2p}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l272 lab=p1b}
C {devices/lab_pin.sym} 2720 1830 0 0 {name=l273 lab=rzp}
C {devices/lab_pin.sym} 2720 1800 0 0 {name=l274 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=SCNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l275 lab=rzn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l276 lab=p1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l277 lab=o2n}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l278 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=SCNp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l279 lab=o2n}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l280 lab=p1b}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l281 lab=rzn}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l282 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2100 0 0 {name=CM1P model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l283 lab=o1p}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l284 lab=cm1s}
T {CMFB1 sense 200 fF} 640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2100 0 0 {name=CM1N model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2070 0 0 {name=l285 lab=o1n}
C {devices/lab_pin.sym} 900 2130 0 0 {name=l286 lab=cm1s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CR1P model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l287 lab=a1p}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l288 lab=b1p}
T {refresh 200 fF, as large as the sense pair, so a refresh removes about half the error} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2100 0 0 {name=CR1N model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l289 lab=a1n}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l290 lab=b1n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=S1APn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switches: their charge injection into cm1s and cm2s shifts both CM levels} 1840 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l291 lab=vcm1ref}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l292 lab=p2}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l293 lab=a1p}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l294 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=S1APp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l295 lab=a1p}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l296 lab=p2b}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l297 lab=vcm1ref}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l298 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=S1BPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=l299 lab=ibn}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l300 lab=p2}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l301 lab=b1p}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l302 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2100 0 0 {name=S1BPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2070 0 0 {name=l303 lab=b1p}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=l304 lab=p2b}
C {devices/lab_pin.sym} 2720 2130 0 0 {name=l305 lab=ibn}
C {devices/lab_pin.sym} 2720 2100 0 0 {name=l306 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=S1ANn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l307 lab=vcm1ref}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l308 lab=p2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l309 lab=a1n}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l310 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=S1ANp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l311 lab=a1n}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l312 lab=p2b}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l313 lab=vcm1ref}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l314 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=S1BNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l315 lab=ibn}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l316 lab=p2}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l317 lab=b1n}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l318 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=S1BNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l319 lab=b1n}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l320 lab=p2b}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l321 lab=ibn}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l322 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=S1CPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l323 lab=o1p}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l324 lab=p1}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l325 lab=a1p}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l326 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=S1CPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l327 lab=a1p}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l328 lab=p1b}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l329 lab=o1p}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l330 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=S1DPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l331 lab=cm1s}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l332 lab=p1}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l333 lab=b1p}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l334 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=S1DPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l335 lab=b1p}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l336 lab=p1b}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l337 lab=cm1s}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l338 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=S1CNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l339 lab=o1n}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l340 lab=p1}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l341 lab=a1n}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l342 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2400 0 0 {name=S1CNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2370 0 0 {name=l343 lab=a1n}
C {devices/lab_pin.sym} 2680 2400 0 0 {name=l344 lab=p1b}
C {devices/lab_pin.sym} 2720 2430 0 0 {name=l345 lab=o1n}
C {devices/lab_pin.sym} 2720 2400 0 0 {name=l346 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=S1DNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l347 lab=cm1s}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l348 lab=p1}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l349 lab=b1n}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l350 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=S1DNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l351 lab=b1n}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l352 lab=p1b}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l353 lab=cm1s}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l354 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2700 0 0 {name=CM2P model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l355 lab=o2p}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l356 lab=cm2s}
T {CMFB2 sense 200 fF} 640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=CM2N model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l357 lab=o2n}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l358 lab=cm2s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2700 0 0 {name=CR2P model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l359 lab=a2p}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l360 lab=b2p}
T {refresh 200 fF, connected in phase 1 so that o2 is held where it is used} 1240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2700 0 0 {name=CR2N model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l361 lab=a2n}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l362 lab=b2n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=S2APn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 0 0 {name=l363 lab=vcm2ref}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l364 lab=p2}
C {devices/lab_pin.sym} 1820 2730 0 0 {name=l365 lab=a2p}
C {devices/lab_pin.sym} 1820 2700 0 0 {name=l366 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=S2APp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l367 lab=a2p}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l368 lab=p2b}
C {devices/lab_pin.sym} 2120 2730 0 0 {name=l369 lab=vcm2ref}
C {devices/lab_pin.sym} 2120 2700 0 0 {name=l370 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2700 0 0 {name=S2BPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 0 0 {name=l371 lab=ibp}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l372 lab=p2}
C {devices/lab_pin.sym} 2420 2730 0 0 {name=l373 lab=b2p}
C {devices/lab_pin.sym} 2420 2700 0 0 {name=l374 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2700 0 0 {name=S2BPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2670 0 0 {name=l375 lab=b2p}
C {devices/lab_pin.sym} 2680 2700 0 0 {name=l376 lab=p2b}
C {devices/lab_pin.sym} 2720 2730 0 0 {name=l377 lab=ibp}
C {devices/lab_pin.sym} 2720 2700 0 0 {name=l378 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=S2ANn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l379 lab=vcm2ref}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l380 lab=p2}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l381 lab=a2n}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l382 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=S2ANp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l383 lab=a2n}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l384 lab=p2b}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l385 lab=vcm2ref}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l386 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=S2BNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l387 lab=ibp}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l388 lab=p2}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l389 lab=b2n}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l390 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 3000 0 0 {name=S2BNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l391 lab=b2n}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l392 lab=p2b}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l393 lab=ibp}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l394 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=S2CPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l395 lab=o2p}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l396 lab=p1}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l397 lab=a2p}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l398 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=S2CPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l399 lab=a2p}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l400 lab=p1b}
C {devices/lab_pin.sym} 1520 3030 0 0 {name=l401 lab=o2p}
C {devices/lab_pin.sym} 1520 3000 0 0 {name=l402 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=S2DPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2970 0 0 {name=l403 lab=cm2s}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l404 lab=p1}
C {devices/lab_pin.sym} 1820 3030 0 0 {name=l405 lab=b2p}
C {devices/lab_pin.sym} 1820 3000 0 0 {name=l406 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=S2DPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2970 0 0 {name=l407 lab=b2p}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l408 lab=p1b}
C {devices/lab_pin.sym} 2120 3030 0 0 {name=l409 lab=cm2s}
C {devices/lab_pin.sym} 2120 3000 0 0 {name=l410 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3000 0 0 {name=S2CNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2970 0 0 {name=l411 lab=o2n}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l412 lab=p1}
C {devices/lab_pin.sym} 2420 3030 0 0 {name=l413 lab=a2n}
C {devices/lab_pin.sym} 2420 3000 0 0 {name=l414 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3000 0 0 {name=S2CNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2970 0 0 {name=l415 lab=a2n}
C {devices/lab_pin.sym} 2680 3000 0 0 {name=l416 lab=p1b}
C {devices/lab_pin.sym} 2720 3030 0 0 {name=l417 lab=o2n}
C {devices/lab_pin.sym} 2720 3000 0 0 {name=l418 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=S2DNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l419 lab=cm2s}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l420 lab=p1}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l421 lab=b2n}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l422 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 3300 0 0 {name=S2DNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3270 0 0 {name=l423 lab=b2n}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l424 lab=p1b}
C {devices/lab_pin.sym} 320 3330 0 0 {name=l425 lab=cm2s}
C {devices/lab_pin.sym} 320 3300 0 0 {name=l426 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=SH1Pn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l427 lab=vcm1ref}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l428 lab=hold}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l429 lab=o1p}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l430 lab=vssa}
T {preset in pd and rst} 640 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3300 0 0 {name=SH1Pp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3270 0 0 {name=l431 lab=o1p}
C {devices/lab_pin.sym} 880 3300 0 0 {name=l432 lab=holdb}
C {devices/lab_pin.sym} 920 3330 0 0 {name=l433 lab=vcm1ref}
C {devices/lab_pin.sym} 920 3300 0 0 {name=l434 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=SH1Nn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l435 lab=vcm1ref}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l436 lab=hold}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l437 lab=o1n}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l438 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3300 0 0 {name=SH1Np L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 0 0 {name=l439 lab=o1n}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l440 lab=holdb}
C {devices/lab_pin.sym} 1520 3330 0 0 {name=l441 lab=vcm1ref}
C {devices/lab_pin.sym} 1520 3300 0 0 {name=l442 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=SH1Cn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3270 0 0 {name=l443 lab=ibn}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l444 lab=hold}
C {devices/lab_pin.sym} 1820 3330 0 0 {name=l445 lab=cm1s}
C {devices/lab_pin.sym} 1820 3300 0 0 {name=l446 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3300 0 0 {name=SH1Cp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3270 0 0 {name=l447 lab=cm1s}
C {devices/lab_pin.sym} 2080 3300 0 0 {name=l448 lab=holdb}
C {devices/lab_pin.sym} 2120 3330 0 0 {name=l449 lab=ibn}
C {devices/lab_pin.sym} 2120 3300 0 0 {name=l450 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3300 0 0 {name=SH2Pn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3270 0 0 {name=l451 lab=vcm2ref}
C {devices/lab_pin.sym} 2380 3300 0 0 {name=l452 lab=hold}
C {devices/lab_pin.sym} 2420 3330 0 0 {name=l453 lab=o2p}
C {devices/lab_pin.sym} 2420 3300 0 0 {name=l454 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3300 0 0 {name=SH2Pp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3270 0 0 {name=l455 lab=o2p}
C {devices/lab_pin.sym} 2680 3300 0 0 {name=l456 lab=holdb}
C {devices/lab_pin.sym} 2720 3330 0 0 {name=l457 lab=vcm2ref}
C {devices/lab_pin.sym} 2720 3300 0 0 {name=l458 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=SH2Nn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l459 lab=vcm2ref}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l460 lab=hold}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l461 lab=o2n}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l462 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 3600 0 0 {name=SH2Np L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l463 lab=o2n}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l464 lab=holdb}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l465 lab=vcm2ref}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l466 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=SH2Cn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l467 lab=ibp}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l468 lab=hold}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l469 lab=cm2s}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l470 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 3600 0 0 {name=SH2Cp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 0 0 {name=l471 lab=cm2s}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l472 lab=holdb}
C {devices/lab_pin.sym} 920 3630 0 0 {name=l473 lab=ibp}
C {devices/lab_pin.sym} 920 3600 0 0 {name=l474 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=SEQ1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l487 lab=o1p}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l488 lab=p1b}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l489 lab=eqm}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l490 lab=vssa}
T {o1 equalised in each non-overlap gap, so the floating Miller plate meets o2 at its own level} 40 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3900 0 0 {name=SEQ2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3870 0 0 {name=l491 lab=eqm}
C {devices/lab_pin.sym} 280 3900 0 0 {name=l492 lab=p2b}
C {devices/lab_pin.sym} 320 3930 0 0 {name=l493 lab=o1n}
C {devices/lab_pin.sym} 320 3900 0 0 {name=l494 lab=vssa}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=o1p}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=o1n}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=o2p}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=o2n}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=p2b}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=hold}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=holdb}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=ibp}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=ibn}
C {devices/opin.sym} -400 320 0 0 {name=p17 lab=cm1s}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=cm1g}
C {devices/opin.sym} -400 360 0 0 {name=p19 lab=cm2s}
C {devices/ipin.sym} -400 380 0 0 {name=p20 lab=cm2g}
