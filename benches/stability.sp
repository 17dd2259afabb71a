pyrstag stage stability, differential and common mode, 1 to 150 GHz

* supplies
vvcc vcc 0 dc {vdd}
vvddb vddb 0 dc {vddb}

.include benches/stage_fixture.spice

* fixture with the wire loads of the top level
.subckt stab_fixture inp inn outp outn vbase rep vcc inom=8m rct=250 cwb=4f cwc=4f
+ a1p=0 a1n=0 a2p=0 a2n=0
xbias inp inn outp outn vbase rep vcc stage_fixture inom={inom} rct={rct}
+ a1p={a1p} a1n={a1n} a2p={a2p} a2n={a2n}
xwbp inp 0 cparasitic c={cwb}
xwbn inn 0 cparasitic c={cwb}
xwcp outp 0 cparasitic c={cwc}
xwcn outn 0 cparasitic c={cwc}
.ends stab_fixture

* fixture of a drawn stage, whose wiring comes with its extracted netlist
.subckt drawn_fixture inp inn outp outn vbase rep vcc inom=8m rct=250 a1p=0 a1n=0 a2p=0 a2n=0
xbias inp inn outp outn vbase rep vcc stage_fixture inom={inom} rct={rct}
+ a1p={a1p} a1n={a1n} a2p={a2p} a2n={a2n}
.ends drawn_fixture

* stage 1: 6 mA, replica 2 mA, R_ct 1000 ohm
xs1d1 b1d1p b1d1n c1d1p c1d1n vb1d1 r1d1 vcc 0 pa_stage1
xf1d1 b1d1p b1d1n c1d1p c1d1n vb1d1 r1d1 vcc stab_fixture inom=2m rct=1000 cwb=4f cwc=4f a1p=0.5 a1n=-0.5
xs1d2 b1d2p b1d2n c1d2p c1d2n vb1d2 r1d2 vcc 0 pa_stage1
xf1d2 b1d2p b1d2n c1d2p c1d2n vb1d2 r1d2 vcc stab_fixture inom=2m rct=1000 cwb=4f cwc=4f a2p=0.5 a2n=-0.5
xs1c1 b1c1p b1c1n c1c1p c1c1n vb1c1 r1c1 vcc 0 pa_stage1
xf1c1 b1c1p b1c1n c1c1p c1c1n vb1c1 r1c1 vcc stab_fixture inom=2m rct=1000 cwb=4f cwc=4f a1p=1 a1n=1
xs1c2 b1c2p b1c2n c1c2p c1c2n vb1c2 r1c2 vcc 0 pa_stage1
xf1c2 b1c2p b1c2n c1c2p c1c2n vb1c2 r1c2 vcc stab_fixture inom=2m rct=1000 cwb=4f cwc=4f a2p=1 a2n=1

* stage 2: 12 mA, replica 4 mA, R_ct 500 ohm
xs2d1 b2d1p b2d1n c2d1p c2d1n vb2d1 r2d1 vcc 0 pa_stage2
xf2d1 b2d1p b2d1n c2d1p c2d1n vb2d1 r2d1 vcc stab_fixture inom=4m rct=500 cwb=5f cwc=5f a1p=0.5 a1n=-0.5
xs2d2 b2d2p b2d2n c2d2p c2d2n vb2d2 r2d2 vcc 0 pa_stage2
xf2d2 b2d2p b2d2n c2d2p c2d2n vb2d2 r2d2 vcc stab_fixture inom=4m rct=500 cwb=5f cwc=5f a2p=0.5 a2n=-0.5
xs2c1 b2c1p b2c1n c2c1p c2c1n vb2c1 r2c1 vcc 0 pa_stage2
xf2c1 b2c1p b2c1n c2c1p c2c1n vb2c1 r2c1 vcc stab_fixture inom=4m rct=500 cwb=5f cwc=5f a1p=1 a1n=1
xs2c2 b2c2p b2c2n c2c2p c2c2n vb2c2 r2c2 vcc 0 pa_stage2
xf2c2 b2c2p b2c2n c2c2p c2c2n vb2c2 r2c2 vcc stab_fixture inom=4m rct=500 cwb=5f cwc=5f a2p=1 a2n=1

* stage 3: 48 mA, replica 8 mA, R_ct 250 ohm
xs3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc 0 t3d1 rt3d1 pa_stage3
xf3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc drawn_fixture inom=8m rct=250 a1p=0.5 a1n=-0.5
xs3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc 0 t3d2 rt3d2 pa_stage3
xf3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc drawn_fixture inom=8m rct=250 a2p=0.5 a2n=-0.5
xs3c1 b3c1p b3c1n c3c1p c3c1n vb3c1 r3c1 vcc 0 t3c1 rt3c1 pa_stage3
xf3c1 b3c1p b3c1n c3c1p c3c1n vb3c1 r3c1 vcc drawn_fixture inom=8m rct=250 a1p=1 a1n=1
xs3c2 b3c2p b3c2n c3c2p c3c2n vb3c2 r3c2 vcc 0 t3c2 rt3c2 pa_stage3
xf3c2 b3c2p b3c2n c3c2p c3c2n vb3c2 r3c2 vcc drawn_fixture inom=8m rct=250 a2p=1 a2n=1

.control
set num_threads=1

