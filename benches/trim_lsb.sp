olepad trim_lsb: discriminator trip points at every trim code

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vbase=0.45
.param rate=10e3
.param span=0.13
.param tstart=2u
.param b0=0 b1=0 b2=0 b3=0 b4=0

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* Stand-ins for the bias cell (bench only): 1 uA sinks
Iibd ibd 0 1u
Iibt ibt 0 1u

* Stand-in for the CSA output at its tt hold baseline (bench only)
Vcsa csa 0 {vbase}
Rcsa csa inp 10k

* Threshold ramp from 60 mV above the baseline
Vthr vthr_src 0 PWL(0 {vbase+0.06} {tstart} {vbase+0.06} {tstart+span/rate} {vbase+0.06-span})
Rthr vthr_src vthr 1k

* Enable, then arm after the bias settles
Ven en_src 0 PWL(0 0 100n 0 101n {vddd})
Ren en_src en 1k
Varm arm_src 0 PWL(0 0 1u 0 1.001u {vddd})
Rarm arm_src arm 1k

* Trim code
Vt0 t0_src 0 {b0*vddd}
Rt0 t0_src t0 1k
Vt1 t1_src 0 {b1*vddd}
Rt1 t1_src t1 1k
Vt2 t2_src 0 {b2*vddd}
Rt2 t2_src t2 1k
Vt3 t3_src 0 {b3*vddd}
Rt3 t3_src t3 1k
Vt4 t4_src 0 {b4*vddd}
Rt4 t4_src t4 1k

* Discriminator, trim DAC and the hit buffer
Xdisc vdda vssa ibd en arm inp vthr tp tn hit disc
Xtrim vdda vssa ibt en t0 t1 t2 t3 t4 tp tn trim_dac
Xbuf hit vssa vssa vddd vddd hit_buf sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(vthr) v(hit)

* Ramp every code
let code = 0
while code < 32
  let bit = code % 2
  alterparam b0 = $&bit
  let bit = floor(code / 2) % 2
  alterparam b1 = $&bit
  let bit = floor(code / 4) % 2
  alterparam b2 = $&bit
  let bit = floor(code / 8) % 2
  alterparam b3 = $&bit
  let bit = floor(code / 16) % 2
  alterparam b4 = $&bit
  reset
  tran 10n 15u 0 10n
  set file = "trip_{$&code}.txt"
  wrdata $file v(inp) v(vthr) v(hit)
  let code = code + 1
end

* Repeat mid code at twice the rate
alterparam rate = 20e3
reset
tran 10n 9u 0 10n
wrdata trip_16_fast.txt v(inp) v(vthr) v(hit)
.endc
.end
