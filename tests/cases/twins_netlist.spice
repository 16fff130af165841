* poly resistors inside and outside a cell
.subckt filter vdda vssa ib ibf
XRIB ibf ib vssa sky130_fd_pr__res_xhigh_po_0p35 L=300 mult=1
+ m=1
XMCIB vdda ibf vdda vdda sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1
XRH a b vssa sky130_fd_pr__res_high_po_0p69 l=20
.ends
X21 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p35 l=159.7
X22 n1 n2 0 sky130_fd_pr__res_generic_po l=1 w=1