* check the bias of each stage
op
let biased = 0
let inom_s1_ma = 2
let inom_s2_ma = 4
let inom_s3_ma = 8
foreach s 1 2 3
  let irep_s{$s}_ma = 1e3*i(v.xf{$s}d1.xbias.vrep)
  let ic_s{$s}_ma = 1e3*(i(l.xf{$s}d1.xbias.lcp) + i(l.xf{$s}d1.xbias.lcn))
  let vbase_s{$s}_v = v(vb{$s}d1)
  print irep_s{$s}_ma ic_s{$s}_ma vbase_s{$s}_v
  let error = abs(irep_s{$s}_ma - inom_s{$s}_ma)
  let limit = 0.01*inom_s{$s}_ma
  if error < limit
    let biased = biased + 1
  end
end
set stages_biased = "$&biased"

* 0.25 GHz steps, so point 108 is 28 GHz and point 236 is 60 GHz
ac lin 597 1e9 150e9

* Mode two-ports from the short-circuit currents of the four copies of each
* stage (d1, d2: differential drive at the bases, then the collectors; c1, c2:
* the same in common mode), then mu by Edwards-Sinsky
let mu_min = 1e9
let mu_min_150 = 1e9
let mu_min_150_at_ghz = 0
let mu_min_150_stage = 0
set worst_mode = none
let measured = 0
foreach s 1 2 3
  let dm_z0 = 100
  let dm_y11 = (-i(v.xf{$s}d1.xbias.v1p) + i(v.xf{$s}d1.xbias.v1n))/2
  let dm_y21 = (-i(v.xf{$s}d1.xbias.v2p) + i(v.xf{$s}d1.xbias.v2n))/2
  let dm_y12 = (-i(v.xf{$s}d2.xbias.v1p) + i(v.xf{$s}d2.xbias.v1n))/2
  let dm_y22 = (-i(v.xf{$s}d2.xbias.v2p) + i(v.xf{$s}d2.xbias.v2n))/2
  let cm_z0 = 25
  let cm_y11 = -i(v.xf{$s}c1.xbias.v1p) - i(v.xf{$s}c1.xbias.v1n)
  let cm_y21 = -i(v.xf{$s}c1.xbias.v2p) - i(v.xf{$s}c1.xbias.v2n)
  let cm_y12 = -i(v.xf{$s}c2.xbias.v1p) - i(v.xf{$s}c2.xbias.v1n)
  let cm_y22 = -i(v.xf{$s}c2.xbias.v2p) - i(v.xf{$s}c2.xbias.v2n)
  foreach mode dm cm
    let z0 = {$mode}_z0
    let y11 = {$mode}_y11
    let y12 = {$mode}_y12
    let y21 = {$mode}_y21
    let y22 = {$mode}_y22
    let a11 = z0*y11
    let a12 = z0*y12
    let a21 = z0*y21
    let a22 = z0*y22
    let den = (1 + a11)*(1 + a22) - a12*a21
    let s11 = ((1 - a11)*(1 + a22) + a12*a21)/den
    let s22 = ((1 + a11)*(1 - a22) + a12*a21)/den
    let s12 = -2*a12/den
    let s21 = -2*a21/den
    let delta = s11*s22 - s12*s21
    let mu = real((1 - mag(s11)^2)/(mag(s22 - delta*conj(s11)) + mag(s12*s21)))

    * least mu to 60 GHz and to 150 GHz, with their frequencies
    let mu_low = vecmin(mu[0,236])
    let mu_top = vecmin(mu)
    let at = 0
    let top_at = 0
    let k = 0
    while k < length(mu)
      if k < 237
        if mu[k] = mu_low
          let at = real(frequency[k])/1e9
        end
      end
      if mu[k] = mu_top
        let top_at = real(frequency[k])/1e9
      end
      let k = k + 1
    end
    let mu_s{$s}_{$mode} = mu_low
    let mu_s{$s}_{$mode}_at_ghz = at
    let mu150_s{$s}_{$mode} = mu_top
    let mu150_s{$s}_{$mode}_at_ghz = top_at

    * maximum available or stable gain at 28 GHz
    let s11_28 = s11[108]
    let s22_28 = s22[108]
    let loop_28 = mag(s12[108]*s21[108])
    let kr = (1 - mag(s11_28)^2 - mag(s22_28)^2 + mag(delta[108])^2)/(2*loop_28)
    let gmax = mag(s21[108]/s12[108])
    if kr > 1
      let gmax = gmax*(kr - sqrt(kr^2 - 1))
    end
    let gmax_s{$s}_{$mode}_28g_db = db(gmax)
    print mu_s{$s}_{$mode} mu_s{$s}_{$mode}_at_ghz mu150_s{$s}_{$mode} mu150_s{$s}_{$mode}_at_ghz gmax_s{$s}_{$mode}_28g_db

    * count the figures that are numbers
    if mu_low > -1e9
      if mu_low < 1e9
        let measured = measured + 1
      end
    end
    if mu_top > -1e9
      if mu_top < 1e9
        let measured = measured + 1
      end
    end
    if mu_low < mu_min
      let mu_min = mu_low
    end
    if mu_top < mu_min_150
      let mu_min_150 = mu_top
      let mu_min_150_at_ghz = top_at
      let mu_min_150_stage = $s
      set worst_mode = $mode
    end
  end
end

* Report zero unless all twelve figures are numbers and every replica sat at
* its nominal current, so that a broken run can never pass.
if $stages_biased < 3
  echo "stability: a stage is not at its nominal bias"
  let mu_min = 0
  let mu_min_150 = 0
end
if measured < 12
  echo "stability: a mu figure is not a number"
  let mu_min = 0
  let mu_min_150 = 0
end
print mu_min mu_min_150 mu_min_150_at_ghz mu_min_150_stage
echo "stability: least mu to 150 GHz in stage $&mu_min_150_stage, mode $worst_mode"
.endc
.end
