* poly resistor models shaped as the kit's
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 t1 reshead r = {100}
rbody t1 t2 resbody r = {2e6*(1+0.1*abs(v(t1,t2)))}
rend2 t2 r1 reshead r = {100}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_high_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_high_po_0p69

.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
rbody r0 r1 rbody_model w = 1 l = 1
.model rbody_model r rsh = 300 tc1 = 1e-3 tnom = 30
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po_bad l=l w=1.41 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p41

.subckt sky130_fd_pr__res_xhigh_po_bad r0 r1 sub mult=1
rbody r0 r1 badbody r = {2e6*(1+0.1*abs(v(r0,r1)))}
.model badbody r tc2 = 2.7e-6
.ends sky130_fd_pr__res_xhigh_po_bad
