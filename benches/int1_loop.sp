int1_loop   first integrator loop gain and phase margins
* ----------------------------------------------------------------------------
* int1_loop.sp   first integrator loop gain and phase margins
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clock phases and references
* ----------------------------------------------------------------------------

vp1   p1s   0 pulse(0 {vdd} 12n  1n 1n 488n 1u)
vp1d  p1ds  0 pulse(0 {vdd} 14n  1n 1n 489n 1u)
vp2   p2s   0 pulse(0 {vdd} 512n 1n 1n 488n 1u)
vp2d  p2ds  0 pulse(0 {vdd} 512n 1n 1n 491n 1u)
vrst  rsts  0 pulse({vdd} 0 4.506u 1n 1n 1 2)
rp1   p1s   p1   100
rp1d  p1ds  p1d  100
rp2   p2s   p2   100
rp2d  p2ds  p2d  100
rrst  rsts  rst  100

* x1 is preset to 0 (cycles 4-19), +0.24 V (20-29) and -0.24 V (30-41)
vp1x  p1xs  0 pwl(0 0 0.014u 0 0.015u {vdd} 0.504u {vdd} 0.505u 0 1.014u 0
+                1.015u {vdd} 1.504u {vdd} 1.505u 0 2.014u 0 2.015u {vdd} 2.504u {vdd}
+                2.505u 0 3.014u 0 3.015u {vdd} 3.504u {vdd} 3.505u 0 4.014u 0
+                4.015u {vdd} 4.504u {vdd} 4.505u 0 5.014u 0 5.015u {vdd} 5.504u {vdd}
+                5.505u 0 6.014u 0 6.015u {vdd} 6.504u {vdd} 6.505u 0 7.014u 0
+                7.015u {vdd} 7.504u {vdd} 7.505u 0 8.014u 0 8.015u {vdd} 8.504u {vdd}
+                8.505u 0 9.014u 0 9.015u {vdd} 9.504u {vdd} 9.505u 0 10.014u 0
+                10.015u {vdd} 10.504u {vdd} 10.505u 0 11.014u 0 11.015u {vdd} 11.504u {vdd}
+                11.505u 0 12.014u 0 12.015u {vdd} 12.504u {vdd} 12.505u 0 13.014u 0
+                13.015u {vdd} 13.504u {vdd} 13.505u 0 14.014u 0 14.015u {vdd} 14.504u {vdd}
+                14.505u 0 15.014u 0 15.015u {vdd} 15.504u {vdd} 15.505u 0 16.014u 0
+                16.015u {vdd} 16.504u {vdd} 16.505u 0 17.014u 0 17.015u {vdd} 17.504u {vdd}
+                17.505u 0 18.014u 0 18.015u {vdd} 18.504u {vdd} 18.505u 0 19.014u 0
+                19.015u {vdd} 19.504u {vdd} 19.505u 0 20.014u 0 20.015u {vdd} 20.504u {vdd}
+                20.505u 0 21.014u 0 21.015u {vdd} 21.504u {vdd} 21.505u 0 22.014u 0
+                22.015u {vdd} 22.504u {vdd} 22.505u 0 23.014u 0 23.015u {vdd} 23.504u {vdd}
+                23.505u 0 24.014u 0 24.015u {vdd} 24.504u {vdd} 24.505u 0 25.014u 0
+                25.015u {vdd} 25.504u {vdd} 25.505u 0 26.014u 0 26.015u {vdd} 26.504u {vdd}
+                26.505u 0 27.014u 0 27.015u {vdd} 27.504u {vdd} 27.505u 0 28.014u 0
+                28.015u {vdd} 28.504u {vdd} 28.505u 0 29.014u 0 29.015u {vdd} 29.504u {vdd}
+                29.505u 0 34.014u 0 34.015u {vdd} 34.504u {vdd} 34.505u 0 35.014u 0
+                35.015u {vdd} 35.504u {vdd} 35.505u 0 36.014u 0 36.015u {vdd} 36.504u {vdd}
+                36.505u 0 37.014u 0 37.015u {vdd} 37.504u {vdd} 37.505u 0 38.014u 0
+                38.015u {vdd} 38.504u {vdd} 38.505u 0 39.014u 0 39.015u {vdd} 39.504u {vdd}
+                39.505u 0 40.014u 0 40.015u {vdd} 40.504u {vdd} 40.505u 0 41.014u 0
+                41.015u {vdd} 41.504u {vdd} 41.505u 0)
vp1y  p1ys  0 pwl(0 0 30.014u 0 30.015u {vdd} 30.504u {vdd} 30.505u 0 31.014u 0
+                31.015u {vdd} 31.504u {vdd} 31.505u 0 32.014u 0 32.015u {vdd} 32.504u {vdd}
+                32.505u 0 33.014u 0 33.015u {vdd} 33.504u {vdd} 33.505u 0)
rp1x  p1xs  p1x  100
rp1y  p1ys  p1y  100

