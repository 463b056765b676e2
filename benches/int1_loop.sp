int1_loop   first integrator loop gain and phase margins
* ----------------------------------------------------------------------------
* int1_loop.sp   first integrator loop gain and phase margins
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/int1_dut.inc
.include $ROOT/benches/include/chopper.inc
.include $ROOT/benches/include/int1_holds.inc

* Tian probe between the outputs and the feedback nodes
vprobep fp op dc 0 ac 0
vproben fn on dc 0 ac 0
iprobep 0  fp dc 0 ac 0
iproben 0  fn dc 0 ac 0

* The switches are open at the first operating point, so every node gets
* 1e10 ohm to ground (40 pA at 0.4 V) to give it a DC path. Without it the
* operating point fails and the bias cell and references start from a wrong
* state.
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* rst falls after the p1 of cycle 1. X = 0 is sampled to cycle 5, X steps
* x1 to +0.24 V in cycles 6 and 7, and -Y takes it to -0.24 V in cycles 9
* to 12. Each preset is read in a ch and a chb cycle.
.param xpre = 0.3115  ypre = 0.3115

vrst  rsts  0 pwl(0 {vdd} 1.506u {vdd} 1.507u 0)
* D is set in the middle of each p2: X to cycle 8 and in 13, -Y in 9 to 12
vdx   dx    0 pwl(0 1 8.75u 1 8.751u 0 12.75u 0 12.751u 1)
vdy   dy    0 pwl(0 0 8.75u 0 8.751u 1 12.75u 1 12.751u 0)
bp1x  p1xs  0 v = v(p1ds) * v(dx)
bp1y  p1ys  0 v = v(p1ds) * v(dy)

vxp   xps   0 pwl(0 0.25 5.6u 0.25 5.601u {0.25 + xpre/2} 7.6u {0.25 + xpre/2} 7.601u 0.25)
vxn   xns   0 pwl(0 0.25 5.6u 0.25 5.601u {0.25 - xpre/2} 7.6u {0.25 - xpre/2} 7.601u 0.25)
vyp   yps   0 {0.25 + ypre/2}
vyn   yns   0 {0.25 - ypre/2}

.control

* ----------------------------------------------------------------------------
* Periodic steady state
* ----------------------------------------------------------------------------

