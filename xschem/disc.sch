v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -920 0 0 {name=p3 lab=ib}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=arm}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=inp}
C {ipin.sym} -600 -760 0 0 {name=p7 lab=vthr}
C {iopin.sym} -400 -720 0 0 {name=p8 lab=tp}
C {iopin.sym} -400 -680 0 0 {name=p9 lab=tn}
C {opin.sym} -600 -640 0 0 {name=p10 lab=hit}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {enable inverter, minimum} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
T {enable inverter, minimum} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSU1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=su1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSU2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=su1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=su2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSU3 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=su2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=su3}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MSU4 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=su3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=su4}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MSU5 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=su4}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=su5}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MSU6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 lab=su5}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 420 280 0 1 {name=l31 lab=ens}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=vdda}
T {slow pull-up, six in series ramp ens over 1 us} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l33 lab=ens}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 820 280 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=vssa}
T {fast turn-off} 860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MCS W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=ens}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vssa}
T {MOS cap, sets the ens ramp} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MBS W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 1580 250 0 0 {name=l42 lab=ens}
C {lab_pin.sym} 1620 280 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 1620 250 0 1 {name=l44 lab=vssa}
T {bias switch, follows the slow ens ramp} 1660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=MBU W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1980 250 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2020 280 0 1 {name=l47 lab=pb}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=vdda}
T {turns mirrors off} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MB W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=pb}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdda}
T {bias diode, 1 uA} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MT[2:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vdda}
T {tail 3 uA, three units} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MIP[1:0] W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 820 530 0 1 {name=l59 lab=tp}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vdda}
T {input pair, quad halves, gm/Id sets trim step} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MIN[1:0] W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=vthr}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=tn}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdda}
T {input pair, quad halves, gm/Id sets trim step} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MLA[2:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=tp}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=tp}
C {lab_pin.sym} 1620 530 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=vssa}
T {diode load, low gm/Id for gain and offset} 1660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MLB[2:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 lab=tn}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=tn}
C {lab_pin.sym} 2020 530 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=vssa}
T {diode load, low gm/Id for gain and offset} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MO[1:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=o1}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=tp}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vssa}
T {2:3 copy of the load, stage two} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MC[1:0] W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l77 lab=pc}
C {lab_pin.sym} 380 750 0 0 {name=l78 lab=tn}
C {lab_pin.sym} 420 780 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 420 750 0 1 {name=l80 lab=vssa}
T {2:3 copy of the load, stage two} 460 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=MPC W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 780 750 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 820 780 0 1 {name=l83 lab=pc}
C {lab_pin.sym} 820 750 0 1 {name=l84 lab=vdda}
T {pull-up mirror diode, L=2 for balance} 860 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MPO W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 1220 780 0 1 {name=l87 lab=o1}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdda}
T {pull-up mirror output, L=2 for balance} 1260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MOE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l89 lab=o1}
C {lab_pin.sym} 1580 750 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1620 780 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1620 750 0 1 {name=l92 lab=vssa}
T {holds o1 low when off} 1660 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MHP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1980 750 0 0 {name=l94 lab=o1}
C {lab_pin.sym} 2020 780 0 1 {name=l95 lab=hb}
C {lab_pin.sym} 2020 750 0 1 {name=l96 lab=vdda}
T {minimum inverter} 2060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=hb}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=o1}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vssa}
T {minimum inverter} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MAP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=arm}
C {lab_pin.sym} 420 1030 0 1 {name=l103 lab=armb}
C {lab_pin.sym} 420 1000 0 1 {name=l104 lab=vdda}
T {arm inverter} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MAN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l105 lab=armb}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=arm}
C {lab_pin.sym} 820 1030 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 820 1000 0 1 {name=l108 lab=vssa}
T {arm inverter} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MNP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=hb}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 lab=nx}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=vdda}
T {series pull-up, doubled} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MNP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l113 lab=nx}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=armb}
C {lab_pin.sym} 1620 1030 0 1 {name=l115 lab=hit}
C {lab_pin.sym} 1620 1000 0 1 {name=l116 lab=vdda}
T {series pull-up, doubled} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l117 lab=hit}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=hb}
C {lab_pin.sym} 2020 1030 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 lab=vssa}
T {output pull-down} 2060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=hit}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=armb}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=vssa}
T {arm low forces hit low} 60 1230 0 0 0.2 0.2 {}
