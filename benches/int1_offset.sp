int1_offset   OTA1 offset from two drift rates
* ----------------------------------------------------------------------------
* int1_offset.sp   OTA1 offset from two drift rates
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

* D toggles, p1x in even and p1y in odd cycles
vp1x  p1xs  0 pwl(0 0 4.014u 0 4.015u {vdd} 4.504u {vdd} 4.505u 0 6.014u 0
+                6.015u {vdd} 6.504u {vdd} 6.505u 0 8.014u 0 8.015u {vdd} 8.504u {vdd}
+                8.505u 0 10.014u 0 10.015u {vdd} 10.504u {vdd} 10.505u 0 12.014u 0
+                12.015u {vdd} 12.504u {vdd} 12.505u 0 14.014u 0 14.015u {vdd} 14.504u {vdd}
+                14.505u 0 16.014u 0 16.015u {vdd} 16.504u {vdd} 16.505u 0 18.014u 0
+                18.015u {vdd} 18.504u {vdd} 18.505u 0 20.014u 0 20.015u {vdd} 20.504u {vdd}
+                20.505u 0 22.014u 0 22.015u {vdd} 22.504u {vdd} 22.505u 0 24.014u 0
+                24.015u {vdd} 24.504u {vdd} 24.505u 0 26.014u 0 26.015u {vdd} 26.504u {vdd}
+                26.505u 0)
vp1y  p1ys  0 pwl(0 0 5.014u 0 5.015u {vdd} 5.504u {vdd} 5.505u 0 7.014u 0
+                7.015u {vdd} 7.504u {vdd} 7.505u 0 9.014u 0 9.015u {vdd} 9.504u {vdd}
+                9.505u 0 11.014u 0 11.015u {vdd} 11.504u {vdd} 11.505u 0 13.014u 0
+                13.015u {vdd} 13.504u {vdd} 13.505u 0 15.014u 0 15.015u {vdd} 15.504u {vdd}
+                15.505u 0 17.014u 0 17.015u {vdd} 17.504u {vdd} 17.505u 0 19.014u 0
+                19.015u {vdd} 19.504u {vdd} 19.505u 0 21.014u 0 21.015u {vdd} 21.504u {vdd}
+                21.505u 0 23.014u 0 23.015u {vdd} 23.504u {vdd} 23.505u 0 25.014u 0
+                25.015u {vdd} 25.504u {vdd} 25.505u 0 27.014u 0 27.015u {vdd} 27.504u {vdd}
+                27.505u 0)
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
* X = Y = 0.25 V, then X = 0.26 V and Y = 0.24 V from 16 us
* ----------------------------------------------------------------------------

vxp   xps   0 pwl(0 0.375 16u 0.375 16.001u 0.38)
vxn   xns   0 pwl(0 0.125 16u 0.125 16.001u 0.12)
vyp   yps   0 pwl(0 0.375 16u 0.375 16.001u 0.37)
vyn   yns   0 pwl(0 0.125 16u 0.125 16.001u 0.13)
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
* Drift per cycle pair
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 2n 28u 0 2n
let x1 = v(op) - v(on)
meas tran a0 find x1 at=5.99u
meas tran b0 find x1 at=15.99u
meas tran a1 find x1 at=17.99u
meas tran b1 find x1 at=27.99u
let drift0 = (b0 - a0) / 5
let drift1 = (b1 - a1) / 5
let offset_b = 0.02 * drift0 / (drift1 - drift0) / 0.5
print drift0 drift1 offset_b
.endc

.end
