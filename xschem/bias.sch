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
C {ipin.sym} -600 -160 0 0 {name=p6 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MDC W=2 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lifts the cascode gate above ref} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=ref}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MD W=8 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {large for low 1/f noise} 440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=ref}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MOCSA W=8 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {own unit copy for the CSA} 840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=ib_csa}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=ref}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MOAUX W=8 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit copy for the disc and trim branch} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=aux}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=ref}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MCAUX W=4 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, keeps disc and trim kicks off ref} 1640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l17 lab=paux}
C {lab_pin.sym} 1580 400 0 1 {name=l18 lab=iref}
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
T {decap, about 1 pF on ref} 840 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 780 800 0 1 {name=l42 lab=ref}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MKO W=8 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short copy of MD, about 8 uA of start-up boost} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l55 lab=kick}
C {lab_pin.sym} -20 1200 0 1 {name=l56 lab=ref}
C {lab_pin.sym} 20 1230 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 20 1200 0 1 {name=l58 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MKS W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost switch, on while the disc is off} 440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l59 lab=ib_csa}
C {lab_pin.sym} 380 1200 0 1 {name=l60 lab=en_b}
C {lab_pin.sym} 420 1230 0 1 {name=l61 lab=kick}
C {lab_pin.sym} 420 1200 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MKIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 840 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l63 lab=en_b}
C {lab_pin.sym} 780 1200 0 1 {name=l64 lab=en}
C {lab_pin.sym} 820 1230 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 820 1200 0 1 {name=l66 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MKIP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1240 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1180 1200 0 1 {name=l68 lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l69 lab=en_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l70 lab=vdda}
