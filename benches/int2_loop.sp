int2_loop   second integrator loop gain and phase margins
* ----------------------------------------------------------------------------
* int2_loop.sp   second integrator loop gain and margins, Tian probe
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clock phases, reset and references
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/refs.inc

vrst  rsts  0 pulse({vdd} 0 2.506u 1n 1n 1 2)
rrst  rsts  rst  100

* ibias1 goes into a PMOS diode of six 4u/2u units, near OTA1's own bias
* diode of eight, so that the bias cell works into a load like the chip's.
xdiode1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=6

* ----------------------------------------------------------------------------
* x1 from integrator1, stepping x2 to +0.24 V, back to 0 and to -0.24 V
* ----------------------------------------------------------------------------

* x1 moves in p2, as OTA1's output does. 10 kohm is about the closed-loop
* output resistance of OTA1 near OTA2's crossover (1/(beta*gm1)).
ex1p  x1pc  0     vocm 0 1
ex1n  x1nc  0     vocm 0 1
vx1p  x1ps  x1pc  pwl(0 0  3.513u 0  3.514u  0.12  5.513u  0.12  5.514u 0
+                      8.513u 0  8.514u -0.12 10.513u -0.12 10.514u 0
+                     13.513u 0 13.514u -0.12 15.513u -0.12 15.514u 0)
vx1n  x1ns  x1nc  pwl(0 0  3.513u 0  3.514u -0.12  5.513u -0.12  5.514u 0
+                      8.513u 0  8.514u  0.12 10.513u  0.12 10.514u 0
+                     13.513u 0 13.514u  0.12 15.513u  0.12 15.514u 0)
rx1p  x1ps  ip    10k
rx1n  x1ns  in    10k

* ----------------------------------------------------------------------------
* Integrator, Tian probe between op/on and fp/fn, loads
* ----------------------------------------------------------------------------

xdut vdd 0 ip in p1 p1d p2 p2d rst vcmi vocm ibias2 op on fp fn integrator2

vprobep fp op dc 0 ac 0
vproben fn on dc 0 ac 0
iprobep 0  fp dc 0 ac 0
iproben 0  fn dc 0 ac 0

.include $ROOT/benches/include/int2_load.inc

* ----------------------------------------------------------------------------
* Start ties
* ----------------------------------------------------------------------------

* The floating plates, sum nodes and CMFB control node start at the values
* they take in the clocked state, through 1 mS that fades out before the first phase.
* Otherwise the OTA input common mode, restored by a third a cycle, needs
* 15 cycles to settle. Each tie returns to ground, not to its reference,
* because a tie into vcmi or vocm would pull the divider away from its value.
vstart start 0 pwl(0 1 2n 1 4n 0)

* The output latch of the comparator is bistable, and the first time step
* fails from its metastable operating point, so the hint puts it on one side.
.nodeset v(xloadc.q)={vdd} v(xloadc.qb)=0
btinp  xdut.inp       0    i=1e-3*v(start)*(v(xdut.inp)-v(vcmi))
btinn  xdut.inn       0    i=1e-3*v(start)*(v(xdut.inn)-v(vcmi))
btbp   xdut.bp        0    i=1e-3*v(start)*(v(xdut.bp)-v(vcmi))
btbn   xdut.bn        0    i=1e-3*v(start)*(v(xdut.bn)-v(vcmi))
btap   xdut.ap        0    i=1e-3*v(start)*(v(xdut.ap)-v(vocm))
btan   xdut.an        0    i=1e-3*v(start)*(v(xdut.an)-v(vocm))
btop   op             0    i=1e-3*v(start)*(v(op)-v(vocm))
bton   on             0    i=1e-3*v(start)*(v(on)-v(vocm))
btctrl xdut.ctrl      0    i=1e-3*v(start)*(v(xdut.ctrl)-v(xdut.vbn))
bttp   xdut.xcmfb.tp  0    i=1e-3*v(start)*(v(xdut.xcmfb.tp)-v(xdut.vbn))
bttn   xdut.xcmfb.tn  0    i=1e-3*v(start)*(v(xdut.xcmfb.tn)-v(xdut.vbn))
btcbp  xdut.xcmfb.bp  0    i=1e-3*v(start)*(v(xdut.xcmfb.bp)-v(vocm))
btcbn  xdut.xcmfb.bn  0    i=1e-3*v(start)*(v(xdut.xcmfb.bn)-v(vocm))
btsp   sp             0    i=1e-3*v(start)*(v(sp)-v(vcmi))
btsn   sn             0    i=1e-3*v(start)*(v(sn)-v(vcmi))
bta1p  xloads.a1p     0    i=1e-3*v(start)*(v(xloads.a1p)-v(vocm))
bta1n  xloads.a1n     0    i=1e-3*v(start)*(v(xloads.a1n)-v(vocm))
bta2p  xloads.a2p     0    i=1e-3*v(start)*(v(xloads.a2p)-v(vocm))
bta2n  xloads.a2n     0    i=1e-3*v(start)*(v(xloads.a2n)-v(vocm))

