v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vssd}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=bit}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=bitb}
T {PMOS devices in the logic use L=0.25 because an L=0.15 pfet_01v8 leaks about 47 nA/um at Vgs=0 at ff_hot.} -300 -520 0 0 0 0.2 0.2 {}
T {Simulate 1 mV decisions with reltol=1e-4. At the default the latch can ring and resolve the wrong way.} -300 -490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNrst L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=rstb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=vssd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vssd}
T {reset holds precharge} 30 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPrst L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=vddd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=rstb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNprea L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=pre}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=pre_s1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vssd}
T {pre low evaluates} 430 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNpreb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=pre_s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=rstb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=vssd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPprea L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=vddd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=pre}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPpreb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l29 lab=vddd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 lab=rstb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l31 lab=pre}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l32 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP0 L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=vddd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=pre}
C {devices/lab_pin.sym} 20 190 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 lab=vddd}
T {tail switch, L=0.25 cuts hot leakage} 30 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 220 190 0 0 {name=l39 lab=da}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=vddd}
T {input pair, a few fF each} 230 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 420 190 0 0 {name=l43 lab=db}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l45 lab=da}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=xb}
C {devices/lab_pin.sym} 620 190 0 0 {name=l47 lab=xa}
C {devices/lab_pin.sym} 620 160 0 0 {name=l48 lab=vddd}
T {cross-coupled pair} 630 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l49 lab=db}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 lab=xa}
C {devices/lab_pin.sym} 820 190 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 820 160 0 0 {name=l52 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l53 lab=xa}
C {devices/lab_pin.sym} 980 160 0 0 {name=l54 lab=xb}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l55 lab=vssd}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l56 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l57 lab=xb}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 lab=xa}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l59 lab=vssd}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l60 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l61 lab=xa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l62 lab=pre}
C {devices/lab_pin.sym} 20 350 0 0 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l64 lab=vssd}
T {precharge low} 30 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l65 lab=xb}
C {devices/lab_pin.sym} 180 320 0 0 {name=l66 lab=pre}
C {devices/lab_pin.sym} 220 350 0 0 {name=l67 lab=vssd}
C {devices/lab_pin.sym} 220 320 0 0 {name=l68 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l69 lab=da}
C {devices/lab_pin.sym} 380 320 0 0 {name=l70 lab=pre}
C {devices/lab_pin.sym} 420 350 0 0 {name=l71 lab=vssd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l72 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l73 lab=db}
C {devices/lab_pin.sym} 580 320 0 0 {name=l74 lab=pre}
C {devices/lab_pin.sym} 620 350 0 0 {name=l75 lab=vssd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l76 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNrba L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l77 lab=rb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l78 lab=xa}
C {devices/lab_pin.sym} 20 510 0 0 {name=l79 lab=vssd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l80 lab=vssd}
T {xa high clears bit} 30 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MNrbb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l81 lab=rb}
C {devices/lab_pin.sym} 180 480 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 220 510 0 0 {name=l83 lab=vssd}
C {devices/lab_pin.sym} 220 480 0 0 {name=l84 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MPrba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l85 lab=rb_s1}
C {devices/lab_pin.sym} 380 480 0 0 {name=l86 lab=xa}
C {devices/lab_pin.sym} 420 510 0 0 {name=l87 lab=rb}
C {devices/lab_pin.sym} 420 480 0 0 {name=l88 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPrbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l89 lab=vddd}
C {devices/lab_pin.sym} 580 480 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 620 510 0 0 {name=l91 lab=rb_s1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l92 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MNsba L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l93 lab=sb}
C {devices/lab_pin.sym} 780 480 0 0 {name=l94 lab=xb}
C {devices/lab_pin.sym} 820 510 0 0 {name=l95 lab=vssd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l96 lab=vssd}
T {xb high sets bit, grounded input matches rb} 830 420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MNsbb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l97 lab=sb}
C {devices/lab_pin.sym} 980 480 0 0 {name=l98 lab=vssd}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l99 lab=vssd}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l100 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPsba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l101 lab=sb_s1}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l102 lab=xb}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l103 lab=sb}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l104 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MPsbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l105 lab=vddd}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l106 lab=vssd}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l107 lab=sb_s1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l108 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNqa L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} -20 640 0 0 {name=l110 lab=sb}
C {devices/lab_pin.sym} 20 670 0 0 {name=l111 lab=q_s1}
C {devices/lab_pin.sym} 20 640 0 0 {name=l112 lab=vssd}
T {NAND latch} 30 580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNqb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l113 lab=q_s1}
C {devices/lab_pin.sym} 180 640 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 220 670 0 0 {name=l115 lab=vssd}
C {devices/lab_pin.sym} 220 640 0 0 {name=l116 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MPqa L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l117 lab=vddd}
C {devices/lab_pin.sym} 380 640 0 0 {name=l118 lab=sb}
C {devices/lab_pin.sym} 420 670 0 0 {name=l119 lab=q}
C {devices/lab_pin.sym} 420 640 0 0 {name=l120 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=MPqb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l121 lab=vddd}
C {devices/lab_pin.sym} 580 640 0 0 {name=l122 lab=qb}
C {devices/lab_pin.sym} 620 670 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 620 640 0 0 {name=l124 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MNqba L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l125 lab=qb}
C {devices/lab_pin.sym} 780 640 0 0 {name=l126 lab=rb}
C {devices/lab_pin.sym} 820 670 0 0 {name=l127 lab=qb_s1}
C {devices/lab_pin.sym} 820 640 0 0 {name=l128 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MNqbb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l129 lab=qb_s1}
C {devices/lab_pin.sym} 980 640 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l131 lab=vssd}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l132 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MPqba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l133 lab=vddd}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l134 lab=rb}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l135 lab=qb}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l136 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPqbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l137 lab=vddd}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l138 lab=q}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l139 lab=qb}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l140 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNbit L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l141 lab=bit}
C {devices/lab_pin.sym} -20 800 0 0 {name=l142 lab=qb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l143 lab=vssd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l144 lab=vssd}
T {drives 100 fF, PMOS L=0.25 for leakage} 30 740 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPbit L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l145 lab=vddd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l146 lab=qb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l147 lab=bit}
C {devices/lab_pin.sym} 220 800 0 0 {name=l148 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNbitb L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l149 lab=bitb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 420 830 0 0 {name=l151 lab=vssd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l152 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPbitb L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l153 lab=vddd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l154 lab=q}
C {devices/lab_pin.sym} 620 830 0 0 {name=l155 lab=bitb}
C {devices/lab_pin.sym} 620 800 0 0 {name=l156 lab=vddd}
C {devices/capa.sym} 0 960 0 0 {name=Cwxa m=1 value=1f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l157 lab=xa}
C {devices/lab_pin.sym} 0 990 0 0 {name=l158 lab=vssd}
C {devices/capa.sym} 200 960 0 0 {name=Cwxb m=1 value=1f}
C {devices/lab_pin.sym} 200 930 0 0 {name=l159 lab=xb}
C {devices/lab_pin.sym} 200 990 0 0 {name=l160 lab=vssd}
C {devices/capa.sym} 400 960 0 0 {name=Cwpre m=1 value=2f}
C {devices/lab_pin.sym} 400 930 0 0 {name=l161 lab=pre}
C {devices/lab_pin.sym} 400 990 0 0 {name=l162 lab=vssd}
C {devices/capa.sym} 600 960 0 0 {name=Cwtail m=1 value=1f}
C {devices/lab_pin.sym} 600 930 0 0 {name=l163 lab=tail}
C {devices/lab_pin.sym} 600 990 0 0 {name=l164 lab=vssd}
C {devices/capa.sym} 800 960 0 0 {name=Cwq m=1 value=1f}
C {devices/lab_pin.sym} 800 930 0 0 {name=l165 lab=q}
C {devices/lab_pin.sym} 800 990 0 0 {name=l166 lab=vssd}
C {devices/capa.sym} 1000 960 0 0 {name=Cwqb m=1 value=1f}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l167 lab=qb}
C {devices/lab_pin.sym} 1000 990 0 0 {name=l168 lab=vssd}
C {devices/capa.sym} 1200 960 0 0 {name=Cwbit m=1 value=5f}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l169 lab=bit}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l170 lab=vssd}
C {devices/capa.sym} 1400 960 0 0 {name=Cwbitb m=1 value=5f}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l171 lab=bitb}
C {devices/lab_pin.sym} 1400 990 0 0 {name=l172 lab=vssd}
