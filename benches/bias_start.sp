bias_start: bias start-up from a supply ramp
* ----------------------------------------------------------------------------
* bias_start.sp   bias start-up, currents and reference ratios
* ----------------------------------------------------------------------------

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

xdut vdd vss ibias1 ibias2 vcmi vocm bias

* ----------------------------------------------------------------------------
* Integrator bias inputs
* ----------------------------------------------------------------------------

vm1 d1 ibias1 0
vm2 d2 ibias2 0
xd1 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xd2 d2 d2 vdd vdd sg13_lv_pmos w=5u l=1u ng=1

* ----------------------------------------------------------------------------
* Switched-capacitor loads
* ----------------------------------------------------------------------------

vp1  p1s  0 pulse(0 {vdd} 11.5n 1n 1n 488n 1u)
vp2d p2ds 0 pulse(0 {vdd} 511.5n 1n 1n 491n 1u)
rp1  p1s  p1  100
rp2d p2ds p2d 100

* Cs1 input plates: X = 0.3 V in p1, vcmi in p2
vxp xp 0 0.4
vxn xn 0 0.1
xcs1p cs1p vss cap_cmim w=63.2u l=63.2u m=1
xcs1n cs1n vss cap_cmim w=63.2u l=63.2u m=1
xs1p cs1p p1  xp   vss sg13_lv_nmos w=4u l=0.3u ng=1
xs1n cs1n p1  xn   vss sg13_lv_nmos w=4u l=0.3u ng=1
xs2p cs1p p2d vcmi vss sg13_lv_nmos w=4u l=0.3u ng=1
xs2n cs1n p2d vcmi vss sg13_lv_nmos w=4u l=0.3u ng=1

* Cs2 input plates: x1 = 0.24 V in p1, vocm in p2
bx1p x1p 0 v={0.42*vdd + 0.12}
bx1n x1n 0 v={0.42*vdd - 0.12}
xcs2p cs2p vss cap_cmim w=25.77u l=25.77u m=1
xcs2n cs2n vss cap_cmim w=25.77u l=25.77u m=1
xs3p cs2p p1  x1p  vss sg13_lv_nmos w=2u l=1u ng=1
xs3n cs2n p1  x1n  vss sg13_lv_nmos w=2u l=1u ng=1
xs4p cs2p p2d vocm vss sg13_lv_nmos w=2u l=1u ng=1
xs4n cs2n p2d vocm vss sg13_lv_nmos w=2u l=1u ng=1

.tran 20n 60u

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------------

meas tran i1 avg i(vm1) from=55u to=60u
meas tran i2 avg i(vm2) from=55u to=60u
meas tran vcmi_avg avg v(vcmi) from=55u to=60u
meas tran vocm_avg avg v(vocm) from=55u to=60u
meas tran vdd_avg avg v(vdd) from=55u to=60u
meas tran idd avg i(vdd) from=55u to=60u

* ----------------------------------------------------------------------------
* Start-up time
* ----------------------------------------------------------------------------

* ibias1 mirrors the reference current, so its 90% crossing stands for it.
let threshold = 0.9*i1
let t90 = 1
meas tran t90 when i(vm1)=$&threshold rise=1

let t_us = t90*1e6
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let vcmi_ratio = vcmi_avg/vdd_avg
let vocm_ratio = vocm_avg/vdd_avg
let idd_ua = -idd*1e6
print t_us i1_ua i2_ua vcmi_ratio vocm_ratio idd_ua
.endc
.end
