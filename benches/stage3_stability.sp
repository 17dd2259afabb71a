pyrstag power stage stability, differential and common mode, 1 to 150 GHz

* supplies
vvcc vcc 0 dc {vdd}
vvddb vddb 0 dc {vddb}

.include benches/stage_fixture.spice

* The stage's own buses are in the extracted netlist, so the fixture adds
* no wire-load estimate.
* 48 mA, replica 8 mA, R_ct 250 ohm; d1, d2 differential, c1, c2 common mode
xs3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc 0 t3d1 rt3d1 pa_stage3
xf3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc stage_fixture inom=8m rct=250 a1p=0.5 a1n=-0.5
xs3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc 0 t3d2 rt3d2 pa_stage3
xf3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc stage_fixture inom=8m rct=250 a2p=0.5 a2n=-0.5
xs3c1 b3c1p b3c1n c3c1p c3c1n vb3c1 r3c1 vcc 0 t3c1 rt3c1 pa_stage3
xf3c1 b3c1p b3c1n c3c1p c3c1n vb3c1 r3c1 vcc stage_fixture inom=8m rct=250 a1p=1 a1n=1
xs3c2 b3c2p b3c2n c3c2p c3c2n vb3c2 r3c2 vcc 0 t3c2 rt3c2 pa_stage3
xf3c2 b3c2p b3c2n c3c2p c3c2n vb3c2 r3c2 vcc stage_fixture inom=8m rct=250 a2p=1 a2n=1

.control
set num_threads=1

* check the bias of every copy
op
let biased = 0
foreach copy d1 d2 c1 c2
  let irep_ma = 1e3*i(v.xf3{$copy}.vrep)
  let ic_ma = 1e3*(i(l.xf3{$copy}.lcp) + i(l.xf3{$copy}.lcn))
  let vbase_v = v(vb3{$copy})
  print irep_ma ic_ma vbase_v
  if abs(irep_ma - 8) < 0.08
    let biased = biased + 1
  end
end
set copies_biased = "$&biased"

* 0.25 GHz steps, so point 108 is 28 GHz and point 236 is 60 GHz
ac lin 597 1e9 150e9

* Mode two-ports from the short-circuit currents of the four copies, then
* mu by Edwards-Sinsky
let dm_z0 = 100
let dm_y11 = (-i(v.xf3d1.v1p) + i(v.xf3d1.v1n))/2
let dm_y21 = (-i(v.xf3d1.v2p) + i(v.xf3d1.v2n))/2
let dm_y12 = (-i(v.xf3d2.v1p) + i(v.xf3d2.v1n))/2
let dm_y22 = (-i(v.xf3d2.v2p) + i(v.xf3d2.v2n))/2
let cm_z0 = 25
let cm_y11 = -i(v.xf3c1.v1p) - i(v.xf3c1.v1n)
let cm_y21 = -i(v.xf3c1.v2p) - i(v.xf3c1.v2n)
let cm_y12 = -i(v.xf3c2.v1p) - i(v.xf3c2.v1n)
let cm_y22 = -i(v.xf3c2.v2p) - i(v.xf3c2.v2n)
let mu_min = 1e9
let mu_min_150 = 1e9
let mu_min_150_at_ghz = 0
set worst_mode = none
let measured = 0
foreach mode dm cm
  let z0 = {$mode}_z0
  let a11 = z0*{$mode}_y11
  let a12 = z0*{$mode}_y12
  let a21 = z0*{$mode}_y21
  let a22 = z0*{$mode}_y22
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
  let mu_{$mode} = mu_low
  let mu_{$mode}_at_ghz = at
  let mu150_{$mode} = mu_top
  let mu150_{$mode}_at_ghz = top_at

  * maximum available or stable gain at 28 GHz
  let gmax = mag(s21[108]/s12[108])
  let kr = (1 - mag(s11[108])^2 - mag(s22[108])^2 + mag(delta[108])^2)/(2*mag(s12[108]*s21[108]))
  if kr > 1
    let gmax = gmax*(kr - sqrt(kr^2 - 1))
  end
  let gmax_{$mode}_28g_db = db(gmax)
  print mu_{$mode} mu_{$mode}_at_ghz mu150_{$mode} mu150_{$mode}_at_ghz gmax_{$mode}_28g_db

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
    set worst_mode = $mode
  end
end

* Report zero unless all four figures are numbers and every copy sat at its
* nominal current, so that a broken run can never pass.
if $copies_biased < 4
  echo "stage3_stability: a copy is not at its nominal bias"
  let mu_min = 0
  let mu_min_150 = 0
end
if measured < 4
  echo "stage3_stability: a mu figure is not a number"
  let mu_min = 0
  let mu_min_150 = 0
end
print mu_min mu_min_150 mu_min_150_at_ghz
echo "stage3_stability: least mu to 150 GHz in mode $worst_mode"
.endc
.end