* ----------------------------------------------------------------------------
* Holds, open in the transient and at loop frequencies
* ----------------------------------------------------------------------------

* 1e18 H keeps the resonance with the node capacitance below 1 Hz. In the
* transient the inductor is 1 H and the series resistor 1e15 ohm, because
* 1e18 H stops the first time step. Both are altered for the operating
* points, where a closed hold has 1 ohm.
* The outputs are held as well, because the differential and common-mode
* loops are open at dc. Their hold current is then the OTA's own current
* imbalance at the held bias.
lhold_inp   xdut.inp   hl_inp   1   
rhold_inp   hl_inp     hs_inp   1e15
vhold_inp   hs_inp     0        dc 0
lhold_inn   xdut.inn   hl_inn   1   
rhold_inn   hl_inn     hs_inn   1e15
vhold_inn   hs_inn     0        dc 0
lhold_ctrl  xdut.ctrl  hl_ctrl  1   
rhold_ctrl  hl_ctrl    hs_ctrl  1e15
vhold_ctrl  hs_ctrl    0        dc 0
lhold_op    op         hl_op    1   
rhold_op    hl_op      hs_op    1e15
vhold_op    hs_op      0        dc 0
lhold_on    on         hl_on    1   
rhold_on    hl_on      hs_on    1e15
vhold_on    hs_on      0        dc 0
lhold_sp    sp         hl_sp    1   
rhold_sp    hl_sp      hs_sp    1e15
vhold_sp    hs_sp      0        dc 0
lhold_sn    sn         hl_sn    1   
rhold_sn    hl_sn      hs_sn    1e15
vhold_sn    hs_sn      0        dc 0

* The operating points with the holds in place converge at ss_cold only with
* a 1e12 ohm shunt on every node.
.option rshunt=1e12

.control

save v(vdd) v(vcmi) v(vocm) v(ip) v(in) v(op) v(on) v(fp) v(fn) v(sp) v(sn)
save v(xdut.inp) v(xdut.inn) v(xdut.ctrl)
save v(xdut.xota.fa) v(xdut.xota.fb) v(xdut.xota.tail) v(xdut.xota.sa) v(xdut.xota.sb)
save v(xdut.xota.vnc) v(xdut.xota.vpc) v(xdut.vbn)
save i(vprobep) i(vproben)
save i(vhold_inp) i(vhold_inn) i(vhold_ctrl) i(vhold_op) i(vhold_on) i(vhold_sp) i(vhold_sn)

set held      = ( inp inn ctrl op on sp sn )
set held_node = ( xdut.inp xdut.inn xdut.ctrl op on sp sn )
set inner     = ( fa fb tail sa sb vnc vpc vbn )
set inner_node = ( xdut.xota.fa xdut.xota.fb xdut.xota.tail xdut.xota.sa xdut.xota.sb
+                 xdut.xota.vnc xdut.xota.vpc xdut.vbn )
set presets   = ( plus zero minus )
set cycles    = ( 7 12 17 )

* Every measure adds to wanted, and to found when it gave a value. Any
* shortfall turns every figure into a failing one at the end.
set wanted = 0
set found = 0

* ----------------------------------------------------------------------------
* Periodic steady state
* ----------------------------------------------------------------------------

* cmp starts low for 4 ns, the same waveform otherwise, so that the
* comparator starts in reset and not in evaluation with equal inputs.
let supply = @vdd[dc]
alter @vcmp[pulse] = [ 0 $&supply 4n 1n 1n 507n 1u ]
tran 1n 18u 0 10n
set pss = $curplot
let x2 = v(op) - v(on)

let probe = -1e31
meas tran probe find v(vdd) at=1u
set vdd_v = $&probe
let count = $found + (probe gt -1e30)
set found = $&count
let count = $wanted + 1
set wanted = $&count

