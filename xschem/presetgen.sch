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
T {Logic PMOS use L=0.25 as in clkgen, because a short pfet_01v8 leaks in power-down at ff_hot.} -300 -520 0 0 0 0.2 0.2 {}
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
T {master reset, clk high} 30 460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNmra L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l25 lab=mrst}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=ckd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l27 lab=mr_s1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l28 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNmrb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l29 lab=mr_s1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l30 lab=pdn}
C {devices/lab_pin.sym} 220 550 0 0 {name=l31 lab=vssd}
C {devices/lab_pin.sym} 220 520 0 0 {name=l32 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MPmra L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l33 lab=vddd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l34 lab=ckd}
C {devices/lab_pin.sym} 420 550 0 0 {name=l35 lab=mrst}
C {devices/lab_pin.sym} 420 520 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPmrb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l37 lab=vddd}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=pdn}
C {devices/lab_pin.sym} 620 550 0 0 {name=l39 lab=mrst}
C {devices/lab_pin.sym} 620 520 0 0 {name=l40 lab=vddd}
T {master latch} 30 720 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNmqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 lab=mq}
C {devices/lab_pin.sym} -20 780 0 0 {name=l42 lab=pdn}
C {devices/lab_pin.sym} 20 810 0 0 {name=l43 lab=mq_s1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l44 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNmqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l45 lab=mq_s1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l46 lab=mqb}
C {devices/lab_pin.sym} 220 810 0 0 {name=l47 lab=vssd}
C {devices/lab_pin.sym} 220 780 0 0 {name=l48 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=MPmqa L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l49 lab=vddd}
C {devices/lab_pin.sym} 380 780 0 0 {name=l50 lab=pdn}
C {devices/lab_pin.sym} 420 810 0 0 {name=l51 lab=mq}
C {devices/lab_pin.sym} 420 780 0 0 {name=l52 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPmqb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l53 lab=vddd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=mqb}
C {devices/lab_pin.sym} 620 810 0 0 {name=l55 lab=mq}
C {devices/lab_pin.sym} 620 780 0 0 {name=l56 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MNmqba L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l57 lab=mqb}
C {devices/lab_pin.sym} 780 780 0 0 {name=l58 lab=mrst}
C {devices/lab_pin.sym} 820 810 0 0 {name=l59 lab=mqb_s1}
C {devices/lab_pin.sym} 820 780 0 0 {name=l60 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MNmqbb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l61 lab=mqb_s1}
C {devices/lab_pin.sym} 980 780 0 0 {name=l62 lab=mq}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l64 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPmqba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l65 lab=vddd}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l66 lab=mrst}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l67 lab=mqb}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l68 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=MPmqbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l69 lab=vddd}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l70 lab=mq}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l71 lab=mqb}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l72 lab=vddd}
T {slave reset, clk low and master clear} 30 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNsra L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l73 lab=srst}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=cki}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l75 lab=sr_s1}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l76 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNsrb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l77 lab=sr_s1}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l78 lab=mqb}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l79 lab=sr_s2}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l80 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MNsrc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l81 lab=sr_s2}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l82 lab=pdn}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l83 lab=vssd}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l84 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPsra L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l85 lab=vddd}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l86 lab=cki}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l87 lab=srst}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l88 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=MPsrb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l89 lab=vddd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l90 lab=mqb}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l91 lab=srst}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l92 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1040 0 0 {name=MPsrc L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l93 lab=vddd}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l94 lab=pdn}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l95 lab=srst}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l96 lab=vddd}
T {slave latch, sqb high releases the preset} 30 1240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNsqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l97 lab=sq}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=pdn}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l99 lab=sq_s1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l100 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNsqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l101 lab=sq_s1}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l102 lab=sqb}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l103 lab=vssd}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l104 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPsqa L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l105 lab=vddd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l106 lab=pdn}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l107 lab=sq}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l108 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPsqb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l109 lab=vddd}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l110 lab=sqb}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l111 lab=sq}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l112 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MNsqba L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l113 lab=sqb}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l114 lab=srst}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l115 lab=sqb_s1}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l116 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MNsqbb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l117 lab=sqb_s1}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l118 lab=sq}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l119 lab=vssd}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l120 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPsqba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l121 lab=vddd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l122 lab=srst}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l123 lab=sqb}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l124 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPsqbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l125 lab=vddd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l126 lab=sq}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l127 lab=sqb}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l128 lab=vddd}
T {output pair, split as in clkgen so that both edges cross together} 30 1500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNoa L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l129 lab=out_n}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l130 lab=sqb}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l131 lab=vssd}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l132 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=MPoa L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l133 lab=vddd}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l134 lab=sqb}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l135 lab=out_n}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l136 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MNot L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l137 lab=sqb}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l138 lab=vddd}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l139 lab=out_t}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l140 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MPot L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l141 lab=out_t}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l142 lab=vssd}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l143 lab=sqb}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l144 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MNob L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l145 lab=presetb}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l146 lab=out_n}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l147 lab=vssd}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l148 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1560 0 0 {name=MPob L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l149 lab=vddd}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l150 lab=out_n}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l151 lab=presetb}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l152 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MNop L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l153 lab=preset}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l154 lab=out_t}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l155 lab=vssd}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l156 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MPop L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l157 lab=vddd}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l158 lab=out_t}
C {devices/lab_pin.sym} 1420 1590 0 0 {name=l159 lab=preset}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l160 lab=vddd}
T {wire loads} 30 1760 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=Cwpreset m=1 value=5f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l161 lab=preset}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l162 lab=vssd}
C {devices/capa.sym} 200 1820 0 0 {name=Cwpresetb m=1 value=5f}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l163 lab=presetb}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l164 lab=vssd}
C {devices/capa.sym} 400 1820 0 0 {name=Cwmq m=1 value=1f}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l165 lab=mq}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l166 lab=vssd}
C {devices/capa.sym} 600 1820 0 0 {name=Cwmqb m=1 value=1f}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l167 lab=mqb}
C {devices/lab_pin.sym} 600 1850 0 0 {name=l168 lab=vssd}
C {devices/capa.sym} 800 1820 0 0 {name=Cwsq m=1 value=1f}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l169 lab=sq}
C {devices/lab_pin.sym} 800 1850 0 0 {name=l170 lab=vssd}
C {devices/capa.sym} 1000 1820 0 0 {name=Cwsqb m=1 value=1f}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l171 lab=sqb}
C {devices/lab_pin.sym} 1000 1850 0 0 {name=l172 lab=vssd}
