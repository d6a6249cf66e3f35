v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=fast}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=ibp}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=ibn}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vcmi}
T {control inverters} -400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPI1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l2 lab=pdb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l4 lab=vdda}
T {pfets L=0.25 at least, L=0.15 leaks 50 nA/um at ff_hot} -360 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -400 50 0 0 {name=MPI2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 20 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} -380 80 0 0 {name=l10 lab=fastb}
C {devices/lab_pin.sym} -420 50 0 0 {name=l11 lab=fast}
C {devices/lab_pin.sym} -380 50 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 0 {name=l13 lab=fastb}
C {devices/lab_pin.sym} -380 230 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} -420 200 0 0 {name=l15 lab=fast}
C {devices/lab_pin.sym} -380 200 0 0 {name=l16 lab=vssa}
T {constant-gm core, 1 uA a branch} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 lab=vdda}
T {mirror unit} 40 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -300 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN2 L=2 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l26 lab=nsrc}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l28 lab=vssa}
T {8 x MN1, weak inversion} 40 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -150 0 0 {name=MN1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=RC1 W=0.35 L=72.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 lab=nsrc}
C {devices/lab_pin.sym} 20 30 0 0 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 0 0 0 0 {name=l35 lab=vssa}
T {I = Vt ln(K) / R, about 70k} 50 -50 0 0 0.2 0.2 {}
T {power-down clamps} 520 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MPD1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 -150 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l43 lab=vssa}
T {start-up} 780 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l45 lab=stp1}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l47 lab=vdda}
T {weak pull-up, about 0.1 uA} 820 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l48 lab=stp1}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l49 lab=stp2}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 0 {name=MSP3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l52 lab=stp2}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l53 lab=stp3}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MSP4 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l56 lab=stp3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l57 lab=stp4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l59 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MSP5 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l60 lab=stp4}
C {devices/lab_pin.sym} 800 130 0 0 {name=l61 lab=st}
C {devices/lab_pin.sym} 760 100 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 800 100 0 0 {name=l63 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 250 0 0 {name=MSS L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 0 {name=l64 lab=st}
C {devices/lab_pin.sym} 800 280 0 0 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 760 250 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 800 250 0 0 {name=l67 lab=vssa}
T {copy of MN1, holds st low} 820 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MSI L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} 800 430 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 760 400 0 0 {name=l70 lab=st}
C {devices/lab_pin.sym} 800 400 0 0 {name=l71 lab=vssa}
T {pulls pbias while the core is off} 820 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 550 0 0 {name=MND2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l72 lab=st}
C {devices/lab_pin.sym} 800 580 0 0 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 760 550 0 0 {name=l74 lab=pd}
C {devices/lab_pin.sym} 800 550 0 0 {name=l75 lab=vssa}
T {ibn source, 2 uA plus 2 uA fast} 1140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=MPO1A L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 0 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l77 lab=ibn}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l78 lab=pbias}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l79 lab=vdda}
T {unit copies of MP3, nf does not scale pfet current} 1180 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -150 0 0 {name=MPO1B L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 1160 -120 0 0 {name=l81 lab=ibn}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l82 lab=pbias}
C {devices/lab_pin.sym} 1160 -150 0 0 {name=l83 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPO2A L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l85 lab=ibn}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l86 lab=pgate_fast}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l87 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPO2B L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l89 lab=ibn}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l90 lab=pgate_fast}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l91 lab=vdda}
T {fast legs switch at the gate, a series switch drops too much or leaks} 1140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 50 0 0 {name=MTP1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l92 lab=pbias}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l93 lab=pgate_fast}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l94 lab=fast}
C {devices/lab_pin.sym} 1160 50 0 0 {name=l95 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 50 0 0 {name=MTP2 L=0.25 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l96 lab=pbias}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l97 lab=pgate_fast}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l98 lab=fastb}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l99 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1140 200 0 0 {name=MPF L=0.25 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l100 lab=vdda}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l101 lab=pgate_fast}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l102 lab=fast}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l103 lab=vdda}
T {leg off} 1180 235 0 0 0.2 0.2 {}
T {ibp sink, 2 uA plus 2 uA fast} 1800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNO1 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l104 lab=ibp}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l105 lab=vssa}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l106 lab=nbias}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l107 lab=vssa}
T {2 x MN1} 1840 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -300 0 0 {name=MNO2 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=l108 lab=ibp}
C {devices/lab_pin.sym} 2080 -270 0 0 {name=l109 lab=vssa}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l110 lab=ngate_fast}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l111 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MTN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l112 lab=nbias}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l113 lab=ngate_fast}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l114 lab=fast}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l115 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2060 50 0 0 {name=MTN2 L=0.25 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 20 0 0 {name=l116 lab=nbias}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l117 lab=ngate_fast}
C {devices/lab_pin.sym} 2040 50 0 0 {name=l118 lab=fastb}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l119 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l120 lab=ngate_fast}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l121 lab=vssa}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l122 lab=fastb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l123 lab=vssa}
T {leg off} 1840 235 0 0 0.2 0.2 {}
T {vcmi divider, 5/18 of vdda, 5 uA for a stiff vcmi in reset} 2460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -300 0 0 {name=MPV L=0.25 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -330 0 0 {name=l124 lab=vdda}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l125 lab=div_top}
C {devices/lab_pin.sym} 2440 -300 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l127 lab=vdda}
T {wide, its drop shifts vcmi} 2500 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -300 0 0 {name=MNV1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -330 0 0 {name=l128 lab=div_top}
C {devices/lab_pin.sym} 2740 -270 0 0 {name=l129 lab=vssa}
C {devices/lab_pin.sym} 2700 -300 0 0 {name=l130 lab=pd}
C {devices/lab_pin.sym} 2740 -300 0 0 {name=l131 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -300 0 0 {name=MNV2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l132 lab=vcmi}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l133 lab=vssa}
C {devices/lab_pin.sym} 2960 -300 0 0 {name=l134 lab=pd}
C {devices/lab_pin.sym} 3000 -300 0 0 {name=l135 lab=vssa}
T {both caps empty in pd} 3020 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 -100 0 0 {name=RV1 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -130 0 0 {name=l136 lab=div_top}
C {devices/lab_pin.sym} 2480 -70 0 0 {name=l137 lab=div1}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l138 lab=vssa}
T {13 units over 5} 2510 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2580 -100 0 0 {name=RV2 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2580 -130 0 0 {name=l139 lab=div1}
C {devices/lab_pin.sym} 2580 -70 0 0 {name=l140 lab=div2}
C {devices/lab_pin.sym} 2560 -100 0 0 {name=l141 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2680 -100 0 0 {name=RV3 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2680 -130 0 0 {name=l142 lab=div2}
C {devices/lab_pin.sym} 2680 -70 0 0 {name=l143 lab=div3}
C {devices/lab_pin.sym} 2660 -100 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2780 -100 0 0 {name=RV4 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2780 -130 0 0 {name=l145 lab=div3}
C {devices/lab_pin.sym} 2780 -70 0 0 {name=l146 lab=div4}
C {devices/lab_pin.sym} 2760 -100 0 0 {name=l147 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2880 -100 0 0 {name=RV5 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 -130 0 0 {name=l148 lab=div4}
C {devices/lab_pin.sym} 2880 -70 0 0 {name=l149 lab=div5}
C {devices/lab_pin.sym} 2860 -100 0 0 {name=l150 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2980 -100 0 0 {name=RV6 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 -130 0 0 {name=l151 lab=div5}
C {devices/lab_pin.sym} 2980 -70 0 0 {name=l152 lab=div6}
C {devices/lab_pin.sym} 2960 -100 0 0 {name=l153 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3080 -100 0 0 {name=RV7 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3080 -130 0 0 {name=l154 lab=div6}
C {devices/lab_pin.sym} 3080 -70 0 0 {name=l155 lab=div7}
C {devices/lab_pin.sym} 3060 -100 0 0 {name=l156 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3180 -100 0 0 {name=RV8 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 -130 0 0 {name=l157 lab=div7}
C {devices/lab_pin.sym} 3180 -70 0 0 {name=l158 lab=div8}
C {devices/lab_pin.sym} 3160 -100 0 0 {name=l159 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3280 -100 0 0 {name=RV9 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3280 -130 0 0 {name=l160 lab=div8}
C {devices/lab_pin.sym} 3280 -70 0 0 {name=l161 lab=div9}
C {devices/lab_pin.sym} 3260 -100 0 0 {name=l162 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2480 40 0 0 {name=RV10 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 10 0 0 {name=l163 lab=div9}
C {devices/lab_pin.sym} 2480 70 0 0 {name=l164 lab=div10}
C {devices/lab_pin.sym} 2460 40 0 0 {name=l165 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2580 40 0 0 {name=RV11 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2580 10 0 0 {name=l166 lab=div10}
C {devices/lab_pin.sym} 2580 70 0 0 {name=l167 lab=div11}
C {devices/lab_pin.sym} 2560 40 0 0 {name=l168 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2680 40 0 0 {name=RV12 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2680 10 0 0 {name=l169 lab=div11}
C {devices/lab_pin.sym} 2680 70 0 0 {name=l170 lab=div12}
C {devices/lab_pin.sym} 2660 40 0 0 {name=l171 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2780 40 0 0 {name=RV13 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2780 10 0 0 {name=l172 lab=div12}
C {devices/lab_pin.sym} 2780 70 0 0 {name=l173 lab=vcmi}
C {devices/lab_pin.sym} 2760 40 0 0 {name=l174 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2880 40 0 0 {name=RV14 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 10 0 0 {name=l175 lab=vcmi}
C {devices/lab_pin.sym} 2880 70 0 0 {name=l176 lab=div14}
C {devices/lab_pin.sym} 2860 40 0 0 {name=l177 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2980 40 0 0 {name=RV15 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 10 0 0 {name=l178 lab=div14}
C {devices/lab_pin.sym} 2980 70 0 0 {name=l179 lab=div15}
C {devices/lab_pin.sym} 2960 40 0 0 {name=l180 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3080 40 0 0 {name=RV16 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3080 10 0 0 {name=l181 lab=div15}
C {devices/lab_pin.sym} 3080 70 0 0 {name=l182 lab=div16}
C {devices/lab_pin.sym} 3060 40 0 0 {name=l183 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3180 40 0 0 {name=RV17 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 10 0 0 {name=l184 lab=div16}
C {devices/lab_pin.sym} 3180 70 0 0 {name=l185 lab=div17}
C {devices/lab_pin.sym} 3160 40 0 0 {name=l186 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3280 40 0 0 {name=RV18 W=0.35 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3280 10 0 0 {name=l187 lab=div17}
C {devices/lab_pin.sym} 3280 70 0 0 {name=l188 lab=vssa}
C {devices/lab_pin.sym} 3260 40 0 0 {name=l189 lab=vssa}
T {CV1/CV2 = 5/13 as for the resistors, so vcmi steps straight to its level on wake-up} 2460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 340 0 0 {name=CV1 model=cap_mim_m3_1 W=18 L=18 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 2480 310 0 0 {name=l190 lab=vcmi}
C {devices/lab_pin.sym} 2480 370 0 0 {name=l191 lab=div_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 340 0 0 {name=CV2 model=cap_mim_m3_1 W=18 L=18 MF=13 spiceprefix=X}
C {devices/lab_pin.sym} 2740 310 0 0 {name=l192 lab=vcmi}
C {devices/lab_pin.sym} 2740 370 0 0 {name=l193 lab=vssa}
T {wire loads} 0 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 20 620 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 20 590 0 0 {name=l194 lab=pbias}
C {devices/lab_pin.sym} 20 650 0 0 {name=l195 lab=vssa}
C {devices/capa.sym} 120 620 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 120 590 0 0 {name=l196 lab=nbias}
C {devices/lab_pin.sym} 120 650 0 0 {name=l197 lab=vssa}
C {devices/capa.sym} 220 620 0 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} 220 590 0 0 {name=l198 lab=nsrc}
C {devices/lab_pin.sym} 220 650 0 0 {name=l199 lab=vssa}
C {devices/capa.sym} 320 620 0 0 {name=Cw4 value=5f}
C {devices/lab_pin.sym} 320 590 0 0 {name=l200 lab=st}
C {devices/lab_pin.sym} 320 650 0 0 {name=l201 lab=vssa}
C {devices/capa.sym} 420 620 0 0 {name=Cw5 value=10f}
C {devices/lab_pin.sym} 420 590 0 0 {name=l202 lab=vcmi}
C {devices/lab_pin.sym} 420 650 0 0 {name=l203 lab=vssa}
C {devices/capa.sym} 520 620 0 0 {name=Cw6 value=5f}
C {devices/lab_pin.sym} 520 590 0 0 {name=l204 lab=ibn}
C {devices/lab_pin.sym} 520 650 0 0 {name=l205 lab=vssa}
C {devices/capa.sym} 620 620 0 0 {name=Cw7 value=5f}
C {devices/lab_pin.sym} 620 590 0 0 {name=l206 lab=ibp}
C {devices/lab_pin.sym} 620 650 0 0 {name=l207 lab=vssa}
C {devices/capa.sym} 720 620 0 0 {name=Cw8 value=10f}
C {devices/lab_pin.sym} 720 590 0 0 {name=l208 lab=div_top}
C {devices/lab_pin.sym} 720 650 0 0 {name=l209 lab=vssa}
C {devices/capa.sym} 820 620 0 0 {name=Cw9 value=5f}
C {devices/lab_pin.sym} 820 590 0 0 {name=l210 lab=pdb}
C {devices/lab_pin.sym} 820 650 0 0 {name=l211 lab=vssa}
C {devices/capa.sym} 920 620 0 0 {name=Cw10 value=5f}
C {devices/lab_pin.sym} 920 590 0 0 {name=l212 lab=fastb}
C {devices/lab_pin.sym} 920 650 0 0 {name=l213 lab=vssa}
