int2_loop: second integrator loop gain and phase margins
* ----------------------------------------------------------------------------
* int2_loop.sp   integrator2 loop gain and margins, Tian probe
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clocks and reset
* ----------------------------------------------------------------------------

* The dc values set the switch states of the .ac runs and are altered per
* phase; the transient uses the pulses.
vp1  p1s  0 dc 0 pulse(0 {vdd} 11.5n 1n 1n 488n 1u)
vp1d p1ds 0 dc 0 pulse(0 {vdd} 13.5n 1n 1n 490n 1u)
vp2  p2s  0 dc 0 pulse(0 {vdd} 511.5n 1n 1n 488n 1u)
vp2d p2ds 0 dc 0 pulse(0 {vdd} 511.5n 1n 1n 491n 1u)
vrst rsts 0 dc 0 pwl(0 {vdd} 4.3u {vdd} 4.301u 0)
rp1  p1s  p1  100
rp1d p1ds p1d 100
rp2  p2s  p2  100
rp2d p2ds p2d 100
rrst rsts rst 100

* ----------------------------------------------------------------------------
* Loop excitation
* ----------------------------------------------------------------------------

vexp exp 0 dc 0 ac 0
vexn exn 0 dc 0 ac 0
vixp ixp 0 dc 0 ac 0
vixn ixn 0 dc 0 ac 0

* ----------------------------------------------------------------------------
* One slice: bias, integrator2, Cf2 load, probe and holds
* ----------------------------------------------------------------------------

.subckt slice vdd p1 p1d p2 p2d rst exp exn ixp ixn preset=0
vss vss 0 0
xbias vdd vss ibias1 ibias2 vcmi vocm bias
xd1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* x1 steps to the preset over four samples, then stays at zero
vx xs 0 dc 0 pwl(0 0 4.5u 0 4.501u {preset/2} 8.5u {preset/2} 8.501u 0)
bip ips 0 v=v(vocm)+v(xs)/2
bin ins 0 v=v(vocm)-v(xs)/2
rip ips ip 10k
rin ins in 10k

xdut vdd vss ip in p1 p1d p2 p2d rst vcmi vocm ibias2 op on fp fn integrator2

* ffsum Cf2 with its switches, sum node taken as vcmi
xcfp cfp vcmi cap_cmim w=12.86u l=12.86u m=1
xcfn cfn vcmi cap_cmim w=12.86u l=12.86u m=1
xsfp op p2d cfp vss sg13_lv_nmos w=1u l=1u ng=1
xsfn on p2d cfn vss sg13_lv_nmos w=1u l=1u ng=1
xsvp cfp p1 vocm vss sg13_lv_nmos w=1u l=1u ng=1
xsvn cfn p1 vocm vss sg13_lv_nmos w=1u l=1u ng=1

* Tian probe, op/on to fp/fn
vmp op opx dc 0
vmn on onx dc 0
etp fp opx exp 0 1
etn fn onx exn 0 1
gtp 0 op ixp 0 1
gtn 0 on ixn 0 1

* Holds of the charge-held nodes. 1e12 H is open at every loop frequency and
* carries no useful current within the transient, while the .ac operating
* point takes the source values, which are set to the periodic steady state.
lhinp xdut.inp hinp 1e12
lhinn xdut.inn hinn 1e12
lhbp  xdut.bp  hbp  1e12
lhbn  xdut.bn  hbn  1e12
vhinp hinp 0 dc {0.21*vdd}
vhinn hinn 0 dc {0.21*vdd}
vhbp  hbp  0 dc {0.21*vdd}
vhbn  hbn  0 dc {0.21*vdd}
vhctrl hset 0 dc 0.35

* The CMFB node is held by a servo on the output common mode. Its open-loop
* common-mode gain makes a plain hold of a few tens of uV move the outputs by
* tens of mV at dc.
vhocm htarget 0 dc {0.42*vdd}
bhctrl hctrl 0 v=v(hset) - 10*(v(htarget) - (v(op) + v(on))/2)
lhctrl xdut.ctrl hctrl 1e12
.ends

xa vdd p1 p1d p2 p2d rst exp exn ixp ixn slice preset=0
xb vdd p1 p1d p2 p2d rst exp exn ixp ixn slice preset=0.24
xc vdd p1 p1d p2 p2d rst exp exn ixp ixn slice preset=-0.24

* Start the divider taps settled, because their decoupling takes several us
* to charge. The cap_cmim model puts its capacitance behind an internal node
* (1), which needs its own initial condition.
.ic v(xa.vcmi)={0.21*vdd} v(xb.vcmi)={0.21*vdd} v(xc.vcmi)={0.21*vdd}
.ic v(xa.vocm)={0.42*vdd} v(xb.vocm)={0.42*vdd} v(xc.vocm)={0.42*vdd}
.ic v(xa.xbias.xc1.1)={0.21*vdd} v(xb.xbias.xc1.1)={0.21*vdd} v(xc.xbias.xc1.1)={0.21*vdd}
.ic v(xa.xbias.xc2.1)={0.42*vdd} v(xb.xbias.xc2.1)={0.42*vdd} v(xc.xbias.xc2.1)={0.42*vdd}

* A 1e12 ohm shunt on every node lets the .ac operating point converge at
* ss_cold with the holds in place.
.option rshunt=1e12

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Periodic steady state
* ----------------------------------------------------------------------------

* uic skips the operating point, which fails with the holds in place. 20 us
* lets the input common mode, restored by 2/3 per cycle, settle from reset.
tran 2n 20u uic
set pss = $curplot
let vdd_value = v(vdd)[length(v(vdd))-1]

