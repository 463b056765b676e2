int1_reset   OTA1 common modes after a reset
* ----------------------------------------------------------------------------
* int1_reset.sp   OTA1 common modes after a reset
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

* X = 0, sampled every cycle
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
+                29.505u 0 30.014u 0 30.015u {vdd} 30.504u {vdd} 30.505u 0 31.014u 0
+                31.015u {vdd} 31.504u {vdd} 31.505u 0 32.014u 0 32.015u {vdd} 32.504u {vdd}
+                32.505u 0 33.014u 0 33.015u {vdd} 33.504u {vdd} 33.505u 0 34.014u 0
+                34.015u {vdd} 34.504u {vdd} 34.505u 0 35.014u 0 35.015u {vdd} 35.504u {vdd}
+                35.505u 0 36.014u 0 36.015u {vdd} 36.504u {vdd} 36.505u 0 37.014u 0
+                37.015u {vdd} 37.504u {vdd} 37.505u 0 38.014u 0 38.015u {vdd} 38.504u {vdd}
+                38.505u 0 39.014u 0 39.015u {vdd} 39.504u {vdd} 39.505u 0)
vp1y  p1ys  0 0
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
* Inputs and integrator
* ----------------------------------------------------------------------------

vxp   xps   0 0.25
vxn   xns   0 0.25
vyp   yps   0 0.25
vyn   yns   0 0.25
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
* Common modes 32 cycles after reset
* ----------------------------------------------------------------------------

.control
save v(xdut.sump) v(xdut.sumn) v(xdut.xota.tail) v(vdd) v(vcmi)
tran 2n 36.5u 0 2n
let input_cm = (v(xdut.sump) + v(xdut.sumn)) / 2 - v(vcmi)
let tail_drop = v(vdd) - v(xdut.xota.tail)
meas tran icm find input_cm at=36.49u
meas tran tail_vsd find tail_drop at=36.49u
let in_cm_err_mv = icm * 1000
print in_cm_err_mv
.endc

.end
