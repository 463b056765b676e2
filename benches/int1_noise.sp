int1_noise   first integrator noise, chopped and unchopped
* ----------------------------------------------------------------------------
* int1_noise.sp   first integrator noise, chopped and unchopped
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/int1_dut.inc
.include $ROOT/benches/include/chopper.inc
.include $ROOT/benches/include/int1_holds.inc

* Tian probe, used here to read the feedback factor
vprobep fp op dc 0 ac 0
vproben fn on dc 0 ac 0
iprobep 0  fp dc 0 ac 0
iproben 0  fn dc 0 ac 0

* charge across each Cs1, noiseless
ecsp  csplus 0      xdut.ap xdut.tp 1
ecsn  csdiff csplus xdut.tn xdut.an 1

* every node gets a noiseless DC path for the first operating point
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* rst falls after the p1 of cycle 1, and X = 0 is sampled every cycle
vrst  rsts  0 pwl(0 {vdd} 1.506u {vdd} 1.507u 0)
vp1x  p1xs  0 pulse({vdd} 0 504n 1n 1n 510n 1u)
vp1y  p1ys  0 0

vxp   xps   0 0.25 ac 1
vxn   xns   0 0.25
vyp   yps   0 0.25
vyn   yns   0 0.25

.control

* ----------------------------------------------------------------------------
* Periodic state at x1 = 0, then both static phases in the ch state
* ----------------------------------------------------------------------------

