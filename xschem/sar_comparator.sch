v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -550 0 0 {name=p6 lab=q}
T {Both inputs are held on equal capacitors while clk is high, so the kickback of the pair is common mode
and never reaches the DAC top plate, whose high-frequency impedance differs from that of vcm.} -400 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MKP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdda}
T {opens the input switches first} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MKN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 280 -450 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -420 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 -450 0 1 {name=l8 lab=vssa}
T {opens the input switches first} 360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MKP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 580 -450 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 -420 0 1 {name=l11 lab=clkd}
C {lab_pin.sym} 620 -450 0 1 {name=l12 lab=vdda}
T {long channel, delays the latch clock} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MKN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l13 lab=clkd}
C {lab_pin.sym} 880 -450 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 920 -420 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 -450 0 1 {name=l16 lab=vssa}
T {long channel, delays the latch clock} 960 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MKP3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 1180 -450 0 0 {name=l136 lab=clkd}
C {lab_pin.sym} 1220 -420 0 1 {name=l137 lab=clkdb}
C {lab_pin.sym} 1220 -450 0 1 {name=l138 lab=vdda}
T {long channel, delays the latch clock} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=MKN3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 1 {name=l139 lab=clkdb}
C {lab_pin.sym} 1480 -450 0 0 {name=l140 lab=clkd}
C {lab_pin.sym} 1520 -420 0 1 {name=l141 lab=vssa}
C {lab_pin.sym} 1520 -450 0 1 {name=l142 lab=vssa}
T {long channel, delays the latch clock} 1560 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MKP4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 1780 -450 0 0 {name=l144 lab=clkdb}
C {lab_pin.sym} 1820 -420 0 1 {name=l145 lab=clki}
C {lab_pin.sym} 1820 -450 0 1 {name=l146 lab=vdda}
T {drives the seven clocked gates} 1860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -450 0 0 {name=MKN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -480 0 1 {name=l147 lab=clki}
C {lab_pin.sym} 2080 -450 0 0 {name=l148 lab=clkdb}
C {lab_pin.sym} 2120 -420 0 1 {name=l149 lab=vssa}
C {lab_pin.sym} 2120 -450 0 1 {name=l150 lab=vssa}
T {drives the seven clocked gates} 2160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=hp}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=vssa}
T {tracks in 100 ns, small injection} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=hp}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=vdda}
T {tracks in 100 ns, small injection} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=hn}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vssa}
T {tracks in 100 ns, small injection} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MSP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l151 lab=inn}
C {lab_pin.sym} 880 -300 0 0 {name=l152 lab=clk}
C {lab_pin.sym} 920 -270 0 1 {name=l153 lab=hn}
C {lab_pin.sym} 920 -300 0 1 {name=l154 lab=vdda}
T {tracks in 100 ns, small injection} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CHP[47:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l155 lab=hp}
C {lab_pin.sym} 1200 -270 0 1 {name=l156 lab=vssa}
T {48 units, 0.22 mV rms of kT/C across the pair} 1230 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CHN[47:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l157 lab=hn}
C {lab_pin.sym} 1500 -270 0 1 {name=l158 lab=vssa}
T {48 units, 0.22 mV rms of kT/C across the pair} 1530 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -20 -150 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 20 -120 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 20 -150 0 1 {name=l32 lab=vdda}
T {latch pfet, short channel} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 280 -150 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 320 -120 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 320 -150 0 1 {name=l36 lab=vdda}
T {latch pfet, short channel} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 580 -150 0 0 {name=l38 lab=clki}
C {lab_pin.sym} 620 -120 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 620 -150 0 1 {name=l40 lab=vdda}
T {precharge within 10 ns} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=clki}
C {lab_pin.sym} 920 -120 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 920 -150 0 1 {name=l44 lab=vdda}
T {precharge within 10 ns} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l45 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 20 0 0 1 {name=l48 lab=vssa}
T {latch nfet, short channel} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 320 30 0 1 {name=l51 lab=xp}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=vssa}
T {latch nfet, short channel} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 620 30 0 1 {name=l55 lab=xn}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=vdda}
T {clears the pair's memory} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=vdda}
T {clears the pair's memory} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l61 lab=xn}
C {lab_pin.sym} -20 150 0 0 {name=l62 lab=hp}
C {lab_pin.sym} 20 180 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l64 lab=vssa}
T {area for offset under 5 mV} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l65 lab=xp}
C {lab_pin.sym} 280 150 0 0 {name=l66 lab=hn}
C {lab_pin.sym} 320 180 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 320 150 0 1 {name=l68 lab=vssa}
T {area for offset under 5 mV} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MRT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 580 150 0 0 {name=l70 lab=clki}
C {lab_pin.sym} 620 180 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 620 150 0 1 {name=l72 lab=vdda}
T {same pair state before every decision} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l73 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l74 lab=clki}
C {lab_pin.sym} 20 330 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 20 300 0 1 {name=l76 lab=vssa}
T {fast start of evaluation} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1180 -150 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1220 -120 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 1220 -150 0 1 {name=l80 lab=vdda}
T {equal loads on both latch outputs} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=vssa}
T {equal loads on both latch outputs} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1480 -150 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1520 -120 0 1 {name=l87 lab=sp}
C {lab_pin.sym} 1520 -150 0 1 {name=l88 lab=vdda}
T {equal loads on both latch outputs} 1560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l89 lab=sp}
C {lab_pin.sym} 1480 0 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1520 30 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l92 lab=vssa}
T {equal loads on both latch outputs} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MBP1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1780 -150 0 0 {name=l94 lab=sn}
C {lab_pin.sym} 1820 -120 0 1 {name=l95 lab=pb}
C {lab_pin.sym} 1820 -150 0 1 {name=l96 lab=vdda}
T {series pair, twice the width} 1860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MBP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 lab=pb}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1820 30 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 1820 0 0 1 {name=l100 lab=vdda}
T {series pair, twice the width} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 1780 150 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 1820 180 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1820 150 0 1 {name=l104 lab=vssa}
T {minimum pull-down} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 1780 300 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1820 330 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 1820 300 0 1 {name=l108 lab=vssa}
T {minimum pull-down} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MQP1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 2080 -150 0 0 {name=l110 lab=sp}
C {lab_pin.sym} 2120 -120 0 1 {name=l111 lab=pq}
C {lab_pin.sym} 2120 -150 0 1 {name=l112 lab=vdda}
T {series pair, twice the width} 2160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MQP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l113 lab=pq}
C {lab_pin.sym} 2080 0 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2120 30 0 1 {name=l115 lab=q}
C {lab_pin.sym} 2120 0 0 1 {name=l116 lab=vdda}
T {series pair, twice the width} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MQN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l117 lab=q}
C {lab_pin.sym} 2080 150 0 0 {name=l118 lab=sp}
C {lab_pin.sym} 2120 180 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2120 150 0 1 {name=l120 lab=vssa}
T {minimum pull-down} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MQN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l121 lab=q}
C {lab_pin.sym} 2080 300 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 2120 330 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 2120 300 0 1 {name=l124 lab=vssa}
T {minimum pull-down} 2160 280 0 0 0.2 0.2 {}
C {capa.sym} 2400 -150 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2400 -180 0 1 {name=l125 lab=outn}
C {lab_pin.sym} 2400 -120 0 1 {name=l126 lab=vssa}
T {wire load estimate} 2430 -170 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2400 -30 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 2400 30 0 1 {name=l128 lab=vssa}
T {wire load estimate} 2430 -20 0 0 0.2 0.2 {}
C {capa.sym} 2400 150 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 2400 120 0 1 {name=l129 lab=q}
C {lab_pin.sym} 2400 180 0 1 {name=l130 lab=vssa}
T {wire load estimate} 2430 130 0 0 0.2 0.2 {}
C {capa.sym} 2400 300 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 2400 270 0 1 {name=l131 lab=sn}
C {lab_pin.sym} 2400 330 0 1 {name=l132 lab=vssa}
T {wire load estimate} 2430 280 0 0 0.2 0.2 {}
C {capa.sym} 2400 450 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 2400 420 0 1 {name=l133 lab=sp}
C {lab_pin.sym} 2400 480 0 1 {name=l134 lab=vssa}
T {wire load estimate} 2430 430 0 0 0.2 0.2 {}
