v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vssd}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=preset}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=presetb}
T {PMOS devices use L=0.25, as in clkgen, to keep the power-down leakage low.} -300 -520 0 0 0 0.2 0.2 {}
T {clock in} 30 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNcki L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=cki}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vssd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPcki L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vddd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=cki}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNckd L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=ckd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=cki}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vssd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPckd L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vddd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=cki}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=ckd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vddd}
T {set input, low in power-down} 30 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNpdn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=pdn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=vssd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPpdn L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l21 lab=vddd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 220 290 0 0 {name=l23 lab=pdn}
C {devices/lab_pin.sym} 220 260 0 0 {name=l24 lab=vddd}
T {stage 1 master reset, clk high} 30 460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNmra1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l25 lab=mrst1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=ckd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l27 lab=mr1_s1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l28 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNmrb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l29 lab=mr1_s1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l30 lab=pdn}
C {devices/lab_pin.sym} 220 550 0 0 {name=l31 lab=vssd}
C {devices/lab_pin.sym} 220 520 0 0 {name=l32 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MPmra1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l33 lab=vddd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l34 lab=ckd}
C {devices/lab_pin.sym} 420 550 0 0 {name=l35 lab=mrst1}
C {devices/lab_pin.sym} 420 520 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPmrb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l37 lab=vddd}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=pdn}
C {devices/lab_pin.sym} 620 550 0 0 {name=l39 lab=mrst1}
C {devices/lab_pin.sym} 620 520 0 0 {name=l40 lab=vddd}
T {stage 1 master latch, set while pdn is low} 30 720 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNmqa1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 lab=mq1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l42 lab=pdn}
C {devices/lab_pin.sym} 20 810 0 0 {name=l43 lab=mq1_s1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l44 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNmqb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l45 lab=mq1_s1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l46 lab=mqb1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l47 lab=vssd}
C {devices/lab_pin.sym} 220 780 0 0 {name=l48 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=MPmqa1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l49 lab=vddd}
C {devices/lab_pin.sym} 380 780 0 0 {name=l50 lab=pdn}
C {devices/lab_pin.sym} 420 810 0 0 {name=l51 lab=mq1}
C {devices/lab_pin.sym} 420 780 0 0 {name=l52 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPmqb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l53 lab=vddd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=mqb1}
C {devices/lab_pin.sym} 620 810 0 0 {name=l55 lab=mq1}
C {devices/lab_pin.sym} 620 780 0 0 {name=l56 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MNmqba1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l57 lab=mqb1}
C {devices/lab_pin.sym} 780 780 0 0 {name=l58 lab=mrst1}
C {devices/lab_pin.sym} 820 810 0 0 {name=l59 lab=mqb1_s1}
C {devices/lab_pin.sym} 820 780 0 0 {name=l60 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MNmqbb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l61 lab=mqb1_s1}
C {devices/lab_pin.sym} 980 780 0 0 {name=l62 lab=mq1}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l64 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPmqba1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l65 lab=vddd}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l66 lab=mrst1}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l67 lab=mqb1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l68 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=MPmqbb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l69 lab=vddd}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l70 lab=mq1}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l71 lab=mqb1}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l72 lab=vddd}
T {stage 1 slave reset, clk low and master clear} 30 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNsra1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l73 lab=srst1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=cki}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l75 lab=sr1_s1}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l76 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNsrb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l77 lab=sr1_s1}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l78 lab=mqb1}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l79 lab=sr1_s2}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l80 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MNsrc1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l81 lab=sr1_s2}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l82 lab=pdn}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l83 lab=vssd}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l84 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPsra1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l85 lab=vddd}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l86 lab=cki}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l87 lab=srst1}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l88 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=MPsrb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l89 lab=vddd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l90 lab=mqb1}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l91 lab=srst1}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l92 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=MPsrc1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l93 lab=vddd}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l94 lab=pdn}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l95 lab=srst1}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l96 lab=vddd}
T {stage 1 slave latch, sqb1 high releases the stage} 30 1240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNsqa1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l97 lab=sq1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=pdn}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l99 lab=sq1_s1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l100 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNsqb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l101 lab=sq1_s1}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 lab=sqb1}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l103 lab=vssd}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l104 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPsqa1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l105 lab=vddd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l106 lab=pdn}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l107 lab=sq1}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l108 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPsqb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l109 lab=vddd}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l110 lab=sqb1}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l111 lab=sq1}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l112 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MNsqba1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l113 lab=sqb1}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l114 lab=srst1}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l115 lab=sqb1_s1}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l116 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MNsqbb1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l117 lab=sqb1_s1}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l118 lab=sq1}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l119 lab=vssd}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l120 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPsqba1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l121 lab=vddd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l122 lab=srst1}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l123 lab=sqb1}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l124 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPsqbb1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l125 lab=vddd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l126 lab=sq1}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l127 lab=sqb1}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l128 lab=vddd}
T {stage 2 master reset, clk high} 30 1500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNmra2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l129 lab=mrst2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l130 lab=ckd}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l131 lab=mr2_s1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l132 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MNmrb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l133 lab=mr2_s1}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l134 lab=sqb1}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l135 lab=vssd}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l136 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=MPmra2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l137 lab=vddd}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l138 lab=ckd}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l139 lab=mrst2}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l140 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MPmrb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l141 lab=vddd}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l142 lab=sqb1}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l143 lab=mrst2}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l144 lab=vddd}
T {stage 2 master latch, set while sqb1 is low} 30 1760 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNmqa2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l145 lab=mq2}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l146 lab=sqb1}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l147 lab=mq2_s1}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l148 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=MNmqb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l149 lab=mq2_s1}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l150 lab=mqb2}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l151 lab=vssd}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l152 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1820 0 0 {name=MPmqa2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l153 lab=vddd}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l154 lab=sqb1}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l155 lab=mq2}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l156 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MPmqb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l157 lab=vddd}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l158 lab=mqb2}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l159 lab=mq2}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l160 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=MNmqba2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l161 lab=mqb2}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l162 lab=mrst2}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l163 lab=mqb2_s1}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l164 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=MNmqbb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l165 lab=mqb2_s1}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l166 lab=mq2}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l167 lab=vssd}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l168 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=MPmqba2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l169 lab=vddd}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l170 lab=mrst2}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l171 lab=mqb2}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l172 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1820 0 0 {name=MPmqbb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l173 lab=vddd}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l174 lab=mq2}
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l175 lab=mqb2}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l176 lab=vddd}
T {stage 2 slave reset, clk low and master clear} 30 2020 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNsra2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l177 lab=srst2}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l178 lab=cki}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l179 lab=sr2_s1}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l180 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MNsrb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l181 lab=sr2_s1}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l182 lab=mqb2}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l183 lab=sr2_s2}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l184 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MNsrc2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l185 lab=sr2_s2}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l186 lab=sqb1}
C {devices/lab_pin.sym} 420 2110 0 0 {name=l187 lab=vssd}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l188 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MPsra2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l189 lab=vddd}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l190 lab=cki}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l191 lab=srst2}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l192 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2080 0 0 {name=MPsrb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2050 0 0 {name=l193 lab=vddd}
C {devices/lab_pin.sym} 780 2080 0 0 {name=l194 lab=mqb2}
C {devices/lab_pin.sym} 820 2110 0 0 {name=l195 lab=srst2}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l196 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2080 0 0 {name=MPsrc2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l197 lab=vddd}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l198 lab=sqb1}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l199 lab=srst2}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l200 lab=vddd}
T {stage 2 slave latch, sqb2 high releases the stage} 30 2280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNsqa2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l201 lab=sq2}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l202 lab=sqb1}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l203 lab=sq2_s1}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l204 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MNsqb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2310 0 0 {name=l205 lab=sq2_s1}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l206 lab=sqb2}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l207 lab=vssd}
C {devices/lab_pin.sym} 220 2340 0 0 {name=l208 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=MPsqa2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 0 {name=l209 lab=vddd}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l210 lab=sqb1}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l211 lab=sq2}
C {devices/lab_pin.sym} 420 2340 0 0 {name=l212 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=MPsqb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l213 lab=vddd}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l214 lab=sqb2}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l215 lab=sq2}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l216 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2340 0 0 {name=MNsqba2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2310 0 0 {name=l217 lab=sqb2}
C {devices/lab_pin.sym} 780 2340 0 0 {name=l218 lab=srst2}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l219 lab=sqb2_s1}
C {devices/lab_pin.sym} 820 2340 0 0 {name=l220 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2340 0 0 {name=MNsqbb2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2310 0 0 {name=l221 lab=sqb2_s1}
C {devices/lab_pin.sym} 980 2340 0 0 {name=l222 lab=sq2}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l223 lab=vssd}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l224 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=MPsqba2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 0 {name=l225 lab=vddd}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l226 lab=srst2}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l227 lab=sqb2}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l228 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2340 0 0 {name=MPsqbb2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2310 0 0 {name=l229 lab=vddd}
C {devices/lab_pin.sym} 1380 2340 0 0 {name=l230 lab=sq2}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l231 lab=sqb2}
C {devices/lab_pin.sym} 1420 2340 0 0 {name=l232 lab=vddd}
T {output pair, split as in clkgen so that both edges cross together} 30 2540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MNoa L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l233 lab=out_n}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l234 lab=sqb2}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l235 lab=vssd}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l236 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=MPoa L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l237 lab=vddd}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l238 lab=sqb2}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l239 lab=out_n}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l240 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MNot L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l241 lab=sqb2}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l242 lab=vddd}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l243 lab=out_t}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l244 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MPot L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l245 lab=out_t}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l246 lab=vssd}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l247 lab=sqb2}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l248 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MNob L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l249 lab=presetb}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l250 lab=out_n}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l251 lab=vssd}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l252 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2600 0 0 {name=MPob L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 0 {name=l253 lab=vddd}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l254 lab=out_n}
C {devices/lab_pin.sym} 1020 2630 0 0 {name=l255 lab=presetb}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l256 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MNop L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l257 lab=preset}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l258 lab=out_t}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l259 lab=vssd}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l260 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MPop L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l261 lab=vddd}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l262 lab=out_t}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l263 lab=preset}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l264 lab=vddd}
T {wire loads} 30 2800 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2860 0 0 {name=Cwpreset m=1 value=5f}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l265 lab=preset}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l266 lab=vssd}
C {devices/capa.sym} 200 2860 0 0 {name=Cwpresetb m=1 value=5f}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l267 lab=presetb}
C {devices/lab_pin.sym} 200 2890 0 0 {name=l268 lab=vssd}
C {devices/capa.sym} 400 2860 0 0 {name=Cwsqb1 m=1 value=1f}
C {devices/lab_pin.sym} 400 2830 0 0 {name=l269 lab=sqb1}
C {devices/lab_pin.sym} 400 2890 0 0 {name=l270 lab=vssd}
C {devices/capa.sym} 600 2860 0 0 {name=Cwsqb2 m=1 value=1f}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l271 lab=sqb2}
C {devices/lab_pin.sym} 600 2890 0 0 {name=l272 lab=vssd}
