* ----------------------------------------------------------------------------
* aucratio.spice   top cell of the ratiometric modulator
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* BS output buffer
* ----------------------------------------------------------------------------

.subckt aucratio_bsbuf vdd vss a y
* 50 fF pad-side load at about 2 ns
xmp1  mid a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xmn1  mid a   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xmp2  y   mid vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2 m=1
xmn2  y   mid vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 m=1
.ends aucratio_bsbuf

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------

.subckt aucratio vdd vss xp xn yp yn clk rst bs

* bias and references
xbias  vdd vss ibias1 ibias2 vcmi vocm bias

* phases, and the chopper phases of OTA1
xclk   vdd vss clk rst d db p1 p1d p1x p1y p2 p2d cmp ch chb clkgen

* loop filter, OTA outputs wired to their feedback nodes
xint1  vdd vss xp xn yp yn p1 p1d p1x p1y p2 p2d ch chb rst vcmi vocm ibias1 x1p x1n x1p x1n integrator1
xint2  vdd vss x1p x1n p1 p1d p2 p2d rst vcmi vocm ibias2 x2p x2n x2p x2n integrator2
xsum   vss x1p x1n x2p x2n p1 p2d vcmi vocm sp sn ffsum

* quantizer
xcmp   vdd vss sp sn cmp d db comparator
xbuf   vdd vss d bs aucratio_bsbuf

* Estimated routing loads between the blocks, from a floorplan of about
* 400 um x 300 um with 0.2 fF/um on Metal2 and Metal3.
cw_p1   p1   vss 60f
cw_p1d  p1d  vss 60f
cw_p1x  p1x  vss 40f
cw_p1y  p1y  vss 40f
cw_p2   p2   vss 60f
cw_p2d  p2d  vss 60f
cw_cmp  cmp  vss 20f
cw_ch   ch   vss 40f
cw_chb  chb  vss 40f
cw_d    d    vss 20f
cw_db   db   vss 10f
cw_x1p  x1p  vss 20f
cw_x1n  x1n  vss 20f
cw_x2p  x2p  vss 20f
cw_x2n  x2n  vss 20f
cw_sp   sp   vss 5f
cw_sn   sn   vss 5f
cw_vcmi vcmi vss 40f
cw_vocm vocm vss 40f
cw_ib1  ibias1 vss 30f
cw_ib2  ibias2 vss 30f
cw_rst  rst  vss 100f
cw_clk  clk  vss 20f

.ends aucratio