* Start hints for the floating Cs1 plates and the outputs. An .ic or a .nodeset
* on the sum nodes fights the rst switches to vcmi and stops the first time step.
.nodeset v(xdut.tp)={0.21*vdd} v(xdut.tn)={0.21*vdd} v(op)={0.42*vdd} v(on)={0.42*vdd}
+        v(fp)={0.42*vdd} v(fn)={0.42*vdd}

vcmi  vcmis 0 {0.21*vdd}
vocm  vocms 0 {0.42*vdd}
rcmi  vcmis vcmi 100
rocm  vocms vocm 100
iref  ibias 0 10u

* ----------------------------------------------------------------------------
* Inputs, X = 0.3 V in cycles 20 and 21 only, Y = 0.3 V
* ----------------------------------------------------------------------------

vxp   xps   0 pwl(0 0.25 20u 0.25 20.001u 0.40 22u 0.40 22.001u 0.25)
vxn   xns   0 pwl(0 0.25 20u 0.25 20.001u 0.10 22u 0.10 22.001u 0.25)
vyp   yps   0 0.40
vyn   yns   0 0.10
rxp   xps   xp   10k
rxn   xns   xn   10k
ryp   yps   yp   10k
ryn   yns   yn   10k

* ----------------------------------------------------------------------------
* Integrator, Tian probe between op/on and fp/fn
* ----------------------------------------------------------------------------

xdut vdd 0 xp xn yp yn p1 p1d p1x p1y p2 p2d rst vcmi vocm ibias op on fp fn integrator1

vprobep fp op dc 0 ac 0
vproben fn on dc 0 ac 0
iprobep 0  fp dc 0 ac 0
iproben 0  fn dc 0 ac 0

* integrator2 Cs2, 1 pF a side, sampling x1 in p1
xs2ap op   p1d l2ap 0 sg13_lv_nmos w=2u l=0.5u
xs2an on   p1d l2an 0 sg13_lv_nmos w=2u l=0.5u
xc2p  l2tp l2ap cap_cmim w=25.8u l=25.8u
xc2n  l2tn l2an cap_cmim w=25.8u l=25.8u
xs2tp l2tp p1   vcmi 0 sg13_lv_nmos w=2u l=0.5u
xs2tn l2tn p1   vcmi 0 sg13_lv_nmos w=2u l=0.5u
xs2rp l2ap p2d  vocm 0 sg13_lv_nmos w=2u l=0.5u
xs2rn l2an p2d  vocm 0 sg13_lv_nmos w=2u l=0.5u
xs2vp l2tp p2   vcmi 0 sg13_lv_nmos w=2u l=0.5u
xs2vn l2tn p2   vcmi 0 sg13_lv_nmos w=2u l=0.5u

* ffsum Cf1, 0.25 pF a side, on x1 in p2
xf1ap op   p2d lftp 0 sg13_lv_nmos w=1u l=0.5u
xf1an on   p2d lftn 0 sg13_lv_nmos w=1u l=0.5u
xf1rp lftp p1   vocm 0 sg13_lv_nmos w=1u l=0.5u
xf1rn lftn p1   vocm 0 sg13_lv_nmos w=1u l=0.5u
xcf1p lftp lsp  cap_cmim w=12.9u l=12.9u
xcf1n lftn lsn  cap_cmim w=12.9u l=12.9u
xf1sp lsp  p1   vcmi 0 sg13_lv_nmos w=1u l=0.5u
xf1sn lsn  p1   vcmi 0 sg13_lv_nmos w=1u l=0.5u
cf2p  lsp  vcmi 250f
cf2n  lsn  vcmi 250f

* ----------------------------------------------------------------------------
* Hold elements, open in the transient and at loop frequencies
* ----------------------------------------------------------------------------

