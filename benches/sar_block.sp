* SAR DAC and comparator block bench

* supplies, comparator on its own meter
vdda vdda 0 {vdd}
vcmpmeter vdda vdda_cmp 0
vdd_digital vddd 0 {vddd}

* bench references, ideal (pedestal 0.41 V at tt)
.param vped_set=0.41
.param lsb='0.512/256'
vped vped 0 {vped_set}
vrefh vrefh 0 {vped_set + 0.512}
vcm vcm 0 0.8

* input: pedestal plus 100.25 LSB, 1 kOhm source
vin vin_source 0 {vped_set + 100.25*lsb}
rin vin_source vin 1k

* controls through 1 kOhm, 1 ns edges
vsmpt smpt_source 0 pwl(0 {vddd} 400n {vddd} 401n 0)
vtrk trk_source 0 pwl(0 {vddd} 403n {vddd} 404n 0)
vd7 d7_source 0 pwl(0 0 600n 0 601n {vddd} 800n {vddd} 801n 0 1400n 0 1401n {vddd})
vd6 d6_source 0 pwl(0 0 600n 0 601n {vddd} 1200n {vddd} 1201n 0)
vd5 d5_source 0 pwl(0 0 600n 0 601n {vddd} 1200n {vddd} 1201n 0)
vd4 d4_source 0 pwl(0 0 600n 0 601n {vddd} 800n {vddd} 801n 0)
vd3 d3_source 0 pwl(0 0 600n 0 601n {vddd} 800n {vddd} 801n 0)
vd2 d2_source 0 pwl(0 0 600n 0 601n {vddd} 1200n {vddd} 1201n 0)
vd1 d1_source 0 pwl(0 0 600n 0 601n {vddd} 800n {vddd} 801n 0)
vd0 d0_source 0 pwl(0 0 600n 0 601n {vddd} 800n {vddd} 801n 0 1000n 0 1001n {vddd} 1200n {vddd} 1201n 0)
vclk clk_source 0 pwl(0 0 700n 0 701n {vddd} 800n {vddd} 801n 0 900n 0 901n {vddd} 1000n {vddd} 1001n 0
+ 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0)
rsmpt smpt_source smpt 1k
rtrk trk_source trk 1k
rd7 d7_source d7 1k
rd6 d6_source d6 1k
rd5 d5_source d5 1k
rd4 d4_source d4 1k
rd3 d3_source d3 1k
rd2 d2_source d2 1k
rd1 d1_source d1 1k
rd0 d0_source d0 1k
rclk clk_source clk 1k

* block under test
xdac vdda 0 vin top vcm vrefh vped trk smpt d7 d6 d5 d4 d3 d2 d1 d0 sar_dac
xcmp vdda_cmp 0 vcm top clk q sar_comparator

* bench-only load: input stage of a sky130_fd_sc_hd__buf_2
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vddd vddd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* offset copy: a second comparator sees a slow ramp on inn, clocked at 50 MHz
* bench-only: 0.7 pF capacitor stands in for the DAC on inn
vramp ramp_source 0 pwl(0 0.784 1600n 0.816)
rramp ramp_source inn_offset 1k
cdac_offset inn_offset 0 0.7p
vclk_offset clk_offset_source 0 pulse(0 {vddd} 10n 1n 1n 9n 20n)
rclk_offset clk_offset_source clk_offset 1k
xoffset vdda 0 vcm inn_offset clk_offset q_offset sar_comparator
cq_offset q_offset 0 2f

* defined start for both latches
.ic v(q)=0 v(xcmp.qb)={vdd} v(q_offset)={vdd} v(xoffset.qb)=0

.tran 50p 1600n
.save v(top) v(q) v(clk) v(q_offset) v(inn_offset) i(vcmpmeter) i(vdda) v(vdda) v(vped) v(vrefh) v(vin) v(xcmp.outn) v(xcmp.outp) v(xcmp.xn) v(xcmp.xp) v(vcm)

.control
set num_threads=1
run

* input and reference levels
meas tran vdd_level find v(vdda) at=10n
meas tran vped_level find v(vped) at=10n
meas tran vrefh_level find v(vrefh) at=10n
meas tran vin_level find v(vin) at=390n
let half = vdd_level/2

* sampling error on top
meas tran top_opened find v(top) at=402.5n
let injection_mv = 1000*(top_opened - 0.8)

* step per LSB on top
meas tran top_code0 find v(top) at=595n
meas tran top_code255 find v(top) at=695n
let step_lsb_mv = 1000*(top_code255 - top_code0)/255
let attenuation = step_lsb_mv/(1000*(vrefh_level - vped_level)/256)
let sample_error_mv = 1000*(top_code0 - (0.8 - attenuation*(vin_level - vped_level)))

* decisions at codes 100 and 101
meas tran q100 find v(q) at=920n
meas tran q101 find v(q) at=1120n
let keep100 = q100 > half
let keep101 = q101 > half
meas tran delay100 trig v(clk) val=half rise=2 targ v(q) val=half rise=1 td=890n
meas tran delay101 trig v(clk) val=half rise=3 targ v(q) val=half fall=1 td=1090n
let delay100_ns = 1e9*delay100
let delay101_ns = 1e9*delay101
let margin101_mv = 1000*(top_code0 + 101*step_lsb_mv/1000 - 0.8)

* settling after the MSB
meas tran top_code128 find v(top) at=1595n
let settle_error = abs(v(top) - top_code128)
meas tran msb_settled when settle_error=5e-4 fall=last from=1401n to=1595n
let msb_settle_ns = 1e9*(msb_settled - 1400.5e-9)

* offset from the ramp
meas tran offset_flip when v(q_offset)=half fall=1
meas tran inn_flip find v(inn_offset) at=offset_flip
let offset_mv = 1000*(inn_flip - 0.8)

* idle currents
meas tran cmp_idle avg i(vcmpmeter) from=1250n to=1390n
meas tran vdda_idle avg i(vdda) from=1250n to=1390n
let cmp_idle_na = 1e9*cmp_idle
let vdda_idle_ua = -1e6*vdda_idle

echo "injection_mv = $&injection_mv"
echo "sample_error_mv = $&sample_error_mv"
echo "step_lsb_mv = $&step_lsb_mv"
echo "attenuation = $&attenuation"
echo "keep100 = $&keep100"
echo "keep101 = $&keep101"
echo "delay100_ns = $&delay100_ns"
echo "delay101_ns = $&delay101_ns"
echo "msb_settle_ns = $&msb_settle_ns"
echo "offset_mv = $&offset_mv"
echo "cmp_idle_na = $&cmp_idle_na"
echo "vdda_idle_ua = $&vdda_idle_ua"
.endc
.end
