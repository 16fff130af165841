olepad disc step latency at 20 mV overdrive

.param vthr=0.5 overdrive=20m tstep=300n
.param vdd=1.8 vddd=1.8

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Bench only: the bias cell's 1 uA disc current, sunk from ib
iib ib 0 1u

* Bench only: enable and arm held high through 100 Ohm
ven en_source 0 {vddd}
ren en_source en 100
varm arm_source 0 {vddd}
rarm arm_source arm 100

* Bench only: threshold and a 1 ns input step across it, each through 1 kOhm
vvthr vthr_source 0 {vthr}
rvthr vthr_source vthr 1k
vinp inp_source 0 pwl(0 {vthr-overdrive} {tstep} {vthr-overdrive} {tstep+1n} {vthr+overdrive})
rinp inp_source inp 1k

xdisc vdda 0 ib en arm inp vthr tp tn hit_raw disc

* Hit load: the kit buffer that drives the logic's bridge, and the bridge input (bench only)
xbuf hit_raw 0 0 vddd vddd hit sky130_fd_sc_hd__buf_2
chit hit 0 1f

.tran 0.1n 600n 0 0.5n
.meas tran latency_s trig v(inp) val={vthr} rise=1 targ v(hit) val={vddd/2} rise=1
.meas tran latency_ns param='latency_s*1e9'
.meas tran tp_v find v(tp) at={tstep}
.meas tran tn_v find v(tn) at={tstep}
.end
