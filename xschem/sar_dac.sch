v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR capacitor DAC} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=top}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=vrefh}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=vped}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=trk}
C {ipin.sym} -400 -460 0 0 {name=p9 lab=smpt}
C {ipin.sym} -400 -430 0 0 {name=p10 lab=d7}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=d6}
C {ipin.sym} -400 -370 0 0 {name=p12 lab=d5}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=d4}
C {ipin.sym} -400 -310 0 0 {name=p14 lab=d3}
C {ipin.sym} -400 -280 0 0 {name=p15 lab=d2}
C {ipin.sym} -400 -250 0 0 {name=p16 lab=d1}
C {ipin.sym} -400 -220 0 0 {name=p17 lab=d0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} -20 -700 0 0 {name=l19 lab=trk}
C {lab_pin.sym} 20 -670 0 1 {name=l20 lab=trkb}
C {lab_pin.sym} 20 -700 0 1 {name=l21 lab=vdda}
T {drives nine switch gates} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l22 lab=trkb}
C {lab_pin.sym} -20 -600 0 0 {name=l23 lab=trk}
C {lab_pin.sym} 20 -570 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 20 -600 0 1 {name=l25 lab=vssa}
T {drives nine switch gates} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MSP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 280 -700 0 0 {name=l27 lab=smpt}
C {lab_pin.sym} 320 -670 0 1 {name=l28 lab=smptb}
C {lab_pin.sym} 320 -700 0 1 {name=l29 lab=vdda}
T {one top switch gate} 360 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l30 lab=smptb}
C {lab_pin.sym} 280 -600 0 0 {name=l31 lab=smpt}
C {lab_pin.sym} 320 -570 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 320 -600 0 1 {name=l33 lab=vssa}
T {one top switch gate} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MDP[7:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 580 -700 0 0 {name=l35 lab=d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 -670 0 1 {name=l36 lab=db[7:0]}
C {lab_pin.sym} 620 -700 0 1 {name=l37 lab=vdda}
T {minimum logic inverter} 660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MDN[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l38 lab=db[7:0]}
C {lab_pin.sym} 580 -600 0 0 {name=l39 lab=d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 -570 0 1 {name=l40 lab=vssa}
C {lab_pin.sym} 620 -600 0 1 {name=l41 lab=vssa}
T {minimum logic inverter} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MHP1[7:0] W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l43 lab=trk}
C {lab_pin.sym} 20 -370 0 1 {name=l44 lab=hs[7:0]}
C {lab_pin.sym} 20 -400 0 1 {name=l45 lab=vdda}
T {series pair, twice the width} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MHP2[7:0] W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l46 lab=hs[7:0]}
C {lab_pin.sym} -20 -300 0 0 {name=l47 lab=db[7:0]}
C {lab_pin.sym} 20 -270 0 1 {name=l48 lab=enh[7:0]}
C {lab_pin.sym} 20 -300 0 1 {name=l49 lab=vdda}
T {series pair, twice the width} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MHN1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l50 lab=enh[7:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l51 lab=trk}
C {lab_pin.sym} 20 -170 0 1 {name=l52 lab=vssa}
C {lab_pin.sym} 20 -200 0 1 {name=l53 lab=vssa}
T {minimum pull-down} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MHN2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l54 lab=enh[7:0]}
C {lab_pin.sym} -20 -100 0 0 {name=l55 lab=db[7:0]}
C {lab_pin.sym} 20 -70 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 20 -100 0 1 {name=l57 lab=vssa}
T {minimum pull-down} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MHBP[7:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l59 lab=enh[7:0]}
C {lab_pin.sym} 320 -370 0 1 {name=l60 lab=enhb[7:0]}
C {lab_pin.sym} 320 -400 0 1 {name=l61 lab=vdda}
T {minimum logic inverter} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MHBN[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l62 lab=enhb[7:0]}
C {lab_pin.sym} 280 -300 0 0 {name=l63 lab=enh[7:0]}
C {lab_pin.sym} 320 -270 0 1 {name=l64 lab=vssa}
C {lab_pin.sym} 320 -300 0 1 {name=l65 lab=vssa}
T {minimum logic inverter} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MLP1[7:0] W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l67 lab=trk}
C {lab_pin.sym} 620 -370 0 1 {name=l68 lab=ls[7:0]}
C {lab_pin.sym} 620 -400 0 1 {name=l69 lab=vdda}
T {series pair, twice the width} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MLP2[7:0] W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l70 lab=ls[7:0]}
C {lab_pin.sym} 580 -300 0 0 {name=l71 lab=d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 -270 0 1 {name=l72 lab=enl[7:0]}
C {lab_pin.sym} 620 -300 0 1 {name=l73 lab=vdda}
T {series pair, twice the width} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MLN1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l74 lab=enl[7:0]}
C {lab_pin.sym} 580 -200 0 0 {name=l75 lab=trk}
C {lab_pin.sym} 620 -170 0 1 {name=l76 lab=vssa}
C {lab_pin.sym} 620 -200 0 1 {name=l77 lab=vssa}
T {minimum pull-down} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MLN2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l78 lab=enl[7:0]}
C {lab_pin.sym} 580 -100 0 0 {name=l79 lab=d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 -70 0 1 {name=l80 lab=vssa}
C {lab_pin.sym} 620 -100 0 1 {name=l81 lab=vssa}
T {minimum pull-down} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MIN[7:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l82 lab=bot[7:0]}
C {lab_pin.sym} -20 100 0 0 {name=l83 lab=trk}
C {lab_pin.sym} 20 130 0 1 {name=l84 lab=vin}
C {lab_pin.sym} 20 100 0 1 {name=l85 lab=vssa}
T {low threshold, no dead zone at 1.62 V} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MIP[7:0] W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l86 lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l87 lab=trkb}
C {lab_pin.sym} 20 230 0 1 {name=l88 lab=bot[7:0]}
C {lab_pin.sym} 20 200 0 1 {name=l89 lab=vdda}
T {low threshold, no dead zone at 1.62 V} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MRN[7:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l90 lab=bot[7:0]}
C {lab_pin.sym} 280 100 0 0 {name=l91 lab=enh[7:0]}
C {lab_pin.sym} 320 130 0 1 {name=l92 lab=vrefh}
C {lab_pin.sym} 320 100 0 1 {name=l93 lab=vssa}
T {low threshold, no dead zone at 1.62 V} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MRP[7:0] W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l94 lab=vrefh}
C {lab_pin.sym} 280 200 0 0 {name=l95 lab=enhb[7:0]}
C {lab_pin.sym} 320 230 0 1 {name=l96 lab=bot[7:0]}
C {lab_pin.sym} 320 200 0 1 {name=l97 lab=vdda}
T {low threshold, no dead zone at 1.62 V} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MPN[7:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l98 lab=bot[7:0]}
C {lab_pin.sym} 580 100 0 0 {name=l99 lab=enl[7:0]}
C {lab_pin.sym} 620 130 0 1 {name=l100 lab=vped}
C {lab_pin.sym} 620 100 0 1 {name=l101 lab=vssa}
T {vped at most 0.62 V} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MIND W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l102 lab=botd}
C {lab_pin.sym} 880 100 0 0 {name=l103 lab=trk}
C {lab_pin.sym} 920 130 0 1 {name=l104 lab=vin}
C {lab_pin.sym} 920 100 0 1 {name=l105 lab=vssa}
T {same as a bit switch} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MIPD W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l106 lab=vin}
C {lab_pin.sym} 880 200 0 0 {name=l107 lab=trkb}
C {lab_pin.sym} 920 230 0 1 {name=l108 lab=botd}
C {lab_pin.sym} 920 200 0 1 {name=l109 lab=vdda}
T {same as a bit switch} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MPND W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l110 lab=botd}
C {lab_pin.sym} 880 300 0 0 {name=l111 lab=trkb}
C {lab_pin.sym} 920 330 0 1 {name=l112 lab=vped}
C {lab_pin.sym} 920 300 0 1 {name=l113 lab=vssa}
T {same as a bit switch} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MCN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l114 lab=top}
C {lab_pin.sym} 1180 100 0 0 {name=l115 lab=smpt}
C {lab_pin.sym} 1220 130 0 1 {name=l116 lab=vcm}
C {lab_pin.sym} 1220 100 0 1 {name=l117 lab=vssa}
T {low threshold, resets the top in 190 ns at 1.62 V} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MCP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l118 lab=vcm}
C {lab_pin.sym} 1180 200 0 0 {name=l119 lab=smptb}
C {lab_pin.sym} 1220 230 0 1 {name=l120 lab=top}
C {lab_pin.sym} 1220 200 0 1 {name=l121 lab=vdda}
T {low threshold, resets the top in 190 ns at 1.62 V} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MCND W=0.56 L=0.15 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l144 lab=top}
C {lab_pin.sym} 1180 300 0 0 {name=l145 lab=smptb}
C {lab_pin.sym} 1220 330 0 1 {name=l146 lab=top}
C {lab_pin.sym} 1220 300 0 1 {name=l147 lab=vssa}
T {over half of MCN: more of its charge lands on the top than on vcm, and the rest centres the comparator offset} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MCPD W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l148 lab=top}
C {lab_pin.sym} 1180 400 0 0 {name=l149 lab=smpt}
C {lab_pin.sym} 1220 430 0 1 {name=l150 lab=top}
C {lab_pin.sym} 1220 400 0 1 {name=l151 lab=vdda}
T {half of MCP, takes back its injected charge} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C7[127:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l122 lab=top}
C {lab_pin.sym} 0 480 0 1 {name=l123 lab=bot[7]}
T {128 units, bit 7} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 450 0 0 {name=C6[63:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 420 0 1 {name=l124 lab=top}
C {lab_pin.sym} 150 480 0 1 {name=l125 lab=bot[6]}
T {64 units, bit 6} 180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=C5[31:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 1 {name=l126 lab=top}
C {lab_pin.sym} 300 480 0 1 {name=l127 lab=bot[5]}
T {32 units, bit 5} 330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 450 0 0 {name=C4[15:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 420 0 1 {name=l128 lab=top}
C {lab_pin.sym} 450 480 0 1 {name=l129 lab=bot[4]}
T {16 units, bit 4} 480 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C3[7:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l130 lab=top}
C {lab_pin.sym} 600 480 0 1 {name=l131 lab=bot[3]}
T {8 units, bit 3} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 450 0 0 {name=C2[3:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 420 0 1 {name=l132 lab=top}
C {lab_pin.sym} 750 480 0 1 {name=l133 lab=bot[2]}
T {4 units, bit 2} 780 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=C1[1:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=l134 lab=top}
C {lab_pin.sym} 900 480 0 1 {name=l135 lab=bot[1]}
T {2 units, bit 1} 930 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 450 0 0 {name=C0 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 420 0 1 {name=l136 lab=top}
C {lab_pin.sym} 1050 480 0 1 {name=l137 lab=bot[0]}
T {1 units, bit 0} 1080 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=CD W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l138 lab=top}
C {lab_pin.sym} 1200 480 0 1 {name=l139 lab=botd}
T {dummy LSB unit} 1230 430 0 0 0.2 0.2 {}
C {capa.sym} 1500 100 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 1500 70 0 1 {name=l140 lab=top}
C {lab_pin.sym} 1500 130 0 1 {name=l141 lab=vssa}
T {wire load estimate} 1530 80 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 1500 270 0 1 {name=l142 lab=vin}
C {lab_pin.sym} 1500 330 0 1 {name=l143 lab=vssa}
T {wire load estimate} 1530 280 0 0 0.2 0.2 {}
