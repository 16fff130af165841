v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vssa}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=ib}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=in}
C {opin.sym} -600 -240 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=rst}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=soft}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=g0}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=g1}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=g2}
C {ipin.sym} -600 0 0 0 {name=p10 lab=settle}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR W=8 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference diode, 1 uA from the bias cell} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPS[17:0] W=8 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {top units, input 14 uA plus fold 4 uA} 440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 380 400 0 1 {name=l6 lab=ibf}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=fold}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MI[9:0] W=10 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input device, weak inversion for gm} 840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l9 lab=fold}
C {lab_pin.sym} 780 400 0 1 {name=l10 lab=in}
C {lab_pin.sym} 820 430 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPC[3:0] W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fold cascode units, low Vt for headroom} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l13 lab=fold}
C {lab_pin.sym} 1180 400 0 1 {name=l14 lab=vcp}
C {lab_pin.sym} 1220 430 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1220 400 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MPC2[7:0] W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {boost cascode units keep the fold density} 1640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 1 {name=l17 lab=fold}
C {lab_pin.sym} 1580 400 0 1 {name=l18 lab=vcpx}
C {lab_pin.sym} 1620 430 0 1 {name=l19 lab=boostc}
C {lab_pin.sym} 1620 400 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MPCS W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost cascode switch, small for low injection} 2040 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 1 {name=l21 lab=boostc}
C {lab_pin.sym} 1980 400 0 1 {name=l22 lab=boost}
C {lab_pin.sym} 2020 430 0 1 {name=l23 lab=out}
C {lab_pin.sym} 2020 400 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNC[3:0] W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink cascode units, low Vov} 2440 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 1 {name=l25 lab=out}
C {lab_pin.sym} 2380 400 0 1 {name=l26 lab=vcn}
C {lab_pin.sym} 2420 430 0 1 {name=l27 lab=sink}
C {lab_pin.sym} 2420 400 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNC2[7:0] W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost cascode units keep the sink density} 2840 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l29 lab=boostd}
C {lab_pin.sym} 2780 400 0 1 {name=l30 lab=vcnx}
C {lab_pin.sym} 2820 430 0 1 {name=l31 lab=sink}
C {lab_pin.sym} 2820 400 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNCS W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost cascode switch, small for low injection} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=out}
C {lab_pin.sym} -20 800 0 1 {name=l34 lab=boost}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=boostd}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNS[3:0] W=12 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink units, 1 uA each} 440 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=sink}
C {lab_pin.sym} 380 800 0 1 {name=l38 lab=vbnf}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPX[7:0] W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost units, small gate for a small switching kick} 840 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 780 800 0 1 {name=l42 lab=ibx}
C {lab_pin.sym} 820 830 0 1 {name=l43 lab=boostp}
C {lab_pin.sym} 820 800 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPXS W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost switch, small gate kicks the fold less} 1240 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l45 lab=boostp}
C {lab_pin.sym} 1180 800 0 1 {name=l46 lab=boost_b}
C {lab_pin.sym} 1220 830 0 1 {name=l47 lab=fold}
C {lab_pin.sym} 1220 800 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNX[7:0] W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost units, small gate for a small switching kick} 1640 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=l49 lab=boostn}
C {lab_pin.sym} 1580 800 0 1 {name=l50 lab=vbnx}
C {lab_pin.sym} 1620 830 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1620 800 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNXS W=2 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost switch, small gate kicks the sink less} 2040 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 1 {name=l53 lab=sink}
C {lab_pin.sym} 1980 800 0 1 {name=l54 lab=boost}
C {lab_pin.sym} 2020 830 0 1 {name=l55 lab=boostn}
C {lab_pin.sym} 2020 800 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MPA W=8 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one top unit sets the sink unit} 2440 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 770 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 2380 800 0 1 {name=l58 lab=ibf}
C {lab_pin.sym} 2420 830 0 1 {name=l59 lab=pa}
C {lab_pin.sym} 2420 800 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 800 0 0 {name=MPAC W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one cascode unit, MPA sees the fold} 2840 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 770 0 1 {name=l61 lab=pa}
C {lab_pin.sym} 2780 800 0 1 {name=l62 lab=vcp}
C {lab_pin.sym} 2820 830 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 2820 800 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNBC W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one cascode unit, MNB sees the sink} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} -20 1200 0 1 {name=l66 lab=vcn}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNB W=12 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink unit diode} 440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l69 lab=nb}
C {lab_pin.sym} 380 1200 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 420 1230 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 420 1200 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPB W=4 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half top unit} 840 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 780 1200 0 1 {name=l74 lab=ibf}
C {lab_pin.sym} 820 1230 0 1 {name=l75 lab=vcn}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNCB W=0.42 L=7 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {narrow diode sets sink headroom, L for 0.11 V at ff 85 C 1.62 V} 1240 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 lab=vcn}
C {lab_pin.sym} 1180 1200 0 1 {name=l78 lab=vcn}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNP W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets 0.2 uA in MPCB, large for low 1/f} 1640 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} 1580 1200 0 1 {name=l82 lab=vbnf}
C {lab_pin.sym} 1620 1230 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1620 1200 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MPCB W=0.42 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {narrow diode sets fold headroom} 2040 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1980 1200 0 1 {name=l86 lab=vcp}
C {lab_pin.sym} 2020 1230 0 1 {name=l87 lab=vcp}
C {lab_pin.sym} 2020 1200 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNXR W=12 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit feeds the boost diode} 2440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1170 0 1 {name=l89 lab=ibx}
C {lab_pin.sym} 2380 1200 0 1 {name=l90 lab=vbnf}
C {lab_pin.sym} 2420 1230 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 2420 1200 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MPXD W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost diode, one boost unit} 2840 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1170 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 2780 1200 0 1 {name=l94 lab=ibx}
C {lab_pin.sym} 2820 1230 0 1 {name=l95 lab=ibx}
C {lab_pin.sym} 2820 1200 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPAX W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one boost unit sets the boost sink} 40 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -20 1600 0 1 {name=l98 lab=ibx}
C {lab_pin.sym} 20 1630 0 1 {name=l99 lab=pax}
C {lab_pin.sym} 20 1600 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPAXS W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eighth of MPXS, MPAX sees its drop} 440 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l101 lab=pax}
C {lab_pin.sym} 380 1600 0 1 {name=l102 lab=vssa}
C {lab_pin.sym} 420 1630 0 1 {name=l103 lab=paxs}
C {lab_pin.sym} 420 1600 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MPACX W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one cascode unit, MPAX sees the fold} 840 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l105 lab=paxs}
C {lab_pin.sym} 780 1600 0 1 {name=l106 lab=vcpx}
C {lab_pin.sym} 820 1630 0 1 {name=l107 lab=vbnx}
C {lab_pin.sym} 820 1600 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNBCX W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one cascode unit, MNBX sees the sink} 1240 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l109 lab=vbnx}
C {lab_pin.sym} 1180 1600 0 1 {name=l110 lab=vcnx}
C {lab_pin.sym} 1220 1630 0 1 {name=l111 lab=nbxs}
C {lab_pin.sym} 1220 1600 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNBXS W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eighth of MNXS, MNBX sees its drop} 1640 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l113 lab=nbxs}
C {lab_pin.sym} 1580 1600 0 1 {name=l114 lab=vdda}
C {lab_pin.sym} 1620 1630 0 1 {name=l115 lab=nbx}
C {lab_pin.sym} 1620 1600 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNBX W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one boost sink unit as diode} 2040 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 1 {name=l117 lab=nbx}
C {lab_pin.sym} 1980 1600 0 1 {name=l118 lab=vbnx}
C {lab_pin.sym} 2020 1630 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 2020 1600 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MPBX W=4 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half top unit} 2440 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1570 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 2380 1600 0 1 {name=l122 lab=ibf}
C {lab_pin.sym} 2420 1630 0 1 {name=l123 lab=vcnx}
C {lab_pin.sym} 2420 1600 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MNCBX W=0.42 L=7 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MNCB, for the boost cascodes} 2840 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1570 0 1 {name=l125 lab=vcnx}
C {lab_pin.sym} 2780 1600 0 1 {name=l126 lab=vcnx}
C {lab_pin.sym} 2820 1630 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 2820 1600 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNPX W=4 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MNP} 40 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=vcpx}
C {lab_pin.sym} -20 2000 0 1 {name=l130 lab=vbnf}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MPCBX W=0.42 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as MPCB, for the boost cascodes} 440 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 380 2000 0 1 {name=l134 lab=vcpx}
C {lab_pin.sym} 420 2030 0 1 {name=l135 lab=vcpx}
C {lab_pin.sym} 420 2000 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MPW W=3 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three eighths of a top unit, sets the weak path near 4.4 MOhm so that 3 MOhm holds at 3 sigma of mismatch} 840 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 780 2000 0 1 {name=l138 lab=ibf}
C {lab_pin.sym} 820 2030 0 1 {name=l139 lab=vgw}
C {lab_pin.sym} 820 2000 0 1 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MWD[81:0] W=0.42 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {82 weak path units, about 4.5 MOhm with MPW} 1240 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l141 lab=vgw}
C {lab_pin.sym} 1180 2000 0 1 {name=l142 lab=vgw}
C {lab_pin.sym} 1220 2030 0 1 {name=l143 lab=vrep}
C {lab_pin.sym} 1220 2000 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2000 0 0 {name=MWR W=4.7 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input replica at equal density} 1640 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1970 0 1 {name=l145 lab=vrep}
C {lab_pin.sym} 1580 2000 0 1 {name=l146 lab=vrep}
C {lab_pin.sym} 1620 2030 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1620 2000 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MW W=0.42 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak path, one unit of MWD} 2040 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1970 0 1 {name=l149 lab=out}
C {lab_pin.sym} 1980 2000 0 1 {name=l150 lab=gw}
C {lab_pin.sym} 2020 2030 0 1 {name=l151 lab=in}
C {lab_pin.sym} 2020 2000 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MWN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum pass device} 2440 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1970 0 1 {name=l153 lab=vgw}
C {lab_pin.sym} 2380 2000 0 1 {name=l154 lab=soft}
C {lab_pin.sym} 2420 2030 0 1 {name=l155 lab=gw}
C {lab_pin.sym} 2420 2000 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2000 0 0 {name=MWP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum pass device} 2840 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1970 0 1 {name=l157 lab=vgw}
C {lab_pin.sym} 2780 2000 0 1 {name=l158 lab=soft_b}
C {lab_pin.sym} 2820 2030 0 1 {name=l159 lab=gw}
C {lab_pin.sym} 2820 2000 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MWO W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds weak path off} 40 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l161 lab=gw}
C {lab_pin.sym} -20 2400 0 1 {name=l162 lab=soft_b}
C {lab_pin.sym} 20 2430 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 20 2400 0 1 {name=l164 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MR W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wide switch, pole above loop crossover} 440 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l165 lab=out}
C {lab_pin.sym} 380 2400 0 1 {name=l166 lab=rst}
C {lab_pin.sym} 420 2430 0 1 {name=l167 lab=in}
C {lab_pin.sym} 420 2400 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MRD W=0.7 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy takes back the wide switch charge} 840 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l169 lab=in}
C {lab_pin.sym} 780 2400 0 1 {name=l170 lab=rst_b}
C {lab_pin.sym} 820 2430 0 1 {name=l171 lab=in}
C {lab_pin.sym} 820 2400 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1240 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l173 lab=soft_b}
C {lab_pin.sym} 1180 2400 0 1 {name=l174 lab=soft}
C {lab_pin.sym} 1220 2430 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 1220 2400 0 1 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1640 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2370 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 1580 2400 0 1 {name=l178 lab=soft}
C {lab_pin.sym} 1620 2430 0 1 {name=l179 lab=soft_b}
C {lab_pin.sym} 1620 2400 0 1 {name=l180 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MRIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2040 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2370 0 1 {name=l181 lab=rst_b}
C {lab_pin.sym} 1980 2400 0 1 {name=l182 lab=rst}
C {lab_pin.sym} 2020 2430 0 1 {name=l183 lab=vssa}
C {lab_pin.sym} 2020 2400 0 1 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MRIP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 2440 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2370 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 2380 2400 0 1 {name=l186 lab=rst}
C {lab_pin.sym} 2420 2430 0 1 {name=l187 lab=rst_b}
C {lab_pin.sym} 2420 2400 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 2400 0 0 {name=RIB L=37.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {0.28 MOhm, a 2 us filter with the top gates and MCIB, so that ibf settles by itself after a supply dip} 2820 2330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 2370 0 1 {name=l189 lab=ib}
C {lab_pin.sym} 2800 2430 0 1 {name=l190 lab=ibf}
C {lab_pin.sym} 2780 2400 0 1 {name=l191 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MCIBX W=8 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap, 3 MHz pole on the boost gates} 40 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 1 {name=l192 lab=vdda}
C {lab_pin.sym} -20 2800 0 1 {name=l193 lab=ibx}
C {lab_pin.sym} 20 2830 0 1 {name=l194 lab=vdda}
C {lab_pin.sym} 20 2800 0 1 {name=l195 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MCBNX W=8 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap, 3 MHz pole on the boost gates} 440 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2770 0 1 {name=l196 lab=vssa}
C {lab_pin.sym} 380 2800 0 1 {name=l197 lab=vbnx}
C {lab_pin.sym} 420 2830 0 1 {name=l198 lab=vssa}
C {lab_pin.sym} 420 2800 0 1 {name=l199 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MCCPX W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap on the boost cascode gate} 840 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2770 0 1 {name=l200 lab=vdda}
C {lab_pin.sym} 780 2800 0 1 {name=l201 lab=vcpx}
C {lab_pin.sym} 820 2830 0 1 {name=l202 lab=vdda}
C {lab_pin.sym} 820 2800 0 1 {name=l203 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MCCNX W=5 L=5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap on the boost cascode gate} 1240 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2770 0 1 {name=l204 lab=vssa}
C {lab_pin.sym} 1180 2800 0 1 {name=l205 lab=vcnx}
C {lab_pin.sym} 1220 2830 0 1 {name=l206 lab=vssa}
C {lab_pin.sym} 1220 2800 0 1 {name=l207 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2800 0 0 {name=MCIB W=20 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap, about 4 pF on the top gates} 1640 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2770 0 1 {name=l208 lab=vdda}
C {lab_pin.sym} 1580 2800 0 1 {name=l209 lab=ibf}
C {lab_pin.sym} 1620 2830 0 1 {name=l210 lab=vdda}
C {lab_pin.sym} 1620 2800 0 1 {name=l211 lab=vdda}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 2800 0 0 {name=RBN L=37.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {0.28 MOhm, a 2 us filter with the sink gates and MCBN, so that vbnf settles by itself after a supply dip} 2020 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2770 0 1 {name=l212 lab=vbn}
C {lab_pin.sym} 2000 2830 0 1 {name=l213 lab=vbnf}
C {lab_pin.sym} 1980 2800 0 1 {name=l214 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2800 0 0 {name=MCBN W=20 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap, about 4 pF on the sink gates} 2440 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2770 0 1 {name=l215 lab=vssa}
C {lab_pin.sym} 2380 2800 0 1 {name=l216 lab=vbnf}
C {lab_pin.sym} 2420 2830 0 1 {name=l217 lab=vssa}
C {lab_pin.sym} 2420 2800 0 1 {name=l218 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2800 0 0 {name=MCCP W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap, about 1 pF on the fold cascode gate} 2840 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2770 0 1 {name=l219 lab=vdda}
C {lab_pin.sym} 2780 2800 0 1 {name=l220 lab=vcp}
C {lab_pin.sym} 2820 2830 0 1 {name=l221 lab=vdda}
C {lab_pin.sym} 2820 2800 0 1 {name=l222 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MCCN W=5 L=5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap on the sink cascode gate} 40 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 1 {name=l223 lab=vssa}
C {lab_pin.sym} -20 3200 0 1 {name=l224 lab=vcn}
C {lab_pin.sym} 20 3230 0 1 {name=l225 lab=vssa}
C {lab_pin.sym} 20 3200 0 1 {name=l226 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MCGW W=5 L=5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {decap, supplies the weak gate charge} 440 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3170 0 1 {name=l227 lab=vssa}
C {lab_pin.sym} 380 3200 0 1 {name=l228 lab=vgw}
C {lab_pin.sym} 420 3230 0 1 {name=l229 lab=vssa}
C {lab_pin.sym} 420 3200 0 1 {name=l230 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3200 0 0 {name=CF[10:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {11 units of 2.65 fF, 29.1 fF; the drawn units' fringe and in-out wiring add 6 fF, so the extracted loop sees 55 fF with the bank, against 54 fF with the old 3.97 um square (33.9 fF); bottom plate on out} 820 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3170 0 1 {name=l231 lab=in}
C {lab_pin.sym} 800 3230 0 1 {name=l232 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3200 0 0 {name=CB0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {1 unit of 2.65 fF} 1220 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3170 0 1 {name=l233 lab=in}
C {lab_pin.sym} 1200 3230 0 1 {name=l234 lab=x0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=MGN0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch on output side} 1640 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3170 0 1 {name=l235 lab=out}
C {lab_pin.sym} 1580 3200 0 1 {name=l236 lab=g0}
C {lab_pin.sym} 1620 3230 0 1 {name=l237 lab=x0}
C {lab_pin.sym} 1620 3200 0 1 {name=l238 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=MGP0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the upper swing} 2040 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3170 0 1 {name=l239 lab=out}
C {lab_pin.sym} 1980 3200 0 1 {name=l240 lab=g0_b}
C {lab_pin.sym} 2020 3230 0 1 {name=l241 lab=x0}
C {lab_pin.sym} 2020 3200 0 1 {name=l242 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3200 0 0 {name=MGO0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds an unused unit} 2440 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3170 0 1 {name=l243 lab=x0}
C {lab_pin.sym} 2380 3200 0 1 {name=l244 lab=g0_b}
C {lab_pin.sym} 2420 3230 0 1 {name=l245 lab=vssa}
C {lab_pin.sym} 2420 3200 0 1 {name=l246 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3200 0 0 {name=MGIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2840 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 3170 0 1 {name=l247 lab=g0_b}
C {lab_pin.sym} 2780 3200 0 1 {name=l248 lab=g0}
C {lab_pin.sym} 2820 3230 0 1 {name=l249 lab=vssa}
C {lab_pin.sym} 2820 3200 0 1 {name=l250 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MGIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 40 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3570 0 1 {name=l251 lab=vdda}
C {lab_pin.sym} -20 3600 0 1 {name=l252 lab=g0}
C {lab_pin.sym} 20 3630 0 1 {name=l253 lab=g0_b}
C {lab_pin.sym} 20 3600 0 1 {name=l254 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3600 0 0 {name=CB1[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {2 unit of 2.65 fF} 420 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3570 0 1 {name=l255 lab=in}
C {lab_pin.sym} 400 3630 0 1 {name=l256 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch on output side} 840 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3570 0 1 {name=l257 lab=out}
C {lab_pin.sym} 780 3600 0 1 {name=l258 lab=g1}
C {lab_pin.sym} 820 3630 0 1 {name=l259 lab=x1}
C {lab_pin.sym} 820 3600 0 1 {name=l260 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=MGP1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the upper swing} 1240 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3570 0 1 {name=l261 lab=out}
C {lab_pin.sym} 1180 3600 0 1 {name=l262 lab=g1_b}
C {lab_pin.sym} 1220 3630 0 1 {name=l263 lab=x1}
C {lab_pin.sym} 1220 3600 0 1 {name=l264 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MGO1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds an unused unit} 1640 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3570 0 1 {name=l265 lab=x1}
C {lab_pin.sym} 1580 3600 0 1 {name=l266 lab=g1_b}
C {lab_pin.sym} 1620 3630 0 1 {name=l267 lab=vssa}
C {lab_pin.sym} 1620 3600 0 1 {name=l268 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3600 0 0 {name=MGIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2040 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3570 0 1 {name=l269 lab=g1_b}
C {lab_pin.sym} 1980 3600 0 1 {name=l270 lab=g1}
C {lab_pin.sym} 2020 3630 0 1 {name=l271 lab=vssa}
C {lab_pin.sym} 2020 3600 0 1 {name=l272 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3600 0 0 {name=MGIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 2440 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 3570 0 1 {name=l273 lab=vdda}
C {lab_pin.sym} 2380 3600 0 1 {name=l274 lab=g1}
C {lab_pin.sym} 2420 3630 0 1 {name=l275 lab=g1_b}
C {lab_pin.sym} 2420 3600 0 1 {name=l276 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3600 0 0 {name=CB2[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {4 unit of 2.65 fF} 2820 3530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 3570 0 1 {name=l277 lab=in}
C {lab_pin.sym} 2800 3630 0 1 {name=l278 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch on output side} 40 3930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3970 0 1 {name=l279 lab=out}
C {lab_pin.sym} -20 4000 0 1 {name=l280 lab=g2}
C {lab_pin.sym} 20 4030 0 1 {name=l281 lab=x2}
C {lab_pin.sym} 20 4000 0 1 {name=l282 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 4000 0 0 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the upper swing} 440 3930 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3970 0 1 {name=l283 lab=out}
C {lab_pin.sym} 380 4000 0 1 {name=l284 lab=g2_b}
C {lab_pin.sym} 420 4030 0 1 {name=l285 lab=x2}
C {lab_pin.sym} 420 4000 0 1 {name=l286 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 4000 0 0 {name=MGO2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds an unused unit} 840 3930 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3970 0 1 {name=l287 lab=x2}
C {lab_pin.sym} 780 4000 0 1 {name=l288 lab=g2_b}
C {lab_pin.sym} 820 4030 0 1 {name=l289 lab=vssa}
C {lab_pin.sym} 820 4000 0 1 {name=l290 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4000 0 0 {name=MGIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1240 3930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3970 0 1 {name=l291 lab=g2_b}
C {lab_pin.sym} 1180 4000 0 1 {name=l292 lab=g2}
C {lab_pin.sym} 1220 4030 0 1 {name=l293 lab=vssa}
C {lab_pin.sym} 1220 4000 0 1 {name=l294 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4000 0 0 {name=MGIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1640 3930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3970 0 1 {name=l295 lab=vdda}
C {lab_pin.sym} 1580 4000 0 1 {name=l296 lab=g2}
C {lab_pin.sym} 1620 4030 0 1 {name=l297 lab=g2_b}
C {lab_pin.sym} 1620 4000 0 1 {name=l298 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MDLP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {delay pull-up, fast} 40 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4370 0 1 {name=l305 lab=vdda}
C {lab_pin.sym} -20 4400 0 1 {name=l306 lab=rst}
C {lab_pin.sym} 20 4430 0 1 {name=l307 lab=rdl}
C {lab_pin.sym} 20 4400 0 1 {name=l308 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 4400 0 0 {name=MDLN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {delay pull-down, through RDL} 440 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4370 0 1 {name=l309 lab=rdx}
C {lab_pin.sym} 380 4400 0 1 {name=l310 lab=rst}
C {lab_pin.sym} 420 4430 0 1 {name=l311 lab=vssa}
C {lab_pin.sym} 420 4400 0 1 {name=l312 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 4400 0 0 {name=RDL L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {0.73 MOhm at tt, with CDL ends the boost 24 to 48 ns into the wide step, so that the wide switch alone settles v(in) for half the step at ss} 820 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4370 0 1 {name=l313 lab=rdl}
C {lab_pin.sym} 800 4430 0 1 {name=l314 lab=rdx}
C {lab_pin.sym} 780 4400 0 1 {name=l315 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4400 0 0 {name=CDL model=cap_mim_m3_1 W=3.85 L=3.85 MF=1 spiceprefix=X}
T {32 fF delay load, and about 19 fF of drawn rdl wiring} 1220 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4370 0 1 {name=l316 lab=rdl}
C {lab_pin.sym} 1200 4430 0 1 {name=l317 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4400 0 0 {name=MDBP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1640 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4370 0 1 {name=l318 lab=vdda}
C {lab_pin.sym} 1580 4400 0 1 {name=l319 lab=rdl}
C {lab_pin.sym} 1620 4430 0 1 {name=l320 lab=rst_dl}
C {lab_pin.sym} 1620 4400 0 1 {name=l321 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4400 0 0 {name=MDBN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2040 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4370 0 1 {name=l322 lab=rst_dl}
C {lab_pin.sym} 1980 4400 0 1 {name=l323 lab=rdl}
C {lab_pin.sym} 2020 4430 0 1 {name=l324 lab=vssa}
C {lab_pin.sym} 2020 4400 0 1 {name=l325 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4400 0 0 {name=MBNP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost window, rst and not rst_dl} 2440 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 4370 0 1 {name=l326 lab=vdda}
C {lab_pin.sym} 2380 4400 0 1 {name=l327 lab=rst_b}
C {lab_pin.sym} 2420 4430 0 1 {name=l328 lab=bnor}
C {lab_pin.sym} 2420 4400 0 1 {name=l329 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 4400 0 0 {name=MBNP2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost window, series pull-up} 2840 4330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 4370 0 1 {name=l330 lab=bnor}
C {lab_pin.sym} 2780 4400 0 1 {name=l331 lab=rst_dl}
C {lab_pin.sym} 2820 4430 0 1 {name=l332 lab=boost}
C {lab_pin.sym} 2820 4400 0 1 {name=l333 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=MBNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost window pull-down} 40 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4770 0 1 {name=l334 lab=boost}
C {lab_pin.sym} -20 4800 0 1 {name=l335 lab=rst_b}
C {lab_pin.sym} 20 4830 0 1 {name=l336 lab=vssa}
C {lab_pin.sym} 20 4800 0 1 {name=l337 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 4800 0 0 {name=MBNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost window pull-down} 440 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4770 0 1 {name=l338 lab=boost}
C {lab_pin.sym} 380 4800 0 1 {name=l339 lab=rst_dl}
C {lab_pin.sym} 420 4830 0 1 {name=l340 lab=vssa}
C {lab_pin.sym} 420 4800 0 1 {name=l341 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 4800 0 0 {name=MBIP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 840 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4770 0 1 {name=l342 lab=vdda}
C {lab_pin.sym} 780 4800 0 1 {name=l343 lab=boost}
C {lab_pin.sym} 820 4830 0 1 {name=l344 lab=boost_b}
C {lab_pin.sym} 820 4800 0 1 {name=l345 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4800 0 0 {name=MBIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1240 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4770 0 1 {name=l346 lab=boost_b}
C {lab_pin.sym} 1180 4800 0 1 {name=l347 lab=boost}
C {lab_pin.sym} 1220 4830 0 1 {name=l348 lab=vssa}
C {lab_pin.sym} 1220 4800 0 1 {name=l349 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4800 0 0 {name=MSBP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {start-up bypass of RIB, minimum for low injection} 1640 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4770 0 1 {name=l350 lab=ib}
C {lab_pin.sym} 1580 4800 0 1 {name=l351 lab=settle_b}
C {lab_pin.sym} 1620 4830 0 1 {name=l352 lab=ibf}
C {lab_pin.sym} 1620 4800 0 1 {name=l353 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4800 0 0 {name=MSBN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pairs with MSBP, passes ib low in the boost} 2040 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4770 0 1 {name=l354 lab=ib}
C {lab_pin.sym} 1980 4800 0 1 {name=l355 lab=settle}
C {lab_pin.sym} 2020 4830 0 1 {name=l356 lab=ibf}
C {lab_pin.sym} 2020 4800 0 1 {name=l357 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4800 0 0 {name=MSNN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up bypass of RBN, minimum for low injection} 2440 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 4770 0 1 {name=l358 lab=vbn}
C {lab_pin.sym} 2380 4800 0 1 {name=l359 lab=settle}
C {lab_pin.sym} 2420 4830 0 1 {name=l360 lab=vbnf}
C {lab_pin.sym} 2420 4800 0 1 {name=l361 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 4800 0 0 {name=MSIN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2840 4730 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 4770 0 1 {name=l362 lab=settle_b}
C {lab_pin.sym} 2780 4800 0 1 {name=l363 lab=settle}
C {lab_pin.sym} 2820 4830 0 1 {name=l364 lab=vssa}
C {lab_pin.sym} 2820 4800 0 1 {name=l365 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=MSIP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 40 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5170 0 1 {name=l366 lab=vdda}
C {lab_pin.sym} -20 5200 0 1 {name=l367 lab=settle}
C {lab_pin.sym} 20 5230 0 1 {name=l368 lab=settle_b}
C {lab_pin.sym} 20 5200 0 1 {name=l369 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 5200 0 0 {name=MSUP W=0.42 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {start-up sense load, about 30 nA from ibf} 1640 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 5170 0 1 {name=l400 lab=st}
C {lab_pin.sym} 1580 5200 0 1 {name=l401 lab=ibf}
C {lab_pin.sym} 1620 5230 0 1 {name=l402 lab=vdda}
C {lab_pin.sym} 1620 5200 0 1 {name=l403 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 5200 0 0 {name=MSUN W=4 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up sense, holds st low once vbnf is up} 2040 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 5170 0 1 {name=l404 lab=st}
C {lab_pin.sym} 1980 5200 0 1 {name=l405 lab=vbnf}
C {lab_pin.sym} 2020 5230 0 1 {name=l406 lab=vssa}
C {lab_pin.sym} 2020 5200 0 1 {name=l407 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 5200 0 0 {name=MSU W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up, pulls vcp down while vbnf is low so that MPAC starts vbn} 2440 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 5170 0 1 {name=l408 lab=vcp}
C {lab_pin.sym} 2380 5200 0 1 {name=l409 lab=st}
C {lab_pin.sym} 2420 5230 0 1 {name=l410 lab=vssa}
C {lab_pin.sym} 2420 5200 0 1 {name=l411 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 5200 0 0 {name=MFC W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fold clamp, sources fold when the input device pulls it far down, so that the loop recovers within the wide step; off in hold} 2840 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 5170 0 1 {name=l420 lab=vdda}
C {lab_pin.sym} 2780 5200 0 1 {name=l421 lab=vdda}
C {lab_pin.sym} 2820 5230 0 1 {name=l422 lab=fold}
C {lab_pin.sym} 2820 5200 0 1 {name=l423 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5600 0 0 {name=MOC W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {output clamp from the sink cascode gate, conducts as out nears the fold cascodes' limit in an overload, so that the top sources stay saturated and the top gates are not kicked; off over the ADC range} 40 5530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5570 0 1 {name=l424 lab=vssa}
C {lab_pin.sym} -20 5600 0 1 {name=l425 lab=vcn}
C {lab_pin.sym} 20 5630 0 1 {name=l426 lab=out}
C {lab_pin.sym} 20 5600 0 1 {name=l427 lab=vdda}
