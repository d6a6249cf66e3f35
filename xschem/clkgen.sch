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
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=p1}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=p1b}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=p1d}
C {devices/opin.sym} -300 -240 0 0 {name=p9 lab=p1db}
C {devices/opin.sym} -300 -220 0 0 {name=p10 lab=p2}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=p2b}
C {devices/opin.sym} -300 -180 0 0 {name=p12 lab=p2d}
C {devices/opin.sym} -300 -160 0 0 {name=p13 lab=p2db}
C {devices/opin.sym} -300 -140 0 0 {name=p14 lab=cclk}
C {devices/opin.sym} -300 -120 0 0 {name=p15 lab=hold}
C {devices/opin.sym} -300 -100 0 0 {name=p16 lab=holdb}
T {PMOS devices in the logic use L=0.25 because an L=0.15 pfet_01v8 leaks about 47 nA/um at Vgs=0 at ff_hot.} -300 -520 0 0 0 0.2 0.2 {}
T {Each complement pair is split by an inverter on one side and an always-on transmission gate on the other so both cross together.} -300 -490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNcki L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=cki}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=vssd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vssd}
T {clock in} 30 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPcki L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l21 lab=vddd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=cki}
C {devices/lab_pin.sym} 220 0 0 0 {name=l24 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNckd L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l25 lab=ckd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=cki}
C {devices/lab_pin.sym} 420 30 0 0 {name=l27 lab=vssd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPckd L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=vddd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=cki}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 lab=ckd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNn1a L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=cki}
C {devices/lab_pin.sym} 20 190 0 0 {name=l35 lab=vssd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 lab=vssd}
T {phase 1 request} 30 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNn1b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=fb2}
C {devices/lab_pin.sym} 220 190 0 0 {name=l39 lab=vssd}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPn1a L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=n1_s1}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=cki}
C {devices/lab_pin.sym} 420 190 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MPn1b L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l45 lab=vddd}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=fb2}
C {devices/lab_pin.sym} 620 190 0 0 {name=l47 lab=n1_s1}
C {devices/lab_pin.sym} 620 160 0 0 {name=l48 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNn2a L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 lab=ckd}
C {devices/lab_pin.sym} 820 190 0 0 {name=l51 lab=vssd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l52 lab=vssd}
T {phase 2 request} 830 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNn2b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l53 lab=n2}
C {devices/lab_pin.sym} 980 160 0 0 {name=l54 lab=fb1}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l55 lab=vssd}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l56 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MPn2a L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l57 lab=n2_s1}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 lab=ckd}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l59 lab=n2}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l60 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MPn2b L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l61 lab=vddd}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l62 lab=fb1}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l63 lab=n2_s1}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l64 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNd10 L=1.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l65 lab=d1_1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l66 lab=n1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l67 lab=vssd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l68 lab=vssd}
T {p1d lags p1} 30 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPd10 L=1.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l69 lab=vddd}
C {devices/lab_pin.sym} 180 320 0 0 {name=l70 lab=n1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l71 lab=d1_1}
C {devices/lab_pin.sym} 220 320 0 0 {name=l72 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNd11 L=1.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l73 lab=n1s}
C {devices/lab_pin.sym} 380 320 0 0 {name=l74 lab=d1_1}
C {devices/lab_pin.sym} 420 350 0 0 {name=l75 lab=vssd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l76 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPd11 L=1.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l77 lab=vddd}
C {devices/lab_pin.sym} 580 320 0 0 {name=l78 lab=d1_1}
C {devices/lab_pin.sym} 620 350 0 0 {name=l79 lab=n1s}
C {devices/lab_pin.sym} 620 320 0 0 {name=l80 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNe10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l81 lab=e1_1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l82 lab=n1s}
C {devices/lab_pin.sym} 20 510 0 0 {name=l83 lab=vssd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l84 lab=vssd}
T {edge restore} 30 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPe10 L=0.25 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l85 lab=vddd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l86 lab=n1s}
C {devices/lab_pin.sym} 220 510 0 0 {name=l87 lab=e1_1}
C {devices/lab_pin.sym} 220 480 0 0 {name=l88 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MNe11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l89 lab=n1d}
C {devices/lab_pin.sym} 380 480 0 0 {name=l90 lab=e1_1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l91 lab=vssd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l92 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPe11 L=0.25 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l93 lab=vddd}
C {devices/lab_pin.sym} 580 480 0 0 {name=l94 lab=e1_1}
C {devices/lab_pin.sym} 620 510 0 0 {name=l95 lab=n1d}
C {devices/lab_pin.sym} 620 480 0 0 {name=l96 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNd20 L=1.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l97 lab=d2_1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l98 lab=n2}
C {devices/lab_pin.sym} 20 670 0 0 {name=l99 lab=vssd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l100 lab=vssd}
T {p2d lags p2} 30 580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MPd20 L=1.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l101 lab=vddd}
C {devices/lab_pin.sym} 180 640 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 220 670 0 0 {name=l103 lab=d2_1}
C {devices/lab_pin.sym} 220 640 0 0 {name=l104 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MNd21 L=1.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l105 lab=n2s}
C {devices/lab_pin.sym} 380 640 0 0 {name=l106 lab=d2_1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l107 lab=vssd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l108 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=MPd21 L=1.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l109 lab=vddd}
C {devices/lab_pin.sym} 580 640 0 0 {name=l110 lab=d2_1}
C {devices/lab_pin.sym} 620 670 0 0 {name=l111 lab=n2s}
C {devices/lab_pin.sym} 620 640 0 0 {name=l112 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNe20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l113 lab=e2_1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l114 lab=n2s}
C {devices/lab_pin.sym} 20 830 0 0 {name=l115 lab=vssd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l116 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPe20 L=0.25 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l117 lab=vddd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l118 lab=n2s}
C {devices/lab_pin.sym} 220 830 0 0 {name=l119 lab=e2_1}
C {devices/lab_pin.sym} 220 800 0 0 {name=l120 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNe21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l121 lab=n2d}
C {devices/lab_pin.sym} 380 800 0 0 {name=l122 lab=e2_1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l123 lab=vssd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l124 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPe21 L=0.25 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l125 lab=vddd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l126 lab=e2_1}
C {devices/lab_pin.sym} 620 830 0 0 {name=l127 lab=n2d}
C {devices/lab_pin.sym} 620 800 0 0 {name=l128 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNs1a L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l129 lab=s1_n}
C {devices/lab_pin.sym} -20 960 0 0 {name=l130 lab=n1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l131 lab=vssd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l132 lab=vssd}
T {p1 pair} 30 900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MPs1a L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l133 lab=vddd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l134 lab=n1}
C {devices/lab_pin.sym} 220 990 0 0 {name=l135 lab=s1_n}
C {devices/lab_pin.sym} 220 960 0 0 {name=l136 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNs1t L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} 380 960 0 0 {name=l138 lab=vddd}
C {devices/lab_pin.sym} 420 990 0 0 {name=l139 lab=s1_t}
C {devices/lab_pin.sym} 420 960 0 0 {name=l140 lab=vssd}
T {always on, matches the inverter} 430 900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MPs1t L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l141 lab=s1_t}
C {devices/lab_pin.sym} 580 960 0 0 {name=l142 lab=vssd}
C {devices/lab_pin.sym} 620 990 0 0 {name=l143 lab=n1}
C {devices/lab_pin.sym} 620 960 0 0 {name=l144 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNs1o L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l145 lab=p1}
C {devices/lab_pin.sym} 780 960 0 0 {name=l146 lab=s1_n}
C {devices/lab_pin.sym} 820 990 0 0 {name=l147 lab=vssd}
C {devices/lab_pin.sym} 820 960 0 0 {name=l148 lab=vssd}
T {drives 300 fF} 830 900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MPs1o L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l149 lab=vddd}
C {devices/lab_pin.sym} 980 960 0 0 {name=l150 lab=s1_n}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l151 lab=p1}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l152 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNs1ob L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l153 lab=p1b}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l154 lab=s1_t}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l155 lab=vssd}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l156 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MPs1ob L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l157 lab=vddd}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l158 lab=s1_t}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l159 lab=p1b}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l160 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNs1da L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l161 lab=s1d_n}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l162 lab=n1d}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l163 lab=vssd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l164 lab=vssd}
T {p1d pair} 30 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPs1da L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l165 lab=vddd}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l166 lab=n1d}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l167 lab=s1d_n}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l168 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MNs1dt L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l169 lab=n1d}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l170 lab=vddd}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l171 lab=s1d_t}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l172 lab=vssd}
T {always on, matches the inverter} 430 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1120 0 0 {name=MPs1dt L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l173 lab=s1d_t}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l174 lab=vssd}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l175 lab=n1d}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l176 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MNs1do L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l177 lab=p1d}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l178 lab=s1d_n}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l179 lab=vssd}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l180 lab=vssd}
T {drives 300 fF} 830 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MPs1do L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l181 lab=vddd}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l182 lab=s1d_n}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l183 lab=p1d}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l184 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNs1dob L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l185 lab=p1db}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l186 lab=s1d_t}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l187 lab=vssd}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l188 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MPs1dob L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l189 lab=vddd}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l190 lab=s1d_t}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l191 lab=p1db}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l192 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNs2a L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l193 lab=s2_n}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l194 lab=n2}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l195 lab=vssd}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l196 lab=vssd}
T {p2 pair} 30 1220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=MPs2a L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l197 lab=vddd}
C {devices/lab_pin.sym} 180 1280 0 0 {name=l198 lab=n2}
C {devices/lab_pin.sym} 220 1310 0 0 {name=l199 lab=s2_n}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l200 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MNs2t L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l201 lab=n2}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l202 lab=vddd}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l203 lab=s2_t}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l204 lab=vssd}
T {always on, matches the inverter} 430 1220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=MPs2t L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l205 lab=s2_t}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l206 lab=vssd}
C {devices/lab_pin.sym} 620 1310 0 0 {name=l207 lab=n2}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l208 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MNs2o L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l209 lab=p2}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l210 lab=s2_n}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l211 lab=vssd}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l212 lab=vssd}
T {drives 300 fF} 830 1220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1280 0 0 {name=MPs2o L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l213 lab=vddd}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l214 lab=s2_n}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l215 lab=p2}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l216 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MNs2ob L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l217 lab=p2b}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l218 lab=s2_t}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l219 lab=vssd}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l220 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=MPs2ob L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l221 lab=vddd}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l222 lab=s2_t}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l223 lab=p2b}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l224 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNs2da L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l225 lab=s2d_n}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l226 lab=n2d}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l227 lab=vssd}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l228 lab=vssd}
T {p2d pair} 30 1380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MPs2da L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l229 lab=vddd}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l230 lab=n2d}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l231 lab=s2d_n}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l232 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNs2dt L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l233 lab=n2d}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l234 lab=vddd}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l235 lab=s2d_t}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l236 lab=vssd}
T {always on, matches the inverter} 430 1380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MPs2dt L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l237 lab=s2d_t}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l238 lab=vssd}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l239 lab=n2d}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l240 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MNs2do L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l241 lab=p2d}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l242 lab=s2d_n}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l243 lab=vssd}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l244 lab=vssd}
T {drives 300 fF} 830 1380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MPs2do L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l245 lab=vddd}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l246 lab=s2d_n}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l247 lab=p2d}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l248 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNs2dob L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l249 lab=p2db}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l250 lab=s2d_t}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l251 lab=vssd}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l252 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=MPs2dob L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l253 lab=vddd}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l254 lab=s2d_t}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l255 lab=p2db}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l256 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNg10 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l257 lab=g1_1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l258 lab=p1d}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l259 lab=vssd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l260 lab=vssd}
T {gap delay, long L} 30 1540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPg10 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l261 lab=vddd}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l262 lab=p1d}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l263 lab=g1_1}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l264 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNg11 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l265 lab=g1_2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l266 lab=g1_1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l267 lab=vssd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l268 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MPg11 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l269 lab=vddd}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l270 lab=g1_1}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l271 lab=g1_2}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l272 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNg12 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l273 lab=g1_3}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l274 lab=g1_2}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l275 lab=vssd}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l276 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPg12 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l277 lab=vddd}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l278 lab=g1_2}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l279 lab=g1_3}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l280 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNg13 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l281 lab=fb1}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l282 lab=g1_3}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l283 lab=vssd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l284 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPg13 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l285 lab=vddd}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l286 lab=g1_3}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l287 lab=fb1}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l288 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNg20 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l289 lab=g2_1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l290 lab=p2d}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l291 lab=vssd}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l292 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MPg20 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l293 lab=vddd}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l294 lab=p2d}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l295 lab=g2_1}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l296 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MNg21 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l297 lab=g2_2}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l298 lab=g2_1}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l299 lab=vssd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l300 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=MPg21 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l301 lab=vddd}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l302 lab=g2_1}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l303 lab=g2_2}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l304 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=MNg22 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l305 lab=g2_3}
C {devices/lab_pin.sym} 780 1760 0 0 {name=l306 lab=g2_2}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l307 lab=vssd}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l308 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MPg22 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l309 lab=vddd}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l310 lab=g2_2}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l311 lab=g2_3}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l312 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MNg23 L=2.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l313 lab=fb2}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l314 lab=g2_3}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l315 lab=vssd}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l316 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MPg23 L=2.0 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l317 lab=vddd}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l318 lab=g2_3}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l319 lab=fb2}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l320 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNhna L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l321 lab=holdn}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l322 lab=pd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l323 lab=vssd}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l324 lab=vssd}
T {hold request = pd or rst} 30 1860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MNhnb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l325 lab=holdn}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l326 lab=rst}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l327 lab=vssd}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l328 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=MPhna L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l329 lab=hn_s1}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l330 lab=pd}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l331 lab=holdn}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l332 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1920 0 0 {name=MPhnb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1890 0 0 {name=l333 lab=vddd}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l334 lab=rst}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l335 lab=hn_s1}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l336 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNsha L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l337 lab=sh_n}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l338 lab=sqb}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l339 lab=vssd}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l340 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=MPsha L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l341 lab=vddd}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l342 lab=sqb}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l343 lab=sh_n}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l344 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MNsht L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l345 lab=sqb}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l346 lab=vddd}
C {devices/lab_pin.sym} 420 2110 0 0 {name=l347 lab=sh_t}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l348 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MPsht L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l349 lab=sh_t}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l350 lab=vssd}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l351 lab=sqb}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l352 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MNsho L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2050 0 0 {name=l353 lab=holdb}
C {devices/lab_pin.sym} 780 2080 0 0 {name=l354 lab=sh_n}
C {devices/lab_pin.sym} 820 2110 0 0 {name=l355 lab=vssd}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l356 lab=vssd}
T {drives 300 fF} 830 2020 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2080 0 0 {name=MPsho L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l357 lab=vddd}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l358 lab=sh_n}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l359 lab=holdb}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l360 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MNshob L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l361 lab=hold}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l362 lab=sh_t}
C {devices/lab_pin.sym} 1220 2110 0 0 {name=l363 lab=vssd}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l364 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=MPshob L=0.25 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l365 lab=vddd}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l366 lab=sh_t}
C {devices/lab_pin.sym} 1420 2110 0 0 {name=l367 lab=hold}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l368 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNcca L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l369 lab=cclkb}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l370 lab=ckd}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l371 lab=cc_s1}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l372 lab=vssd}
T {cclk waits for p1, so that s2 is parked at vcmi and the comparator kick lands on the full 1 pF of Ci2; gated by hold} 30 2180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2240 0 0 {name=MNccb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2210 0 0 {name=l373 lab=cc_s1}
C {devices/lab_pin.sym} 180 2240 0 0 {name=l374 lab=p1d}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l375 lab=cc_s2}
C {devices/lab_pin.sym} 220 2240 0 0 {name=l376 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2240 0 0 {name=MNccc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l377 lab=cc_s2}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l378 lab=holdb}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l379 lab=vssd}
C {devices/lab_pin.sym} 420 2240 0 0 {name=l380 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2240 0 0 {name=MPcca L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2210 0 0 {name=l381 lab=vddd}
C {devices/lab_pin.sym} 580 2240 0 0 {name=l382 lab=ckd}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l383 lab=cclkb}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l384 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2240 0 0 {name=MPccb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2210 0 0 {name=l385 lab=vddd}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l386 lab=p1d}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l387 lab=cclkb}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l388 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2240 0 0 {name=MPccc L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2210 0 0 {name=l389 lab=vddd}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l390 lab=holdb}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l391 lab=cclkb}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l392 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2240 0 0 {name=MNcc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2210 0 0 {name=l393 lab=cclk}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l394 lab=cclkb}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l395 lab=vssd}
C {devices/lab_pin.sym} 1220 2240 0 0 {name=l396 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2240 0 0 {name=MPcc L=0.25 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2210 0 0 {name=l397 lab=vddd}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l398 lab=cclkb}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l399 lab=cclk}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l400 lab=vddd}
C {devices/capa.sym} 0 2400 0 0 {name=Cwp1 m=1 value=5f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l401 lab=p1}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l402 lab=vssd}
C {devices/capa.sym} 200 2400 0 0 {name=Cwp1b m=1 value=5f}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l403 lab=p1b}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l404 lab=vssd}
C {devices/capa.sym} 400 2400 0 0 {name=Cwp1d m=1 value=5f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l405 lab=p1d}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l406 lab=vssd}
C {devices/capa.sym} 600 2400 0 0 {name=Cwp1db m=1 value=5f}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l407 lab=p1db}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l408 lab=vssd}
C {devices/capa.sym} 800 2400 0 0 {name=Cwp2 m=1 value=5f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l409 lab=p2}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l410 lab=vssd}
C {devices/capa.sym} 1000 2400 0 0 {name=Cwp2b m=1 value=5f}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l411 lab=p2b}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l412 lab=vssd}
C {devices/capa.sym} 1200 2400 0 0 {name=Cwp2d m=1 value=5f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l413 lab=p2d}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l414 lab=vssd}
C {devices/capa.sym} 1400 2400 0 0 {name=Cwp2db m=1 value=5f}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l415 lab=p2db}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l416 lab=vssd}
C {devices/capa.sym} 0 2560 0 0 {name=Cwhold m=1 value=5f}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l417 lab=hold}
C {devices/lab_pin.sym} 0 2590 0 0 {name=l418 lab=vssd}
C {devices/capa.sym} 200 2560 0 0 {name=Cwholdb m=1 value=5f}
C {devices/lab_pin.sym} 200 2530 0 0 {name=l419 lab=holdb}
C {devices/lab_pin.sym} 200 2590 0 0 {name=l420 lab=vssd}
C {devices/capa.sym} 400 2560 0 0 {name=Cwcclk m=1 value=2f}
C {devices/lab_pin.sym} 400 2530 0 0 {name=l421 lab=cclk}
C {devices/lab_pin.sym} 400 2590 0 0 {name=l422 lab=vssd}
C {devices/capa.sym} 600 2560 0 0 {name=Cwn1 m=1 value=2f}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l423 lab=n1}
C {devices/lab_pin.sym} 600 2590 0 0 {name=l424 lab=vssd}
C {devices/capa.sym} 800 2560 0 0 {name=Cwn2 m=1 value=2f}
C {devices/lab_pin.sym} 800 2530 0 0 {name=l425 lab=n2}
C {devices/lab_pin.sym} 800 2590 0 0 {name=l426 lab=vssd}
C {devices/capa.sym} 1000 2560 0 0 {name=Cwfb1 m=1 value=2f}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l427 lab=fb1}
C {devices/lab_pin.sym} 1000 2590 0 0 {name=l428 lab=vssd}
C {devices/capa.sym} 1200 2560 0 0 {name=Cwfb2 m=1 value=2f}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l429 lab=fb2}
C {devices/lab_pin.sym} 1200 2590 0 0 {name=l430 lab=vssd}
C {devices/capa.sym} 1400 2560 0 0 {name=Cwckd m=1 value=2f}
C {devices/lab_pin.sym} 1400 2530 0 0 {name=l431 lab=ckd}
C {devices/lab_pin.sym} 1400 2590 0 0 {name=l432 lab=vssd}
C {devices/capa.sym} 0 2720 0 0 {name=Cwcki m=1 value=2f}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l433 lab=cki}
C {devices/lab_pin.sym} 0 2750 0 0 {name=l434 lab=vssd}
T {hold flip-flop, set at once by pd or rst and cleared only at a falling clk edge, so reset always ends at the start of phase 2} 30 2840 0 0 0 0.2 0.2 {}
T {holdn is the set input of both NAND latches and wins over their resets} 30 2870 0 0 0 0.2 0.2 {}
T {master reset, clk high} 30 2940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNmra L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l500 lab=mrst}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l501 lab=ckd}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l502 lab=mr_s1}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l503 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3000 0 0 {name=MNmrb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l504 lab=mr_s1}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l505 lab=holdn}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l506 lab=vssd}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l507 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MPmra L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l508 lab=vddd}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l509 lab=ckd}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l510 lab=mrst}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l511 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MPmrb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l512 lab=vddd}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l513 lab=holdn}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l514 lab=mrst}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l515 lab=vddd}
T {master latch} 30 3100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3160 0 0 {name=MNmqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l516 lab=mq}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l517 lab=holdn}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l518 lab=mq_s1}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l519 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3160 0 0 {name=MNmqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l520 lab=mq_s1}
C {devices/lab_pin.sym} 180 3160 0 0 {name=l521 lab=mqb}
C {devices/lab_pin.sym} 220 3190 0 0 {name=l522 lab=vssd}
C {devices/lab_pin.sym} 220 3160 0 0 {name=l523 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3160 0 0 {name=MPmqa L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l524 lab=vddd}
C {devices/lab_pin.sym} 380 3160 0 0 {name=l525 lab=holdn}
C {devices/lab_pin.sym} 420 3190 0 0 {name=l526 lab=mq}
C {devices/lab_pin.sym} 420 3160 0 0 {name=l527 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3160 0 0 {name=MPmqb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3130 0 0 {name=l528 lab=vddd}
C {devices/lab_pin.sym} 580 3160 0 0 {name=l529 lab=mqb}
C {devices/lab_pin.sym} 620 3190 0 0 {name=l530 lab=mq}
C {devices/lab_pin.sym} 620 3160 0 0 {name=l531 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3320 0 0 {name=MNmqba L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3290 0 0 {name=l532 lab=mqb}
C {devices/lab_pin.sym} -20 3320 0 0 {name=l533 lab=mrst}
C {devices/lab_pin.sym} 20 3350 0 0 {name=l534 lab=mqb_s1}
C {devices/lab_pin.sym} 20 3320 0 0 {name=l535 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=MNmqbb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3290 0 0 {name=l536 lab=mqb_s1}
C {devices/lab_pin.sym} 180 3320 0 0 {name=l537 lab=mq}
C {devices/lab_pin.sym} 220 3350 0 0 {name=l538 lab=vssd}
C {devices/lab_pin.sym} 220 3320 0 0 {name=l539 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3320 0 0 {name=MPmqba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3290 0 0 {name=l540 lab=vddd}
C {devices/lab_pin.sym} 380 3320 0 0 {name=l541 lab=mrst}
C {devices/lab_pin.sym} 420 3350 0 0 {name=l542 lab=mqb}
C {devices/lab_pin.sym} 420 3320 0 0 {name=l543 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3320 0 0 {name=MPmqbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3290 0 0 {name=l544 lab=vddd}
C {devices/lab_pin.sym} 580 3320 0 0 {name=l545 lab=mq}
C {devices/lab_pin.sym} 620 3350 0 0 {name=l546 lab=mqb}
C {devices/lab_pin.sym} 620 3320 0 0 {name=l547 lab=vddd}
T {slave reset, clk low and master clear} 30 3420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3480 0 0 {name=MNsra L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l548 lab=srst}
C {devices/lab_pin.sym} -20 3480 0 0 {name=l549 lab=cki}
C {devices/lab_pin.sym} 20 3510 0 0 {name=l550 lab=sr_s1}
C {devices/lab_pin.sym} 20 3480 0 0 {name=l551 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3480 0 0 {name=MNsrb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l552 lab=sr_s1}
C {devices/lab_pin.sym} 180 3480 0 0 {name=l553 lab=mqb}
C {devices/lab_pin.sym} 220 3510 0 0 {name=l554 lab=sr_s2}
C {devices/lab_pin.sym} 220 3480 0 0 {name=l555 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3480 0 0 {name=MNsrc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3450 0 0 {name=l556 lab=sr_s2}
C {devices/lab_pin.sym} 380 3480 0 0 {name=l557 lab=holdn}
C {devices/lab_pin.sym} 420 3510 0 0 {name=l558 lab=vssd}
C {devices/lab_pin.sym} 420 3480 0 0 {name=l559 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3480 0 0 {name=MPsra L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3450 0 0 {name=l560 lab=vddd}
C {devices/lab_pin.sym} 580 3480 0 0 {name=l561 lab=cki}
C {devices/lab_pin.sym} 620 3510 0 0 {name=l562 lab=srst}
C {devices/lab_pin.sym} 620 3480 0 0 {name=l563 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 3480 0 0 {name=MPsrb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3450 0 0 {name=l564 lab=vddd}
C {devices/lab_pin.sym} 780 3480 0 0 {name=l565 lab=mqb}
C {devices/lab_pin.sym} 820 3510 0 0 {name=l566 lab=srst}
C {devices/lab_pin.sym} 820 3480 0 0 {name=l567 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3480 0 0 {name=MPsrc L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3450 0 0 {name=l568 lab=vddd}
C {devices/lab_pin.sym} 980 3480 0 0 {name=l569 lab=holdn}
C {devices/lab_pin.sym} 1020 3510 0 0 {name=l570 lab=srst}
C {devices/lab_pin.sym} 1020 3480 0 0 {name=l571 lab=vddd}
T {slave latch, sqb high releases hold} 30 3580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=MNsqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3610 0 0 {name=l572 lab=sq}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l573 lab=holdn}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l574 lab=sq_s1}
C {devices/lab_pin.sym} 20 3640 0 0 {name=l575 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3640 0 0 {name=MNsqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3610 0 0 {name=l576 lab=sq_s1}
C {devices/lab_pin.sym} 180 3640 0 0 {name=l577 lab=sqb}
C {devices/lab_pin.sym} 220 3670 0 0 {name=l578 lab=vssd}
C {devices/lab_pin.sym} 220 3640 0 0 {name=l579 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3640 0 0 {name=MPsqa L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3610 0 0 {name=l580 lab=vddd}
C {devices/lab_pin.sym} 380 3640 0 0 {name=l581 lab=holdn}
C {devices/lab_pin.sym} 420 3670 0 0 {name=l582 lab=sq}
C {devices/lab_pin.sym} 420 3640 0 0 {name=l583 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3640 0 0 {name=MPsqb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3610 0 0 {name=l584 lab=vddd}
C {devices/lab_pin.sym} 580 3640 0 0 {name=l585 lab=sqb}
C {devices/lab_pin.sym} 620 3670 0 0 {name=l586 lab=sq}
C {devices/lab_pin.sym} 620 3640 0 0 {name=l587 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MNsqba L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l588 lab=sqb}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l589 lab=srst}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l590 lab=sqb_s1}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l591 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=MNsqbb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 0 {name=l592 lab=sqb_s1}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l593 lab=sq}
C {devices/lab_pin.sym} 220 3830 0 0 {name=l594 lab=vssd}
C {devices/lab_pin.sym} 220 3800 0 0 {name=l595 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3800 0 0 {name=MPsqba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3770 0 0 {name=l596 lab=vddd}
C {devices/lab_pin.sym} 380 3800 0 0 {name=l597 lab=srst}
C {devices/lab_pin.sym} 420 3830 0 0 {name=l598 lab=sqb}
C {devices/lab_pin.sym} 420 3800 0 0 {name=l599 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3800 0 0 {name=MPsqbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3770 0 0 {name=l600 lab=vddd}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l601 lab=sq}
C {devices/lab_pin.sym} 620 3830 0 0 {name=l602 lab=sqb}
C {devices/lab_pin.sym} 620 3800 0 0 {name=l603 lab=vddd}
C {devices/capa.sym} 0 3980 0 0 {name=Cwmq m=1 value=1f}
C {devices/lab_pin.sym} 0 3950 0 0 {name=l604 lab=mq}
C {devices/lab_pin.sym} 0 4010 0 0 {name=l605 lab=vssd}
C {devices/capa.sym} 200 3980 0 0 {name=Cwmqb m=1 value=1f}
C {devices/lab_pin.sym} 200 3950 0 0 {name=l606 lab=mqb}
C {devices/lab_pin.sym} 200 4010 0 0 {name=l607 lab=vssd}
C {devices/capa.sym} 400 3980 0 0 {name=Cwsq m=1 value=1f}
C {devices/lab_pin.sym} 400 3950 0 0 {name=l608 lab=sq}
C {devices/lab_pin.sym} 400 4010 0 0 {name=l609 lab=vssd}
C {devices/capa.sym} 600 3980 0 0 {name=Cwsqb m=1 value=1f}
C {devices/lab_pin.sym} 600 3950 0 0 {name=l610 lab=sqb}
C {devices/lab_pin.sym} 600 4010 0 0 {name=l611 lab=vssd}
