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
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=inp_gate}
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
C {devices/lab_pin.sym} -20 320 0 0 {name=l62 lab=pred}
C {devices/lab_pin.sym} 20 350 0 0 {name=l63 lab=vssd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l64 lab=vssd}
T {precharge low, after the tail is off} 30 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l65 lab=xb}
C {devices/lab_pin.sym} 180 320 0 0 {name=l66 lab=pred}
C {devices/lab_pin.sym} 220 350 0 0 {name=l67 lab=vssd}
C {devices/lab_pin.sym} 220 320 0 0 {name=l68 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l69 lab=da}
C {devices/lab_pin.sym} 380 320 0 0 {name=l70 lab=pred}
C {devices/lab_pin.sym} 420 350 0 0 {name=l71 lab=vssd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l72 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l73 lab=db}
C {devices/lab_pin.sym} 580 320 0 0 {name=l74 lab=pred}
C {devices/lab_pin.sym} 620 350 0 0 {name=l75 lab=vssd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l76 lab=vssd}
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
T {11 fF MIM on q and qb. The idle latch flipped with no input moving, inside one 0.7 ns solver step at the end of the p1 edge, and the decision set it back 2 ns later. More charge on the latch nodes holds them through such a step} 1600 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 960 0 0 {name=CMq model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l408 lab=q}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l409 lab=vssd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 960 0 0 {name=CMqb model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l410 lab=qb}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l411 lab=vssd}
T {pre reaches the pull-downs through two inverters, so at the end of phase 1 the tail is off before xa and xb are pulled down and the losing side cannot regenerate the other way} 30 1140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNpd1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l200 lab=pren}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l201 lab=pre}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l202 lab=vssd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l203 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPpd1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l204 lab=vddd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l205 lab=pre}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l206 lab=pren}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l207 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNpd2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l208 lab=pred}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l209 lab=pren}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l210 lab=vssd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l211 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPpd2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l212 lab=vddd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l213 lab=pren}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l214 lab=pred}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l215 lab=vddd}
T {xa and xb drive only inverters, whose outputs are reset in every precharge. Logic hung on them directly keeps the last decision on its inner nodes and biases the next one by a few hundred microvolts} 30 1340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNxah L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l216 lab=xahn}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l217 lab=xa}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l218 lab=vssd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l219 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPxah L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l220 lab=vddd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l221 lab=xa}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l222 lab=xahn}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l223 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNxbh L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l224 lab=xbhn}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l225 lab=xb}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l226 lab=vssd}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l227 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPxbh L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l228 lab=vddd}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l229 lab=xb}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l230 lab=xbhn}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l231 lab=vddd}
T {low-threshold inverters with a weak PMOS. xan and xbn fall as soon as their node leaves ground, below the level (about 0.8 V) where xa and xb rise together before they part} 30 1540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNxan L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l232 lab=xan}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l233 lab=xa}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l234 lab=vssd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l235 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPxan L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l236 lab=vddd}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l237 lab=xa}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l238 lab=xan}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l239 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNxbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l240 lab=xbn}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l241 lab=xb}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l242 lab=vssd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l243 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MPxbn L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l244 lab=vddd}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l245 lab=xb}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l246 lab=xbn}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l247 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNxal L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l248 lab=xal}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l249 lab=xan}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l250 lab=vssd}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l251 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPxal L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l252 lab=vddd}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l253 lab=xan}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l254 lab=xal}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l255 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNxbl L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l256 lab=xbl}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l257 lab=xbn}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l258 lab=vssd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l259 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPxbl L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l260 lab=vddd}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l261 lab=xbn}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l262 lab=xbl}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l263 lab=vddd}
T {decision window. win is high from clk rising until clk has passed four long inverters. A StrongARM still balanced after that leaves the previous bit, because a noiseless simulation with long steps can hold it balanced for most of phase 1} 30 1740 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNwd1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l264 lab=wd1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l265 lab=clk}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l266 lab=vssd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l267 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPwd1 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l268 lab=vddd}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l269 lab=clk}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l270 lab=wd1}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l271 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNwd2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l272 lab=wd2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l273 lab=wd1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l274 lab=vssd}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l275 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPwd2 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l276 lab=vddd}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l277 lab=wd1}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l278 lab=wd2}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l279 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNwd3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l280 lab=wd3}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l281 lab=wd2}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l282 lab=vssd}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l283 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MPwd3 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l284 lab=vddd}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l285 lab=wd2}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l286 lab=wd3}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l287 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNwd4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l288 lab=wd4}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l289 lab=wd3}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l290 lab=vssd}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l291 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MPwd4 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l292 lab=vddd}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l293 lab=wd3}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l294 lab=wd4}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l295 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=MNclkn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l296 lab=clkn}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l297 lab=clk}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l298 lab=vssd}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l299 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MPclkn L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l300 lab=vddd}
C {devices/lab_pin.sym} 180 1960 0 0 {name=l301 lab=clk}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l302 lab=clkn}
C {devices/lab_pin.sym} 220 1960 0 0 {name=l303 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1960 0 0 {name=MNwina L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l304 lab=win}
C {devices/lab_pin.sym} 380 1960 0 0 {name=l305 lab=clkn}
C {devices/lab_pin.sym} 420 1990 0 0 {name=l306 lab=vssd}
C {devices/lab_pin.sym} 420 1960 0 0 {name=l307 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=MNwinb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l308 lab=win}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l309 lab=wd4}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l310 lab=vssd}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l311 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1960 0 0 {name=MPwina L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l312 lab=vddd}
C {devices/lab_pin.sym} 780 1960 0 0 {name=l313 lab=clkn}
C {devices/lab_pin.sym} 820 1990 0 0 {name=l314 lab=win_s1}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l315 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1960 0 0 {name=MPwinb L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l316 lab=win_s1}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l317 lab=wd4}
C {devices/lab_pin.sym} 1020 1990 0 0 {name=l318 lab=win}
C {devices/lab_pin.sym} 1020 1960 0 0 {name=l319 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1960 0 0 {name=MNwinn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l320 lab=winb}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l321 lab=win}
C {devices/lab_pin.sym} 1220 1990 0 0 {name=l322 lab=vssd}
C {devices/lab_pin.sym} 1220 1960 0 0 {name=l323 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1960 0 0 {name=MPwinn L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l324 lab=vddd}
C {devices/lab_pin.sym} 1380 1960 0 0 {name=l325 lab=win}
C {devices/lab_pin.sym} 1420 1990 0 0 {name=l326 lab=winb}
C {devices/lab_pin.sym} 1420 1960 0 0 {name=l327 lab=vddd}
T {clear when xa is up, xb has not left ground and the window is open, or in reset} 30 2100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MNclra L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l328 lab=clr}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l329 lab=xahn}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l330 lab=vssd}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l331 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MNclrb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l332 lab=clr}
C {devices/lab_pin.sym} 180 2160 0 0 {name=l333 lab=xbl}
C {devices/lab_pin.sym} 220 2190 0 0 {name=l334 lab=vssd}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l335 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=MNclrc L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l336 lab=clr}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l337 lab=winb}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l338 lab=vssd}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l339 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2160 0 0 {name=MPclra L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l340 lab=vddd}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l341 lab=xahn}
C {devices/lab_pin.sym} 620 2190 0 0 {name=l342 lab=clr_s1}
C {devices/lab_pin.sym} 620 2160 0 0 {name=l343 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=MPclrb L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l344 lab=clr_s1}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l345 lab=xbl}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l346 lab=clr_s2}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l347 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2160 0 0 {name=MPclrc L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l348 lab=clr_s2}
C {devices/lab_pin.sym} 980 2160 0 0 {name=l349 lab=winb}
C {devices/lab_pin.sym} 1020 2190 0 0 {name=l350 lab=clr}
C {devices/lab_pin.sym} 1020 2160 0 0 {name=l351 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MNrba L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l352 lab=rb}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l353 lab=clr}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l354 lab=vssd}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l355 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2320 0 0 {name=MNrbb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2290 0 0 {name=l356 lab=rb}
C {devices/lab_pin.sym} 180 2320 0 0 {name=l357 lab=rst}
C {devices/lab_pin.sym} 220 2350 0 0 {name=l358 lab=vssd}
C {devices/lab_pin.sym} 220 2320 0 0 {name=l359 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2320 0 0 {name=MPrba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2290 0 0 {name=l360 lab=vddd}
C {devices/lab_pin.sym} 380 2320 0 0 {name=l361 lab=clr}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l362 lab=rb_s1}
C {devices/lab_pin.sym} 420 2320 0 0 {name=l363 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2320 0 0 {name=MPrbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2290 0 0 {name=l364 lab=rb_s1}
C {devices/lab_pin.sym} 580 2320 0 0 {name=l365 lab=rst}
C {devices/lab_pin.sym} 620 2350 0 0 {name=l366 lab=rb}
C {devices/lab_pin.sym} 620 2320 0 0 {name=l367 lab=vddd}
T {set when xb is up, xa has not left ground and the window is open (grounded input matches rb)} 30 2460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MNseta L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l368 lab=set}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l369 lab=xbhn}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l370 lab=vssd}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l371 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2520 0 0 {name=MNsetb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2490 0 0 {name=l372 lab=set}
C {devices/lab_pin.sym} 180 2520 0 0 {name=l373 lab=xal}
C {devices/lab_pin.sym} 220 2550 0 0 {name=l374 lab=vssd}
C {devices/lab_pin.sym} 220 2520 0 0 {name=l375 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2520 0 0 {name=MNsetc L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2490 0 0 {name=l376 lab=set}
C {devices/lab_pin.sym} 380 2520 0 0 {name=l377 lab=winb}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l378 lab=vssd}
C {devices/lab_pin.sym} 420 2520 0 0 {name=l379 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2520 0 0 {name=MPseta L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2490 0 0 {name=l380 lab=vddd}
C {devices/lab_pin.sym} 580 2520 0 0 {name=l381 lab=xbhn}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l382 lab=set_s1}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l383 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2520 0 0 {name=MPsetb L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2490 0 0 {name=l384 lab=set_s1}
C {devices/lab_pin.sym} 780 2520 0 0 {name=l385 lab=xal}
C {devices/lab_pin.sym} 820 2550 0 0 {name=l386 lab=set_s2}
C {devices/lab_pin.sym} 820 2520 0 0 {name=l387 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2520 0 0 {name=MPsetc L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2490 0 0 {name=l388 lab=set_s2}
C {devices/lab_pin.sym} 980 2520 0 0 {name=l389 lab=winb}
C {devices/lab_pin.sym} 1020 2550 0 0 {name=l390 lab=set}
C {devices/lab_pin.sym} 1020 2520 0 0 {name=l391 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2680 0 0 {name=MNsba L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l392 lab=sb}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l393 lab=set}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l394 lab=vssd}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l395 lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2680 0 0 {name=MNsbb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2650 0 0 {name=l396 lab=sb}
C {devices/lab_pin.sym} 180 2680 0 0 {name=l397 lab=vssd}
C {devices/lab_pin.sym} 220 2710 0 0 {name=l398 lab=vssd}
C {devices/lab_pin.sym} 220 2680 0 0 {name=l399 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2680 0 0 {name=MPsba L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2650 0 0 {name=l400 lab=vddd}
C {devices/lab_pin.sym} 380 2680 0 0 {name=l401 lab=set}
C {devices/lab_pin.sym} 420 2710 0 0 {name=l402 lab=sb_s1}
C {devices/lab_pin.sym} 420 2680 0 0 {name=l403 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2680 0 0 {name=MPsbb L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2650 0 0 {name=l404 lab=sb_s1}
C {devices/lab_pin.sym} 580 2680 0 0 {name=l405 lab=vssd}
C {devices/lab_pin.sym} 620 2710 0 0 {name=l406 lab=sb}
C {devices/lab_pin.sym} 620 2680 0 0 {name=l407 lab=vddd}
T {input-referred noise, one new draw a period (trrandom, seeded by the run). Off unless a bench sets comparator_noise (V rms, differential), with comparator_noise_period and comparator_noise_delay placing each new draw in phase 2} 1600 60 0 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1600 160 0 0 {name=Vnoise value="dc 0 trrandom(2 \{comparator_noise_period\} \{comparator_noise_delay\} \{comparator_noise\} 0)"}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l200 lab=inp_gate}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l201 lab=inp}
C {devices/code.sym} 1800 130 0 0 {name=noise_off only_toplevel=false place=header value=".param comparator_noise=0 comparator_noise_period=1 comparator_noise_delay=0"}
