trim DAC step linearity, codes 0 to 31

* bench only: supply, 1 uA bias sink in place of the bias cell's ib_trim copy
vdda vdda 0 {vdd}
ibias ib 0 1u

* bench only: enable and code bits through 1 kOhm, the bits decoded from one swept code
ven en_source 0 {vdd}
ren en_source en 1k
vcode code 0 0
bt0 t0_source 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2))
bt1 t1_source 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bt2 t2_source 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
bt3 t3_source 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
bt4 t4_source 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k

* bench only: tp and tn held at the disc's first-stage diode voltage (0.61 V at ff_hot,
* 0.67 V at tt, 0.70 V at ss_cold), the highest taken for the least headroom
vtp tp 0 0.70
vtn tn 0 0.70

xdut vdda 0 ib en t0 t1 t2 t3 t4 tp tn trim_dac

.control
dc vcode 0 31 1
let difference = i(vtp) - i(vtn)
let step = difference[1,31] - difference[0,30]
let lsb = (difference[31] - difference[0]) / 31
let dnl = step / lsb - 1
let worst = vecmax(abs(dnl))
let lsb_na = lsb * 1e9
let full_scale_na = (difference[31] - difference[0]) * 1e9
let smallest_step = vecmin(step) / lsb
echo "dnl_lsb = $&worst"
echo "lsb_na = $&lsb_na"
echo "full_scale_na = $&full_scale_na"
echo "min_step_lsb = $&smallest_step"
.endc

.end
