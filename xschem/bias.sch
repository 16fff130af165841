v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vssa}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=iref}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=ib_csa}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=ib_disc}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=ib_trim}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel for output resistance} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MOCSA W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy, holds to 0.3 V} 440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=ib_csa}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MODISC W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy, holds to 0.3 V} 840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=ib_disc}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MOTRIM W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy, holds to 0.3 V} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=ib_trim}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vssa}
C {capa.sym} 1600 400 0 0 {name=Cwiref m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1620 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 370 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 1600 430 0 1 {name=l18 lab=vssa}
