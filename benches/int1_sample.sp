int1_sample   ratio of sampled X and Y charges
* ----------------------------------------------------------------------------
* int1_sample.sp   ratio of sampled X and Y charges
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clock phases and references
* ----------------------------------------------------------------------------

vp1   p1s   0 pulse(0 {vdd} 12n  1n 1n 488n 1u)
vp1d  p1ds  0 pulse(0 {vdd} 14n  1n 1n 489n 1u)
vp2   p2s   0 pulse(0 {vdd} 512n 1n 1n 488n 1u)
vp2d  p2ds  0 pulse(0 {vdd} 512n 1n 1n 491n 1u)
rp1   p1s   p1   100
rp1d  p1ds  p1d  100
rp2   p2s   p2   100
rp2d  p2ds  p2d  100

* X in cycles 5 and 7, -Y in cycles 6 and 8
vp1x  p1xs  0 pwl(0 0 4.014u 0 4.015u {vdd} 4.504u {vdd} 4.505u 0 5.014u 0
+                5.015u {vdd} 5.504u {vdd} 5.505u 0 7.014u 0 7.015u {vdd} 7.504u {vdd}
+                7.505u 0)
vp1y  p1ys  0 pwl(0 0 6.014u 0 6.015u {vdd} 6.504u {vdd} 6.505u 0 8.014u 0
+                8.015u {vdd} 8.504u {vdd} 8.505u 0)
rp1x  p1xs  p1x  100
rp1y  p1ys  p1y  100

vrst  rsts  0 pwl(0 {vdd} 4.506u {vdd} 4.507u 0)
rrst  rsts  rst  100

vcmi  vcmis 0 {0.21*vdd}
vocm  vocms 0 {0.42*vdd}
rcmi  vcmis vcmi 100
rocm  vocms vocm 100
iref  ibias 0 10u

* ----------------------------------------------------------------------------
* X = 0.3 V and Y = 0.1 V, swapped at 7 us
* ----------------------------------------------------------------------------

vxp   xps   0 pwl(0 0.25 4.9u 0.25 4.901u 0.40 7u 0.40 7.001u 0.30)
vxn   xns   0 pwl(0 0.25 4.9u 0.25 4.901u 0.10 7u 0.10 7.001u 0.20)
vyp   yps   0 pwl(0 0.30 7u 0.30 7.001u 0.40)
vyn   yns   0 pwl(0 0.20 7u 0.20 7.001u 0.10)
rxp   xps   xp   10k
rxn   xns   xn   10k
ryp   yps   yp   10k
ryn   yns   yn   10k

xdut vdd 0 xp xn yp yn p1 p1d p1x p1y p2 p2d rst vcmi vocm ibias op on op on integrator1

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
* Step ratios against 3 and 1/3
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 2n 9u 0 2n
let x1 = v(op) - v(on)
meas tran s4 find x1 at=4.99u
meas tran s5 find x1 at=5.99u
meas tran s6 find x1 at=6.99u
meas tran s7 find x1 at=7.99u
meas tran s8 find x1 at=8.99u
let ratio_xy = -(s5 - s4) / (s6 - s5)
let ratio_yx = -(s7 - s6) / (s8 - s7)
let error_xy = ratio_xy / 3 - 1
let error_yx = ratio_yx * 3 - 1
let ratio_error = error_xy
if abs(error_yx) > abs(error_xy)
  let ratio_error = error_yx
end
print ratio_xy ratio_yx ratio_error
.endc

.end