* Each held node gets 1e18 H to a source, which keeps the LC resonances
* with the node capacitances well below 1 Hz. The series resistor is 1e15 ohm in
* the transient and 1 ohm for the small-signal runs. The outputs are held too,
* so a microvolt error on the held inputs can't rail the bias point.

lhold_sump xdut.sump  hl_sump 1e18
rhold_sump hl_sump hs_sump 1e15
vhold_sump hs_sump 0 dc 0
lhold_sumn xdut.sumn  hl_sumn 1e18
rhold_sumn hl_sumn hs_sumn 1e15
vhold_sumn hs_sumn 0 dc 0
lhold_cmc  xdut.cmc   hl_cmc  1e18
rhold_cmc  hl_cmc  hs_cmc  1e15
vhold_cmc  hs_cmc  0 dc 0
lhold_op   op         hl_op   1e18
rhold_op   hl_op   hs_op   1e15
vhold_op   hs_op   0 dc 0
lhold_on   on         hl_on   1e18
rhold_on   hl_on   hs_on   1e15
vhold_on   hs_on   0 dc 0
lhold_lsp  lsp        hl_lsp  1e18
rhold_lsp  hl_lsp  hs_lsp  1e15
vhold_lsp  hs_lsp  0 dc 0
lhold_lsn  lsn        hl_lsn  1e18
rhold_lsn  hl_lsn  hs_lsn  1e15
vhold_lsn  hs_lsn  0 dc 0

.control

* periodic steady state at the three presets
save v(op) v(on) v(fp) v(fn) v(xdut.sump) v(xdut.sumn) v(xdut.cmc) v(lsp) v(lsn) v(vdd) v(vcmi) v(vocm) i(vprobep) i(vproben)
tran 2n 42u 0 2n
meas tran vdd_v  find v(vdd)  at=1u
meas tran vcmi_v find v(vcmi) at=1u
meas tran vocm_v find v(vocm) at=1u
set vdd_v = $&vdd_v
set vcmi_v = $&vcmi_v
set vocm_v = $&vocm_v

meas tran sump_z1 find v(xdut.sump) at=19.49u
set sump_z1 = $&sump_z1
meas tran sumn_z1 find v(xdut.sumn) at=19.49u
set sumn_z1 = $&sumn_z1
meas tran cmc_z1 find v(xdut.cmc) at=19.49u
set cmc_z1 = $&cmc_z1
meas tran op_z1 find v(op) at=19.49u
set op_z1 = $&op_z1
meas tran on_z1 find v(on) at=19.49u
set on_z1 = $&on_z1
meas tran lsp_z1 find v(lsp) at=19.49u
set lsp_z1 = $&lsp_z1
meas tran lsn_z1 find v(lsn) at=19.49u
set lsn_z1 = $&lsn_z1
meas tran sump_z2 find v(xdut.sump) at=19.99u
set sump_z2 = $&sump_z2
meas tran sumn_z2 find v(xdut.sumn) at=19.99u
set sumn_z2 = $&sumn_z2
meas tran cmc_z2 find v(xdut.cmc) at=19.99u
set cmc_z2 = $&cmc_z2
meas tran op_z2 find v(op) at=19.99u
set op_z2 = $&op_z2
meas tran on_z2 find v(on) at=19.99u
set on_z2 = $&on_z2
meas tran lsp_z2 find v(lsp) at=19.99u
set lsp_z2 = $&lsp_z2
meas tran lsn_z2 find v(lsn) at=19.99u
set lsn_z2 = $&lsn_z2
meas tran sump_p2 find v(xdut.sump) at=29.99u
set sump_p2 = $&sump_p2
meas tran sumn_p2 find v(xdut.sumn) at=29.99u
set sumn_p2 = $&sumn_p2
meas tran cmc_p2 find v(xdut.cmc) at=29.99u
set cmc_p2 = $&cmc_p2
meas tran op_p2 find v(op) at=29.99u
set op_p2 = $&op_p2
meas tran on_p2 find v(on) at=29.99u
set on_p2 = $&on_p2
meas tran lsp_p2 find v(lsp) at=29.99u
set lsp_p2 = $&lsp_p2
meas tran lsn_p2 find v(lsn) at=29.99u
set lsn_p2 = $&lsn_p2
meas tran sump_n2 find v(xdut.sump) at=41.99u
set sump_n2 = $&sump_n2
meas tran sumn_n2 find v(xdut.sumn) at=41.99u
set sumn_n2 = $&sumn_n2
meas tran cmc_n2 find v(xdut.cmc) at=41.99u
set cmc_n2 = $&cmc_n2
meas tran op_n2 find v(op) at=41.99u
set op_n2 = $&op_n2
meas tran on_n2 find v(on) at=41.99u
set on_n2 = $&on_n2
meas tran lsp_n2 find v(lsp) at=41.99u
set lsp_n2 = $&lsp_n2
meas tran lsn_n2 find v(lsn) at=41.99u
set lsn_n2 = $&lsn_n2

