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
C {ipin.sym} -600 -840 0 0 {name=p5 lab=t0}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=t1}
C {ipin.sym} -600 -760 0 0 {name=p7 lab=t2}
C {ipin.sym} -600 -720 0 0 {name=p8 lab=t3}
C {ipin.sym} -600 -680 0 0 {name=p9 lab=t4}
C {iopin.sym} -400 -640 0 0 {name=p10 lab=tp}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=tn}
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
T {turns units off} 2060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MD[28:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=pb}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdda}
T {diode, 29 units: 34 nA a unit, x = 0.36} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MU0 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=n0}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vdda}
T {unit source, long for matching} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=MU1[1:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 820 530 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vdda}
T {unit source, long for matching} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MU2[3:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 1220 530 0 1 {name=l63 lab=n2}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdda}
T {unit source, long for matching} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MU3[7:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 1620 530 0 1 {name=l67 lab=n3}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=vdda}
T {unit source, long for matching} 1660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MU4[15:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 2020 530 0 1 {name=l71 lab=n4}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=vdda}
T {unit source, long for matching} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MUD W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vdda}
T {dummy unit, off} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MBP0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 380 750 0 0 {name=l78 lab=t0}
C {lab_pin.sym} 420 780 0 1 {name=l79 lab=tb0}
C {lab_pin.sym} 420 750 0 1 {name=l80 lab=vdda}
T {bit inverter} 460 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MBN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l81 lab=tb0}
C {lab_pin.sym} 780 750 0 0 {name=l82 lab=t0}
C {lab_pin.sym} 820 780 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 820 750 0 1 {name=l84 lab=vssa}
T {bit inverter} 860 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MSP0 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 lab=n0}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=tb0}
C {lab_pin.sym} 1220 780 0 1 {name=l87 lab=tp}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdda}
T {steers to tp when set} 1260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 750 0 0 {name=MSN0 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l89 lab=n0}
C {lab_pin.sym} 1580 750 0 0 {name=l90 lab=t0}
C {lab_pin.sym} 1620 780 0 1 {name=l91 lab=tn}
C {lab_pin.sym} 1620 750 0 1 {name=l92 lab=vdda}
T {steers to tn when clear} 1660 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MBP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1980 750 0 0 {name=l94 lab=t1}
C {lab_pin.sym} 2020 780 0 1 {name=l95 lab=tb1}
C {lab_pin.sym} 2020 750 0 1 {name=l96 lab=vdda}
T {bit inverter} 2060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=tb1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=t1}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vssa}
T {bit inverter} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MSP1 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l101 lab=n1}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=tb1}
C {lab_pin.sym} 420 1030 0 1 {name=l103 lab=tp}
C {lab_pin.sym} 420 1000 0 1 {name=l104 lab=vdda}
T {steers to tp when set} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MSN1 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l105 lab=n1}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=t1}
C {lab_pin.sym} 820 1030 0 1 {name=l107 lab=tn}
C {lab_pin.sym} 820 1000 0 1 {name=l108 lab=vdda}
T {steers to tn when clear} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MBP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=t2}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 lab=tb2}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=vdda}
T {bit inverter} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l113 lab=tb2}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=t2}
C {lab_pin.sym} 1620 1030 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1620 1000 0 1 {name=l116 lab=vssa}
T {bit inverter} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MSP2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l117 lab=n2}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=tb2}
C {lab_pin.sym} 2020 1030 0 1 {name=l119 lab=tp}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 lab=vdda}
T {steers to tp when set} 2060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=MSN2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=n2}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 20 1280 0 1 {name=l123 lab=tn}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=vdda}
T {steers to tn when clear} 60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MBP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 380 1250 0 0 {name=l126 lab=t3}
C {lab_pin.sym} 420 1280 0 1 {name=l127 lab=tb3}
C {lab_pin.sym} 420 1250 0 1 {name=l128 lab=vdda}
T {bit inverter} 460 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l129 lab=tb3}
C {lab_pin.sym} 780 1250 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 820 1280 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 820 1250 0 1 {name=l132 lab=vssa}
T {bit inverter} 860 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=MSP3 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l133 lab=n3}
C {lab_pin.sym} 1180 1250 0 0 {name=l134 lab=tb3}
C {lab_pin.sym} 1220 1280 0 1 {name=l135 lab=tp}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 lab=vdda}
T {steers to tp when set} 1260 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1250 0 0 {name=MSN3 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l137 lab=n3}
C {lab_pin.sym} 1580 1250 0 0 {name=l138 lab=t3}
C {lab_pin.sym} 1620 1280 0 1 {name=l139 lab=tn}
C {lab_pin.sym} 1620 1250 0 1 {name=l140 lab=vdda}
T {steers to tn when clear} 1660 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1250 0 0 {name=MBP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 1980 1250 0 0 {name=l142 lab=t4}
C {lab_pin.sym} 2020 1280 0 1 {name=l143 lab=tb4}
C {lab_pin.sym} 2020 1250 0 1 {name=l144 lab=vdda}
T {bit inverter} 2060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=tb4}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=t4}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=vssa}
T {bit inverter} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MSP4 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l149 lab=n4}
C {lab_pin.sym} 380 1500 0 0 {name=l150 lab=tb4}
C {lab_pin.sym} 420 1530 0 1 {name=l151 lab=tp}
C {lab_pin.sym} 420 1500 0 1 {name=l152 lab=vdda}
T {steers to tp when set} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MSN4 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l153 lab=n4}
C {lab_pin.sym} 780 1500 0 0 {name=l154 lab=t4}
C {lab_pin.sym} 820 1530 0 1 {name=l155 lab=tn}
C {lab_pin.sym} 820 1500 0 1 {name=l156 lab=vdda}
T {steers to tn when clear} 860 1480 0 0 0.2 0.2 {}