set held  = ( xdut.sump xdut.sumn xdut.cmc op on xload2.inp xload2.inn xload2.ctrl x2p x2n sp sn xloadc.q )
* the sum node of ffsum is driven to vcmi in p1, so it is held in p2 alone
compose heldp1 values 1 1 1 1 1 1 1 1 1 1 0 0 1
set inner = ( xdut.xota.tail xdut.xota.sa xdut.xota.sb xdut.xota.ga xdut.xota.gb xdut.xota.gba xdut.xota.gbb xdut.tp xdut.tn )
set saved = ( $held $inner vdd vcmi vocm fp fn vprobep#branch vproben#branch )
set currents = ( )
let k = 1
while k <= 13
  set kk = $&k
  set currents = ( $currents v.xhold{$kk}.vhold#branch )
  let k = k + 1
end
save $saved $currents

* A mismatch sample feeds gain_db alone, which is read in p2 at every preset
* and in both chopper states. The kit gives a threshold shift to every
* device only in its mismatch libraries, so the bias cell's first NMOS tells
* a sample from a nominal run.
let sample = @n.xbias.xmn1.nsg13_lv_nmos[delvto] ne 0
set acstop = 1g
if sample
  set acstop = 10k
end

* configurations: snapshot time, phase, chopper state (1 = chb), common mode
set names = ( p1_zero_ch p1_zero_chb p2_zero_ch p2_zero_chb p2_pos_chb p2_pos_ch p2_neg_ch p2_neg_chb )
compose snap  values 4.49u 5.49u 4.99u 5.99u 7.99u 8.99u 12.99u 13.99u
compose phase values 1 1 2 2 2 2 2 2
compose chop  values 0 1 0 1 1 0 0 1
compose withcm values 1 1 1 1 0 0 0 0

set gain_db = 1000
set pm_deg = 1000
set cmfb_pm_deg = 1000
set out_cm_err_mv = 0
set in_cm_err_mv = 0
set hold_err_mv = 0
set hold_current_na = 0
set inner_err_mv = 0
let good = 0
let expected = 0

* created before the transient, so that every plot sees them
let heldv = vector(13)
let innerv = vector(9)
let at = 0
let p = 0
let c = 0
let cm = 0
let k = 0
let hv = 0
let closed = 0
let out_cm = 0
let in_cm = 0
let index = 0
let mode = 0

tran 1n 14u 0 10n
meas tran vdd_v  find v(vdd)  at=1u
meas tran vcmi_v find v(vcmi) at=1u
meas tran vocm_v find v(vocm) at=1u
set vdd_v  = $&vdd_v
set vcmi_v = $&vcmi_v
set vocm_v = $&vocm_v

let index = 0
foreach config $names
  setplot tran1
  let at = snap[index]
  let p = phase[index]
  let c = chop[index]
  let cm = withcm[index]
  let skip = sample and (p = 1)
  if sample
    let cm = 0
  end
  if skip
    echo $config: not read in a mismatch sample
  else
    let expected = expected + 3 + 3 * cm
    if sample
      let expected = expected - 2
    end

    * snapshot of the held and inner nodes
    let k = -1
    foreach node $held
      let k = k + 1
      meas tran snapshot find v($node) at=$&at
      let heldv[k] = snapshot
    end
    let k = -1
    foreach node $inner
      let k = k + 1
      meas tran snapshot find v($node) at=$&at
      let innerv[k] = snapshot
    end
    let x1 = v(op) - v(on)
    meas tran x1_reached find x1 at=$&at
    set x1_reached = $&x1_reached

    * common modes of the periodic state that the holds keep
    let out_wave = (v(op) + v(on)) / 2 - v(vocm)
    let in_wave = (v(xdut.sump) + v(xdut.sumn)) / 2 - v(vcmi)
    meas tran out_cm_at find out_wave at=$&at
    meas tran in_cm_at find in_wave at=$&at
    let out_cm = out_cm_at * 1000
    let in_cm = in_cm_at * 1000
    if abs(out_cm) > abs($out_cm_err_mv)
      set out_cm_err_mv = $&out_cm
    end
    if abs(in_cm) > abs($in_cm_err_mv)
      set in_cm_err_mv = $&in_cm
    end

    * static phase, no reset, holds closed
    alter @vrst[pwl]  = [ 0 0 1 0 ]
    alter @vlatch[pwl] = [ 0 0 1 0 ]
    alter @vdy[pwl]   = [ 0 0 1 0 ]
    alter @vdx[pwl]   = [ 0 1 1 1 ]
    alter @vcmp[pulse] = [ 0 0 0 1n 1n 1 2 ]
    if p = 1
      alter @vp1[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
      alter @vp1d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
      alter @vp2[pulse]  = [ 0 0 0 1n 1n 1 2 ]
      alter @vp2d[pulse] = [ 0 0 0 1n 1n 1 2 ]
    else
      alter @vp1[pulse]  = [ 0 0 0 1n 1n 1 2 ]
      alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
      alter @vp2[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
      alter @vp2d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
    end
    if c = 1
      alter @vch[pulse]  = [ 0 0 0 1n 1n 1 2 ]
      alter @vchb[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
    else
      alter @vch[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
      alter @vchb[pulse] = [ 0 0 0 1n 1n 1 2 ]
    end
    let k = 0
    foreach node $held
      let hv = heldv[k]
      let closed = (p = 2) + heldp1[k]
      let k = k + 1
      set kk = $&k
      alter v.xhold{$kk}.vhold dc = $&hv
      if closed > 0
        alter l.xhold{$kk}.lhold = 1e18
        alter r.xhold{$kk}.rhold = 1
      else
        alter l.xhold{$kk}.lhold = 1e9
        alter r.xhold{$kk}.rhold = 1e12
      end
    end

    * operating point against the snapshot
    op
    let k = 0
    foreach node $held
      let hv = heldv[k]
      let err = abs(v($node) - hv) * 1000
      let closed = (p = 2) + heldp1[k]
      let k = k + 1
      set kk = $&k
      let current = abs(v.xhold{$kk}.vhold#branch) * 1e9
      if closed > 0
        echo $config: hold on $node at $&hv V carries $&current nA
        if err > $hold_err_mv
          set hold_err_mv = $&err
        end
        if current > $hold_current_na
          set hold_current_na = $&current
          set hold_worst = $node
        end
      end
    end
    let k = 0
    foreach node $inner
      let err = abs(v($node) - innerv[k]) * 1000
      let k = k + 1
      if err > $inner_err_mv
        set inner_err_mv = $&err
        set inner_worst = $node
      end
    end
    let gba = v(xdut.xota.gba)
    let gbb = v(xdut.xota.gbb)
    echo $config: x1 $x1_reached V, boosters $&gba $&gbb V, out cm $&out_cm mV, in cm $&in_cm mV

    * differential loop, then common-mode loop
    let mode = 0
    while mode <= cm
      alter vprobep acmag=1
      alter vproben acmag=1
      if mode = 0
        alter vproben acphase=180
      end
      alter iprobep acmag=0
      alter iproben acmag=0
      ac dec 20 1 $acstop
      set voltplot = $curplot
      alter vprobep acmag=0
      alter vproben acmag=0
      alter vproben acphase=0
      alter iprobep acmag=1
      alter iproben acmag=1
      if mode = 0
        alter iproben acphase=180
      end
      ac dec 20 1 $acstop
      if mode = 0
        let vv = ({$voltplot}.v(fp) - {$voltplot}.v(fn)) / 2
        let iv = ({$voltplot}.i(vprobep) - {$voltplot}.i(vproben)) / 2
        let vi = (v(fp) - v(fn)) / 2
        let ii = (i(vprobep) - i(vproben)) / 2
      else
        let vv = ({$voltplot}.v(fp) + {$voltplot}.v(fn)) / 2
        let iv = ({$voltplot}.i(vprobep) + {$voltplot}.i(vproben)) / 2
        let vi = (v(fp) + v(fn)) / 2
        let ii = (i(vprobep) + i(vproben)) / 2
      end
      alter iprobep acmag=0
      alter iproben acmag=0
      alter iproben acphase=0
      let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
      let loop_db = db(loop)
      let loop_ph = 180 / pi * cph(loop)

      * gain is the plateau below 10 kHz
      let dc_db = -1e31
      meas ac dc_db max loop_db from=1 to=10k
      let good = good + (dc_db gt -1e30)
      let f_unity = -1e31
      let ph_unity = -1e31
      if sample = 0
        meas ac f_unity when loop_db=0 cross=last
        meas ac ph_unity find loop_ph when loop_db=0 cross=last
        let good = good + (f_unity gt -1e30) + (ph_unity gt -1e30)
      end
      let pm = 180 + ph_unity
      if mode = 0
        if sample
          echo $config dm: dc $&dc_db dB
        else
          echo $config dm: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
        end
        if p = 2
          if dc_db < $gain_db
            set gain_db = $&dc_db
          end
        end
        if cm = 1
          if pm < $pm_deg
            set pm_deg = $&pm
          end
        end
      else
        echo $config cm: dc $&dc_db dB, unity $&f_unity Hz, margin $&pm deg
        if pm < $cmfb_pm_deg
          set cmfb_pm_deg = $&pm
        end
      end
      let mode = mode + 1
    end
  end

  let index = index + 1
end

* A measure that failed, or gave no number, leaves good short of its count,
* and every figure is then printed as a failure.
echo measures done: $&good of $&expected
if good < expected
  set gain_db = -999
  set pm_deg = -999
  set cmfb_pm_deg = -999
  set out_cm_err_mv = 999
  set in_cm_err_mv = 999
  set hold_err_mv = 999
  set hold_current_na = 999
  set inner_err_mv = 999
end
echo largest hold current on $hold_worst, largest inner-node step on $inner_worst

* figures
echo gain_db = $gain_db
if sample = 0
  echo pm_deg = $pm_deg
  echo cmfb_pm_deg = $cmfb_pm_deg
  echo out_cm_err_mv = $out_cm_err_mv
  echo in_cm_err_mv = $in_cm_err_mv
  echo hold_err_mv = $hold_err_mv
  echo hold_current_na = $hold_current_na
  echo inner_err_mv = $inner_err_mv
end
.endc

.end
