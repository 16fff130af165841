v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -350 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vssa}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vssa}
T {fast start of evaluation} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=xn}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=vssa}
T {area for offset under 5 mV} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 280 150 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 320 180 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 320 150 0 1 {name=l18 lab=vssa}
T {area for offset under 5 mV} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vssa}
T {latch nfet, short channel} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=vssa}
T {latch nfet, short channel} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} -20 -150 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 20 -120 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 20 -150 0 1 {name=l30 lab=vdda}
T {latch pfet, short channel} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 280 -150 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 320 -120 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 320 -150 0 1 {name=l34 lab=vdda}
T {latch pfet, short channel} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 580 -150 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 620 -120 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 620 -150 0 1 {name=l38 lab=vdda}
T {precharge within 10 ns} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 880 -150 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 920 -120 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 920 -150 0 1 {name=l42 lab=vdda}
T {precharge within 10 ns} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 620 0 0 1 {name=l46 lab=vdda}
T {clears the pair's memory} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 920 30 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l50 lab=vdda}
T {clears the pair's memory} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MQP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1180 -150 0 0 {name=l52 lab=outn}
C {lab_pin.sym} 1220 -120 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1220 -150 0 1 {name=l54 lab=vdda}
T {minimum NAND pull-up} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MQP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=qb}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1220 0 0 1 {name=l58 lab=vdda}
T {minimum NAND pull-up} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l59 lab=q}
C {lab_pin.sym} 1180 150 0 0 {name=l60 lab=outn}
C {lab_pin.sym} 1220 180 0 1 {name=l61 lab=sq}
C {lab_pin.sym} 1220 150 0 1 {name=l62 lab=vssa}
T {series pair, twice the width} 1260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MQN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l63 lab=sq}
C {lab_pin.sym} 1180 300 0 0 {name=l64 lab=qb}
C {lab_pin.sym} 1220 330 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 1220 300 0 1 {name=l66 lab=vssa}
T {series pair, twice the width} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 1480 -150 0 0 {name=l68 lab=outp}
C {lab_pin.sym} 1520 -120 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 1520 -150 0 1 {name=l70 lab=vdda}
T {minimum NAND pull-up} 1560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l72 lab=q}
C {lab_pin.sym} 1520 30 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 1520 0 0 1 {name=l74 lab=vdda}
T {minimum NAND pull-up} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 1480 150 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 1520 180 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 1520 150 0 1 {name=l78 lab=vssa}
T {series pair, twice the width} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MBN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 1480 300 0 0 {name=l80 lab=q}
C {lab_pin.sym} 1520 330 0 1 {name=l81 lab=vssa}
C {lab_pin.sym} 1520 300 0 1 {name=l82 lab=vssa}
T {series pair, twice the width} 1560 280 0 0 0.2 0.2 {}
C {capa.sym} 1800 -150 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1800 -180 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1800 -120 0 1 {name=l84 lab=vssa}
T {wire load estimate} 1830 -170 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1800 -30 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 1800 30 0 1 {name=l86 lab=vssa}
T {wire load estimate} 1830 -20 0 0 0.2 0.2 {}
C {capa.sym} 1800 150 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 1800 120 0 1 {name=l87 lab=q}
C {lab_pin.sym} 1800 180 0 1 {name=l88 lab=vssa}
T {wire load estimate} 1830 130 0 0 0.2 0.2 {}
