olepad CSA loop gain by two-port injection, reset steps and hold

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
iiref vdda iref 1u

* cells under test
xbias vdda vssa iref ib_csa ib_disc ib_trim bias
xcsa vdda vssa ib_csa in out rst soft g0 g1 g2 csa

* disc and trim DAC bias diodes, bench stand-ins
vdisc ib_disc 0 0.9
vtrim ib_trim 0 0.9

* pad model, bench only
cpad in vssa 1p
ileak in vssa 80f

* stand-in for the SAR DAC (0.68 pF of cap_mim_m3_1 to vcm) and the disc gate
xdac0 vcm out sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07 mult=1
xdac1 vcm out sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07 mult=1
xdac2 vcm out sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07 mult=1
xdac3 vcm out sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07 mult=1
cdisc out vssa 10f
vvcm vcm 0 0.8

* controls through 1 kOhm, start in reset, gain code 2
vrst rst_s 0 dc {vddd} pulse({vddd} 0 1u 1n 1n 10 20)
rrst rst_s rst 1k
vsoft soft_s 0 dc {vddd} pulse({vddd} 0 1.1u 1n 1n 10 20)
rsoft soft_s soft 1k
vg0 g0_s 0 0
rg0 g0_s g0 1k
vg1 g1_s 0 {vddd}
rg1 g1_s g1 1k
vg2 g2_s 0 0
rg2 g2_s g2 1k

* bias aid for hold, bench only: a noiseless DC path from out to in
laid out in 1e9

* injection sources for the two-port loop gain
iinj_in vssa in dc 0 ac 0
iinj_out vssa out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save in out

* find the reset point and the hold baseline
tran 1n 1.6u
meas tran vin_reset find v(in) at=0.95u
meas tran vout_base find v(out) at=1.6u
print vin_reset vout_base

* run both injections in one state
* keep both reset switches closed

op
print v(in) v(out)
alter @iinj_in[acmag] = 1
alter @iinj_out[acmag] = 0
ac dec 20 1k 10g
alter @iinj_in[acmag] = 0
alter @iinj_out[acmag] = 1
ac dec 20 1k 10g
let z11_re = real(ac1.v(in))
let z11_im = imag(ac1.v(in))
let z21_re = real(ac1.v(out))
let z21_im = imag(ac1.v(out))
let z12_re = real(ac2.v(in))
let z12_im = imag(ac2.v(in))
let z22_re = real(ac2.v(out))
let z22_im = imag(ac2.v(out))
wrdata loop_wide.txt z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im
.endc
.end
