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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MDC W=1 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of the former iref stack, lifts the cascode gate above a diode} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=casc}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=casc}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=cstack}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MD W=10 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {iref diode, one gate-source voltage above vssa; large for low 1/f noise in the CSA copy} 440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MOCSA W=10 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {own copy for the CSA, as large as MD for low 1/f noise} 840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=ib_csa}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MOAUX W=8 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy for the disc and trim branch} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=aux}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MCAUX W=4 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, keeps disc and trim kicks off iref} 1640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l17 lab=paux}
C {lab_pin.sym} 1580 400 0 1 {name=l18 lab=casc}
C {lab_pin.sym} 1620 430 0 1 {name=l19 lab=aux}
C {lab_pin.sym} 1620 400 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MPAUX W=4 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt leaves the cascode headroom} 2040 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1980 400 0 1 {name=l22 lab=paux}
C {lab_pin.sym} 2020 430 0 1 {name=l23 lab=paux}
C {lab_pin.sym} 2020 400 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MPSH W=4 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {unit copy} 2440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2380 400 0 1 {name=l26 lab=paux}
C {lab_pin.sym} 2420 430 0 1 {name=l27 lab=nsh}
C {lab_pin.sym} 2420 400 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNSH W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {disc and trim reference diode} 2840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l29 lab=nsh}
C {lab_pin.sym} 2780 400 0 1 {name=l30 lab=nsh}
C {lab_pin.sym} 2820 430 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 2820 400 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MODISC W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy, holds to 0.3 V} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=ib_disc}
C {lab_pin.sym} -20 800 0 1 {name=l34 lab=nsh}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MOTRIM W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy, holds to 0.3 V} 440 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=ib_trim}
C {lab_pin.sym} 380 800 0 1 {name=l38 lab=nsh}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MCREF W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap, about 1 pF on iref} 840 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 780 800 0 1 {name=l42 lab=iref}
C {lab_pin.sym} 820 830 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 820 800 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MCPAUX W=5 L=5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap on the aux mirror} 1240 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1180 800 0 1 {name=l46 lab=paux}
C {lab_pin.sym} 1220 830 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1220 800 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MCNSH W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap, absorbs the enable kick} 1640 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l49 lab=vssa}
C {lab_pin.sym} 1580 800 0 1 {name=l50 lab=nsh}
C {lab_pin.sym} 1620 830 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1620 800 0 1 {name=l52 lab=vssa}
C {capa.sym} 2000 800 0 0 {name=Cwiref m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 2020 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 770 0 1 {name=l53 lab=iref}
C {lab_pin.sym} 2000 830 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MOCAS W=4 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half copy of MD, 0.5 uA for the cascode gate branch} 1640 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 1 {name=l71 lab=pcas}
C {lab_pin.sym} 1580 1200 0 1 {name=l72 lab=iref}
C {lab_pin.sym} 1620 1230 0 1 {name=l73 lab=vssa}
C {lab_pin.sym} 1620 1200 0 1 {name=l74 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MPCAS W=2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half unit diode, turns the branch to vdda} 2040 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1980 1200 0 1 {name=l76 lab=pcas}
C {lab_pin.sym} 2020 1230 0 1 {name=l77 lab=pcas}
C {lab_pin.sym} 2020 1200 0 1 {name=l78 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=MPCAM W=2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {feeds the cascode gate stack} 2440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1170 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 2380 1200 0 1 {name=l80 lab=pcas}
C {lab_pin.sym} 2420 1230 0 1 {name=l81 lab=casc}
C {lab_pin.sym} 2420 1200 0 1 {name=l82 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MDR W=4 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of MD at equal density under MDC} 2840 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1170 0 1 {name=l83 lab=cstack}
C {lab_pin.sym} 2780 1200 0 1 {name=l84 lab=cstack}
C {lab_pin.sym} 2820 1230 0 1 {name=l85 lab=vssa}
C {lab_pin.sym} 2820 1200 0 1 {name=l86 lab=vssa}