* hold_err is the larger of the cycle-to-cycle change at the sampling
* instants and the departure of the .ac operating point from the samples.
let hold_err = 0
foreach s xa xb xc
  foreach n inp inn bp bn ctrl
    meas tran p1_{$s}_{$n} find v({$s}.xdut.{$n}) at=19.49u
    meas tran p2_{$s}_{$n} find v({$s}.xdut.{$n}) at=19.99u
    meas tran q1_{$s}_{$n} find v({$s}.xdut.{$n}) at=18.49u
    meas tran q2_{$s}_{$n} find v({$s}.xdut.{$n}) at=18.99u
    let hold_err = max(hold_err, abs(p1_{$s}_{$n} - q1_{$s}_{$n}))
    let hold_err = max(hold_err, abs(p2_{$s}_{$n} - q2_{$s}_{$n}))
  end
  meas tran p1_{$s}_ocm find v({$s}.op) at=19.49u
  meas tran p1_{$s}_ocn find v({$s}.on) at=19.49u
  meas tran p2_{$s}_ocm find v({$s}.op) at=19.99u
  meas tran p2_{$s}_ocn find v({$s}.on) at=19.99u
  let p1_{$s}_ocm = (p1_{$s}_ocm + p1_{$s}_ocn)/2
  let p2_{$s}_ocm = (p2_{$s}_ocm + p2_{$s}_ocn)/2
end
let gain_db = 1000
let pm_deg = 1000
let cmfb_pm_deg = 1000
let out_cm_err = 0
let in_cm_err = 0

* ----------------------------------------------------------------------------
* Loop measurements in each phase
* ----------------------------------------------------------------------------

foreach phase 1 2
  if $phase = 1
    alter @vp1[dc] = vdd_value
    alter @vp1d[dc] = vdd_value
    alter @vp2[dc] = 0
    alter @vp2d[dc] = 0
  else
    alter @vp1[dc] = 0
    alter @vp1d[dc] = 0
    alter @vp2[dc] = vdd_value
    alter @vp2d[dc] = vdd_value
  end
  foreach s xa xb xc
    foreach n inp inn bp bn ctrl
      alter @v.{$s}.vh{$n}[dc] = p{$phase}_{$s}_{$n}
    end
    alter @v.{$s}.vhocm[dc] = p{$phase}_{$s}_ocm
  end

  * mode 1 is differential, mode 2 common
  foreach mode 1 2
    if $mode = 1
      set side = -1
      set turn = 180
    else
      set side = 1
      set turn = 0
    end

    alter @vexp[acmag] = 1
    alter @vexn[acmag] = 1
    alter @vexn[acphase] = $turn
    alter @vixp[acmag] = 0
    alter @vixn[acmag] = 0
    ac dec 20 10 10g
    set vrun = $curplot
    foreach s xa xb xc
      let va_{$s} = (v({$s}.op) + $side*v({$s}.on))/2
    end

    alter @vexp[acmag] = 0
    alter @vexn[acmag] = 0
    alter @vixp[acmag] = 1
    alter @vixn[acmag] = 1
    alter @vixn[acphase] = $turn
    ac dec 20 10 10g
    set irun = $curplot
    foreach s xa xb xc
      let iright = (v.{$s}.vmp#branch + $side*v.{$s}.vmn#branch)/2
      let ileft = 1 - iright
      let ti = ileft/iright
      let tv = -{$vrun}.va_{$s}/({$vrun}.va_{$s} + 1)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_db = db(loop)
      let loop_ph = cph(loop)*180/pi
      * Gain is read at 1 kHz. Below about 100 Hz the off switches at the OTA
      * inputs shunt the held nodes, which a clocked integrator never sees.
      * A failed meas keeps the preset value, which fails the row.
      let low_db_{$s} = -1000
      let ph_{$s} = -180
      meas ac low_db_{$s} find loop_db at=1k
      meas ac ph_{$s} find loop_ph when loop_db=0 fall=1
      let margin_{$s} = 180 + ph_{$s}
      setplot $pss
      if $mode = 1
        let pm_deg = min(pm_deg, {$irun}.margin_{$s})
        if $phase = 2
          let gain_db = min(gain_db, {$irun}.low_db_{$s})
        end
      else
        let cmfb_pm_deg = min(cmfb_pm_deg, {$irun}.margin_{$s})
      end
      setplot $irun
    end
  end

  op
  set oprun = $curplot
  foreach s xa xb xc
    let ocm_{$s} = (v({$s}.op) + v({$s}.on))/2 - v({$s}.vocm)
    let icm_{$s} = (v({$s}.xdut.inp) + v({$s}.xdut.inn))/2 - v({$s}.vcmi)
    foreach n inp inn bp bn ctrl
      let v_{$s}_{$n} = v({$s}.xdut.{$n})
    end
  end
  setplot $pss
  foreach s xa xb xc
    let candidate = {$oprun}.ocm_{$s}
    if abs(candidate) > abs(out_cm_err)
      let out_cm_err = candidate
    end
    let candidate = {$oprun}.icm_{$s}
    if abs(candidate) > abs(in_cm_err)
      let in_cm_err = candidate
    end
    foreach n inp inn bp bn ctrl
      let hold_err = max(hold_err, abs({$oprun}.v_{$s}_{$n} - p{$phase}_{$s}_{$n}))
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let out_cm_err_mv = out_cm_err*1000
let in_cm_err_mv = in_cm_err*1000
let hold_err_mv = hold_err*1000
print gain_db pm_deg cmfb_pm_deg out_cm_err_mv in_cm_err_mv hold_err_mv
.endc
.end