set held = ( xdut.sump xdut.sumn xdut.cmc op on xload2.inp xload2.inn xload2.ctrl x2p x2n sp sn xloadc.q )
compose heldp1 values 1 1 1 1 1 1 1 1 1 1 0 0 1
let closed = 0
let k = 0
save $held vdd fp fn
tran 1n 5u 0 10n
meas tran vdd_v find v(vdd) at=1u
set vdd_v = $&vdd_v
alter @vrst[pwl]   = [ 0 0 1 0 ]
alter @vlatch[pwl]  = [ 0 0 1 0 ]
alter @vcmp[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vch[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vchb[pulse] = [ 0 0 0 1n 1n 1 2 ]

* p1, sampling: noise across Cs1
alter @vp1[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp1x[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp2[pulse]  = [ 0 0 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ 0 0 0 1n 1n 1 2 ]
let k = 0
foreach node $held
  meas tran snapshot find v($node) at=4.49u
  let closed = heldp1[k]
  let k = k + 1
  set kk = $&k
  alter v.xhold{$kk}.vhold dc = $&snapshot
  if closed > 0
    alter l.xhold{$kk}.lhold = 1e18
    alter r.xhold{$kk}.rhold = 1
  end
end
delete all
noise v(csdiff) vxp dec 10 1 1g
let sampled_v2 = onoise_total ^ 2
set sampled_v2 = $&sampled_v2

* p2, integrating: output noise with each device's share
setplot tran1
alter @vp1[pulse]  = [ 0 0 0 1n 1n 1 2 ]
alter @vp1d[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp1x[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vp2[pulse]  = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
alter @vp2d[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1 2 ]
let k = 0
foreach node $held
  meas tran snapshot find v($node) at=4.99u
  let k = k + 1
  set kk = $&k
  alter v.xhold{$kk}.vhold dc = $&snapshot
  alter l.xhold{$kk}.lhold = 1e18
  alter r.xhold{$kk}.rhold = 1
end
noise v(csdiff) vxp dec 20 1 1g 1

* feedback factor from the sum nodes' share of a probe step
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 1 1g
let beta = mag((v(xdut.sump) - v(xdut.sumn)) / (v(fp) - v(fn)))
meas ac beta_low find beta at=1k
set beta_low = $&beta_low
alter vprobep acmag=0
alter vproben acmag=0
alter vproben acphase=0

* ----------------------------------------------------------------------------
* Input-referred noise and its in-band totals
* ----------------------------------------------------------------------------

* What a sample leaves behind is the charge across Cs1 when its switches
* open, so the noise across Cs1 is referred one for one to X or Y in both
* phases. In p2 the sum nodes follow OTA1's input noise, and its share of
* the noise across Cs1 is OTA1's input-referred noise.
*
* The static phase leaves the sum nodes floating, so below a few kHz the
* gate-current noise of every device on them integrates as 1/f^2, which the
* switched circuit clears each cycle. OTA1's flicker noise is therefore read
* at 10 kHz (point 80) as each device's flicker part and carried down to
* 15 Hz as 1/f, and the white floor is read at 316 kHz (point 110). The input
* pair and the sinks are chopped, so their flicker moves to fs/2 and the
* chopped total keeps only the other devices' flicker.
* noise1 and noise2 hold the p1 run, noise3 and noise4 the p2 run.
setplot noise3
let white = onoise_spectrum[110] ^ 2
let flicker_kept = 0
set pmos_kept = ( xmpr xmpt xmpc1 xmpc2 xmps1 xmps2 xmpa xmpb xmpct xmpcb xmbta xmbia xmbra xmbtb xmbib xmbrb )
set nmos_kept = ( xmnc1 xmnc2 xmnac xmna xmnb xmncb xmbma xmbda xmbmb xmbdb )
foreach device $pmos_kept
  let flicker_kept = flicker_kept + onoise_n.xdut.xota.{$device}.nsg13_lv_pmos_flicker[80] ^ 2 * 1e4
end
foreach device $nmos_kept
  let flicker_kept = flicker_kept + onoise_n.xdut.xota.{$device}.nsg13_lv_nmos_flicker[80] ^ 2 * 1e4
end

* the chopped input pair and sinks
let flicker_all = flicker_kept
foreach device xmp1 xmp2
  let flicker_all = flicker_all + onoise_n.xdut.xota.{$device}.nsg13_lv_pmos_flicker[80] ^ 2 * 1e4
end
foreach device xmn1 xmn2
  let flicker_all = flicker_all + onoise_n.xdut.xota.{$device}.nsg13_lv_nmos_flicker[80] ^ 2 * 1e4
end

* noise across Cs1 above 2 kHz, which the end of p2 samples
let freq = real(frequency)
let total = onoise_spectrum ^ 2
let wideband = 0
let points = length(freq)
let k = 0
while k < points - 1
  if freq[k] >= 2e3
    let wideband = wideband + (total[k] + total[k + 1]) / 2 * (freq[k + 1] - freq[k])
  end
  let k = k + 1
end

* In band from 15 Hz (one bin of a 2^16-point record) to 1.953 kHz. The
* sampled noise of both phases is white over fs/2, so 1/256 of it lies in
* band, and X - Y carries four times the power of one channel.
let decades = log(1953 / 15)
let sampled_v2 = $sampled_v2
let sampled_band = 4 * (sampled_v2 + wideband) / 256
let ota_unchopped = 4 * (white * 1938 + flicker_all * decades)
let ota_chopped = 4 * (white * 1938 + flicker_kept * decades)
let noise_gain = 1 / $beta_low
let flicker_1hz_v = sqrt(flicker_all)
let white_v = sqrt(white)
let inband_unchopped_v2 = sampled_band + ota_unchopped
let inband_chopped_v2 = sampled_band + ota_chopped
let sndr_unchopped_db = 10 * log10(0.02 / inband_unchopped_v2)
let sndr_chopped_db = 10 * log10(0.02 / inband_chopped_v2)

echo Left out: the gate charge that the input chopper swaps between the sum
echo nodes (about 0.6 kT/Cs1 a cycle), the chopped flicker folded back from
echo fs/2, the gate-current noise on the sum nodes, and the flicker of the
echo bias cell and the later stages. .noise sees each phase as a static
echo circuit, and ngspice has no periodic noise analysis.
print noise_gain flicker_1hz_v white_v sampled_v2 wideband sampled_band
print ota_unchopped ota_chopped inband_unchopped_v2 inband_chopped_v2
print sndr_unchopped_db sndr_chopped_db
.endc

.end