* x2 settling on the last step of each preset, to 0.1% of the step, taken
* against x2 just before p2 falls
set settle_ns = 0
foreach cycle 5 10 15
  let t_begin = $cycle*1e-6 + 0.49e-6
  let t_rise = $cycle*1e-6 + 0.512e-6
  let t_end = $cycle*1e-6 + 0.99e-6
  let x2_begin = -1e31
  let x2_end = -1e31
  let t_last = -1e31
  meas tran x2_begin find x2 at=$&t_begin
  meas tran x2_end find x2 at=$&t_end
  let x2_band = abs(x2 - x2_end) - 1e-3*abs(x2_end - x2_begin)
  meas tran t_last when x2_band=0 cross=last from=$&t_rise to=$&t_end
  let count = $found + (x2_begin gt -1e30) + (x2_end gt -1e30) + (t_last gt -1e30)
  set found = $&count
  let count = $wanted + 3
  set wanted = $&count
  let settle = (t_last - t_rise)*1e9
  echo settle: cycle $cycle, x2 from $&x2_begin to $&x2_end V in $&settle ns
  if settle > $settle_ns
    set settle_ns = $&settle
  end
end

* ----------------------------------------------------------------------------
* Static phases, holds closed
* ----------------------------------------------------------------------------

alter @vrst[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vstart[pwl] = [ 0 0 1 0 ]
foreach name $held
  alter lhold_{$name} = 1e18
end

* The comparator stays in reset (cmp low), because its latch is bistable at
* dc. Only its input capacitance loads the sum node.
alter @vcmp[pulse] = [ 0 0 0 1n 1n 1 2 ]

set gain_db = 1000
set pm_deg = 1000
set cmfb_pm_deg = 1000
set out_cm_err_mv = 0
set in_cm_err_mv = 0
set hold_current_na = 0
set inner_err_mv = 0
set pss_drift_mv = 0

set order = 1
foreach preset $presets
  set cycle = $cycles[$order]
  let count = $order + 1
  set order = $&count

  * x2 that the preset reached, at the end of p2
  setplot $pss
  let t_hold = $cycle*1e-6 + 0.99e-6
  let x2_reached = -1e31
  meas tran x2_reached find x2 at=$&t_hold
  let count = $found + (x2_reached gt -1e30)
  set found = $&count
  let count = $wanted + 1
  set wanted = $&count
  let x2_{$preset}_mv = x2_reached*1000
  print x2_{$preset}_mv

  foreach phase 1 2
    * The sum nodes are held in p2 only. In p1 ffsum ties them to vcmi, whose
    * dc value lacks the switched-capacitor load of the clocked state.
    if $phase = 1
      set high1 = $vdd_v
      set high2 = 0
      set closed = ( inp inn ctrl op on )
    else
      set high1 = 0
      set high2 = $vdd_v
      set closed = ( inp inn ctrl op on sp sn )
    end
    foreach name $held
      alter rhold_{$name} = 1e15
    end
    foreach name $closed
      alter rhold_{$name} = 1
    end
    alter @vp1[pulse] = [ $high1 $high1 0 1n 1n 1 2 ]
    alter @vp1d[pulse] = [ $high1 $high1 0 1n 1n 1 2 ]
    alter @vp2[pulse] = [ $high2 $high2 0 1n 1n 1 2 ]
    alter @vp2d[pulse] = [ $high2 $high2 0 1n 1n 1 2 ]

    * Held values just before the phase ends, and their change over a cycle.
    * The change includes the leak of x2 through OTA2's finite gain, so it is
    * printed but bounds nothing.
    setplot $pss
    let t_hold = $cycle*1e-6 + 0.49e-6 + ($phase - 1)*0.5e-6
    let t_before = t_hold - 1e-6
    set slot = 1
    foreach name $held
      set node = $held_node[$slot]
      let count = $slot + 1
      set slot = $&count
      let value = -1e31
      let before = -1e31
      meas tran value find v($node) at=$&t_hold
      meas tran before find v($node) at=$&t_before
      let count = $found + (value gt -1e30) + (before gt -1e30)
      set found = $&count
      let count = $wanted + 2
      set wanted = $&count
      alter @vhold_{$name}[dc] = $&value
      let drift = abs(value - before)*1000
      if drift > $pss_drift_mv
        set pss_drift_mv = $&drift
      end
      let held_{$name} = value
    end
    set slot = 1
    foreach name $inner
      set node = $inner_node[$slot]
      let count = $slot + 1
      set slot = $&count
      let value = -1e31
      meas tran value find v($node) at=$&t_hold
      let count = $found + (value gt -1e30)
      set found = $&count
      let count = $wanted + 1
      set wanted = $&count
      let inner_{$name} = value
    end

    echo opp: $preset p$phase held inp $&held_inp inn $&held_inn ctrl $&held_ctrl op $&held_op on $&held_on sp $&held_sp sn $&held_sn V

    * Operating point
    op
    let node_vcmi = v(vcmi)
    let node_vocm = v(vocm)
    let node_tail = v(xdut.xota.tail)
    let node_fa = v(xdut.xota.fa)
    let node_fb = v(xdut.xota.fb)
    echo opp: $preset p$phase vcmi $&node_vcmi vocm $&node_vocm tail $&node_tail fa $&node_fa fb $&node_fb V
    foreach name $closed
      let current = i(vhold_{$name})*1e9
      echo hold: $preset p$phase $name $&current nA
      if abs(current) > $hold_current_na
        let current = abs(current)
        set hold_current_na = $&current
      end
    end
    set slot = 1
    foreach name $inner
      set node = $inner_node[$slot]
      let count = $slot + 1
      set slot = $&count
      let difference = abs(v($node) - {$pss}.inner_{$name})*1000
      if difference > $inner_err_mv
        set inner_err_mv = $&difference
      end
    end
    let out_cm = ((v(op) + v(on))/2 - v(vocm))*1000
    let in_cm = ((v(xdut.inp) + v(xdut.inn))/2 - v(vcmi))*1000
    if abs(out_cm) > abs($out_cm_err_mv)
      set out_cm_err_mv = $&out_cm
    end
    if abs(in_cm) > abs($in_cm_err_mv)
      set in_cm_err_mv = $&in_cm
    end

    * Differential (mode 1) and common-mode loops
    foreach mode 1 2
      if $mode = 1
        set turn = 180
        set side = -1
      else
        set turn = 0
        set side = 1
      end
      alter vprobep acmag=1
      alter vproben acmag=1
      alter vproben acphase=$turn
      ac dec 20 100 10g
      set vrun = $curplot
      alter vprobep acmag=0
      alter vproben acmag=0
      alter vproben acphase=0
      alter iprobep acmag=1
      alter iproben acmag=1
      alter iproben acphase=$turn
      ac dec 20 100 10g
      alter iprobep acmag=0
      alter iproben acmag=0
      alter iproben acphase=0

      let vv = ({$vrun}.v(fp) + $side*{$vrun}.v(fn))/2
      let iv = ({$vrun}.i(vprobep) + $side*{$vrun}.i(vproben))/2
      let vi = (v(fp) + $side*v(fn))/2
      let ii = (i(vprobep) + $side*i(vproben))/2
      let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)

      * Gain is read at 1 kHz. Further down the off switches at the OTA
      * inputs shunt the held nodes, which a clocked integrator never sees.
      let low_db = -1e31
      let f_unity = -1e31
      let ph_unity = -1e31
      meas ac low_db find loop_db at=1k
      meas ac f_unity when loop_db=0 cross=last
      meas ac ph_unity find loop_ph when loop_db=0 cross=last
      let count = $found + (low_db gt -1e30) + (f_unity gt -1e30) + (ph_unity gt -1e30)
      set found = $&count
      let count = $wanted + 3
      set wanted = $&count
      let margin = 180 + ph_unity
      let f_mhz = f_unity/1e6
      echo loop: $preset p$phase mode $mode gain $&low_db dB, unity $&f_mhz MHz, margin $&margin deg
      if $mode = 1
        if margin < $pm_deg
          set pm_deg = $&margin
        end
        if $phase = 2
          if low_db < $gain_db
            set gain_db = $&low_db
          end
        end
      else
        if margin < $cmfb_pm_deg
          set cmfb_pm_deg = $&margin
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let measures_failed = $wanted - $found
if measures_failed > 0
  echo $&measures_failed of $wanted measures gave no value, so every figure is set to fail
  set gain_db = -1000
  set pm_deg = -1000
  set cmfb_pm_deg = -1000
  set out_cm_err_mv = 1e6
  set in_cm_err_mv = 1e6
  set hold_current_na = 1e6
  set inner_err_mv = 1e6
  set pss_drift_mv = 1e6
  set settle_ns = 1e6
end
let gain_db = $gain_db
let pm_deg = $pm_deg
let cmfb_pm_deg = $cmfb_pm_deg
let out_cm_err_mv = $out_cm_err_mv
let in_cm_err_mv = $in_cm_err_mv
let hold_current_na = $hold_current_na
let inner_err_mv = $inner_err_mv
let pss_drift_mv = $pss_drift_mv
let settle_ns = $settle_ns
print measures_failed gain_db pm_deg cmfb_pm_deg out_cm_err_mv in_cm_err_mv
print hold_current_na inner_err_mv pss_drift_mv settle_ns

.endc
.end
