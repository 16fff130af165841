olepad CSA loop gain in hold with the pad model

* The loop closes inside the cell (the input gates and the feedback units share in), so it
* is not broken. A current into in gives out/iin = -(1/sCf) T/(1+T) for the loop gain T.
* The ratio is scaled by a reference capacitor to remove the 1/s, and by its value at
* 1 kHz, where T is large, to remove Cf. Then T = H/(1-H).

vdda vdda 0 {vdd}
vssa vssa 0 0

* bias current into ib, bench only: the bias cell's 1 uA CSA branch
iib ib vssa 1u
cib ib vssa 1p

xcsa vdda vssa ib in out rst soft g0 g1 g2 vssa csa

* hold state, gain code 7, controls through 1 kOhm, bench only
vrst rst_source 0 0
rrst rst_source rst 1k
vsoft soft_source 0 0
rsoft soft_source soft 1k
vg0 g0_source 0 {vdd}
rg0 g0_source g0 1k
vg1 g1_source 0 {vdd}
rg1 g1_source g1 1k
vg2 g2_source 0 {vdd}
rg2 g2_source g2 1k

* pad model, bench only
cpad in vssa 1p
ileak in vssa 80f

* SAR DAC bottom plates tracking out and the disc input, bench only
rdac out dac 500
cdac dac vssa 0.68p
cdisc out vssa 20f

* bias aid, bench only: a noiseless DC path from out to in
laid out in 1e9

* test current into in and the reference capacitor, bench only
iinj 0 in dc 0 ac 1
iref 0 ref dc 0 ac 1
cref ref 0 1p
rref ref 0 1e15

.control
op
print v(in) v(out)
ac dec 40 100 1g
let ratio = -v(out) / v(ref)
let ratio_re = real(ratio)
meas ac scale find ratio_re at=1e3
let h = ratio / scale
let t = h / (1 - h)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac crossing when t_db=0 fall=1
meas ac phase find t_deg at=crossing
* the continuous phase may start a turn away where T is large and real
let pm_hold_deg = 180 + phase - 360 * floor((phase + 180) / 360)
let ugf_hold_mhz = crossing / 1e6
let cf_ff = 1e3 / scale
print pm_hold_deg ugf_hold_mhz cf_ff
.endc
.end