set good = 0
set gain_db = 1000
set pm_deg = 1000
set cmfb_pm_deg = 1000
set out_cm_err_mv = 0
set in_cm_err_mv = 0
set hold_err_mv = 0

* static phases, no reset, holds closed
alter @vrst[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1y[pwl] = [ 0 0 1 0 ]
foreach n sump sumn cmc op on lsp lsn
  alter rhold_$n = 1
end

* p1 configuration, x1 = 0
alter @vp1[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp1x[pwl] = [ 0 $vdd_v 1 $vdd_v ]
alter @vp2[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter vhold_sump dc = $sump_z1
alter vhold_sumn dc = $sumn_z1
alter vhold_cmc dc = $cmc_z1
alter vhold_op dc = $op_z1
alter vhold_on dc = $on_z1
alter vhold_lsp dc = $lsp_z1
alter vhold_lsn dc = $lsn_z1
op
let out_cm = ((v(op) + v(on)) / 2 - $vocm_v) * 1000
let in_cm = ((v(xdut.sump) + v(xdut.sumn)) / 2 - $vcmi_v) * 1000
if abs(out_cm) > abs($out_cm_err_mv)
  set out_cm_err_mv = $&out_cm
end
if abs(in_cm) > abs($in_cm_err_mv)
  set in_cm_err_mv = $&in_cm
end
let err = abs(v(xdut.sump) - $sump_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.sumn) - $sumn_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.cmc) - $cmc_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(op) - $op_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(on) - $on_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsp) - $lsp_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsn) - $lsn_z1) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1 1g
let vv = (ac1.v(fp) - ac1.v(fn)) / 2
let iv = (ac1.i(vprobep) - ac1.i(vproben)) / 2
let vi = (v(fp) - v(fn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo dm_z1: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if pm < $pm_deg
  set pm_deg = $&pm
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 20 1 1g
let vv = (ac3.v(fp) + ac3.v(fn)) / 2
let iv = (ac3.i(vprobep) + ac3.i(vproben)) / 2
let vi = (v(fp) + v(fn)) / 2
let ii = (i(vprobep) + i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo cm_z1: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if pm < $cmfb_pm_deg
  set cmfb_pm_deg = $&pm
end

* p2 configuration, x1 = 0
alter @vp1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1x[pwl] = [ 0 0 1 0 ]
alter @vp2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter vhold_sump dc = $sump_z2
alter vhold_sumn dc = $sumn_z2
alter vhold_cmc dc = $cmc_z2
alter vhold_op dc = $op_z2
alter vhold_on dc = $on_z2
alter vhold_lsp dc = $lsp_z2
alter vhold_lsn dc = $lsn_z2
op
let out_cm = ((v(op) + v(on)) / 2 - $vocm_v) * 1000
let in_cm = ((v(xdut.sump) + v(xdut.sumn)) / 2 - $vcmi_v) * 1000
if abs(out_cm) > abs($out_cm_err_mv)
  set out_cm_err_mv = $&out_cm
end
if abs(in_cm) > abs($in_cm_err_mv)
  set in_cm_err_mv = $&in_cm
end
let err = abs(v(xdut.sump) - $sump_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.sumn) - $sumn_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.cmc) - $cmc_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(op) - $op_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(on) - $on_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsp) - $lsp_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsn) - $lsn_z2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1 1g
let vv = (ac5.v(fp) - ac5.v(fn)) / 2
let iv = (ac5.i(vprobep) - ac5.i(vproben)) / 2
let vi = (v(fp) - v(fn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo dm_z2: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if dc_db < $gain_db
  set gain_db = $&dc_db
end
if pm < $pm_deg
  set pm_deg = $&pm
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 20 1 1g
let vv = (ac7.v(fp) + ac7.v(fn)) / 2
let iv = (ac7.i(vprobep) + ac7.i(vproben)) / 2
let vi = (v(fp) + v(fn)) / 2
let ii = (i(vprobep) + i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo cm_z2: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if pm < $cmfb_pm_deg
  set cmfb_pm_deg = $&pm
end

* p2 configuration, x1 = +0.24 V
alter @vp1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1x[pwl] = [ 0 0 1 0 ]
alter @vp2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter vhold_sump dc = $sump_p2
alter vhold_sumn dc = $sumn_p2
alter vhold_cmc dc = $cmc_p2
alter vhold_op dc = $op_p2
alter vhold_on dc = $on_p2
alter vhold_lsp dc = $lsp_p2
alter vhold_lsn dc = $lsn_p2
op
let out_cm = ((v(op) + v(on)) / 2 - $vocm_v) * 1000
let in_cm = ((v(xdut.sump) + v(xdut.sumn)) / 2 - $vcmi_v) * 1000
if abs(out_cm) > abs($out_cm_err_mv)
  set out_cm_err_mv = $&out_cm
end
if abs(in_cm) > abs($in_cm_err_mv)
  set in_cm_err_mv = $&in_cm
end
let err = abs(v(xdut.sump) - $sump_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.sumn) - $sumn_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.cmc) - $cmc_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(op) - $op_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(on) - $on_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsp) - $lsp_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsn) - $lsn_p2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1 1g
let vv = (ac9.v(fp) - ac9.v(fn)) / 2
let iv = (ac9.i(vprobep) - ac9.i(vproben)) / 2
let vi = (v(fp) - v(fn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo dm_p2: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if dc_db < $gain_db
  set gain_db = $&dc_db
end

* p2 configuration, x1 = -0.24 V
alter @vp1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1x[pwl] = [ 0 0 1 0 ]
alter @vp2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter vhold_sump dc = $sump_n2
alter vhold_sumn dc = $sumn_n2
alter vhold_cmc dc = $cmc_n2
alter vhold_op dc = $op_n2
alter vhold_on dc = $on_n2
alter vhold_lsp dc = $lsp_n2
alter vhold_lsn dc = $lsn_n2
op
let out_cm = ((v(op) + v(on)) / 2 - $vocm_v) * 1000
let in_cm = ((v(xdut.sump) + v(xdut.sumn)) / 2 - $vcmi_v) * 1000
if abs(out_cm) > abs($out_cm_err_mv)
  set out_cm_err_mv = $&out_cm
end
if abs(in_cm) > abs($in_cm_err_mv)
  set in_cm_err_mv = $&in_cm
end
let err = abs(v(xdut.sump) - $sump_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.sumn) - $sumn_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(xdut.cmc) - $cmc_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(op) - $op_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(on) - $on_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsp) - $lsp_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
let err = abs(v(lsn) - $lsn_n2) * 1000
if err > $hold_err_mv
  set hold_err_mv = $&err
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
alter iprobep acmag=0
alter iproben acmag=0
ac dec 20 1 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1 1g
let vv = (ac11.v(fp) - ac11.v(fn)) / 2
let iv = (ac11.i(vprobep) - ac11.i(vproben)) / 2
let vi = (v(fp) - v(fn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vproben acphase=0
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* gain is the plateau below 10 kHz
let dc_db = -1e31
meas ac dc_db max loop_db from=1 to=10k
if dc_db > -1e30
  let good = $good + 1
  set good = $&good
end
let f_unity = -1e31
meas ac f_unity when loop_db=0 cross=last
if f_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let ph_unity = -1e31
meas ac ph_unity find loop_ph when loop_db=0 cross=last
if ph_unity > -1e30
  let good = $good + 1
  set good = $&good
end
let pm = 180 + ph_unity
echo dm_n2: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
if dc_db < $gain_db
  set gain_db = $&dc_db
end

* A measure that failed, or gave no number, leaves good short of its
* count, and every figure is then printed as a failure.
if $good < 18
  set gain_db = -999
  set pm_deg = -999
  set cmfb_pm_deg = -999
  set out_cm_err_mv = 999
  set in_cm_err_mv = 999
  set hold_err_mv = 999
end
echo measures done: $good of 18

* figures
echo gain_db = $gain_db
echo pm_deg = $pm_deg
echo cmfb_pm_deg = $cmfb_pm_deg
echo out_cm_err_mv = $out_cm_err_mv
echo in_cm_err_mv = $in_cm_err_mv
echo hold_err_mv = $hold_err_mv
.endc

.end
