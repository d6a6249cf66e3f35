v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {low threshold, so it still conducts at the settled o2 of 0.7 to 0.85 V} 30 -80 0 0 0 0.2 0.2 {}
T {at ss_cold; W=8 gives 0.34 kOhm at 0.75 V} 30 -60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1 L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l14 lab=vdd}
T {carries the kick of o2 up to 1.14 V, where the NMOS is off at ss_cold;} 230 -80 0 0 0 0.2 0.2 {}
T {W=12 keeps the gate under 1.1 kOhm up to 1.3 V, L=0.35 is the minimum} 230 -60 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=Cwa m=1 value=2f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 600 0 0 0 {name=Cwb m=1 value=2f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
