pyrstag stage Y parameters, differential mode, typical corner

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOSlv.lib mos_tt
.include ../netlist/pa_stage1.spice
.include ../netlist/pa_stage2.spice
.include ../extracted/pa_stage3.spice
.param vdd=0.9 vddb=1.2
.temp 27
.option reltol=1e-4

vvcc vcc 0 dc {vdd}

* bias fixture of the stability testbench, without its wire loads
.include ../../benches/stage_fixture.spice

* copy 1 of each stage is driven at the bases, copy 2 at the collectors
xs1d1 b1d1p b1d1n c1d1p c1d1n vb1d1 r1d1 vcc 0 pa_stage1
xf1d1 b1d1p b1d1n c1d1p c1d1n vb1d1 r1d1 vcc stage_fixture inom=2m rct=1000 a1p=0.5 a1n=-0.5
xs1d2 b1d2p b1d2n c1d2p c1d2n vb1d2 r1d2 vcc 0 pa_stage1
xf1d2 b1d2p b1d2n c1d2p c1d2n vb1d2 r1d2 vcc stage_fixture inom=2m rct=1000 a2p=0.5 a2n=-0.5
xs2d1 b2d1p b2d1n c2d1p c2d1n vb2d1 r2d1 vcc 0 pa_stage2
xf2d1 b2d1p b2d1n c2d1p c2d1n vb2d1 r2d1 vcc stage_fixture inom=4m rct=500 a1p=0.5 a1n=-0.5
xs2d2 b2d2p b2d2n c2d2p c2d2n vb2d2 r2d2 vcc 0 pa_stage2
xf2d2 b2d2p b2d2n c2d2p c2d2n vb2d2 r2d2 vcc stage_fixture inom=4m rct=500 a2p=0.5 a2n=-0.5
* drive detector on the stage-2 collectors, undriven, from its own 10 uA bias
.include ../netlist/pa_boost.spice
vvddb vddb 0 dc {vddb}
ibias vddb dib 10u
xmbias dib dib 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
vtap tap 0 dc 0.88
vline line 0 dc 0.9
xdet2d1 c2d1p c2d1n tap tap dib vddb 0 line detd1 pa_boost
xdet2d2 c2d2p c2d2n tap tap dib vddb 0 line detd2 pa_boost
xs3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc 0 t3d1 rt3d1 pa_stage3
xf3d1 b3d1p b3d1n c3d1p c3d1n vb3d1 r3d1 vcc stage_fixture inom=8m rct=250 a1p=0.5 a1n=-0.5
xs3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc 0 t3d2 rt3d2 pa_stage3
xf3d2 b3d2p b3d2n c3d2p c3d2n vb3d2 r3d2 vcc stage_fixture inom=8m rct=250 a2p=0.5 a2n=-0.5

.control
set num_threads=1
shell rm -f stage_y.csv stage_y.csv.part

* check the bias
op
let biased = 0
let inom_s1_ma = 2
let inom_s2_ma = 4
let inom_s3_ma = 8
foreach s 1 2 3
  let irep_s{$s}_ma = 1e3*i(v.xf{$s}d1.vrep)
  let ic_s{$s}_ma = 1e3*(i(l.xf{$s}d1.lcp) + i(l.xf{$s}d1.lcn))
  print irep_s{$s}_ma ic_s{$s}_ma
  let error = abs(irep_s{$s}_ma - inom_s{$s}_ma)
  let limit = 0.01*inom_s{$s}_ma
  if error < limit
    let biased = biased + 1
  end
end
set stages_biased = "$&biased"

ac lin 201 10e9 60e9

* write one row a frequency and stage
echo "stage,f_hz,y11_re,y11_im,y12_re,y12_im,y21_re,y21_im,y22_re,y22_im" > stage_y.csv.part
foreach s 1 2 3
  let y11 = (-i(v.xf{$s}d1.v1p) + i(v.xf{$s}d1.v1n))/2
  let y21 = (-i(v.xf{$s}d1.v2p) + i(v.xf{$s}d1.v2n))/2
  let y12 = (-i(v.xf{$s}d2.v1p) + i(v.xf{$s}d2.v1n))/2
  let y22 = (-i(v.xf{$s}d2.v2p) + i(v.xf{$s}d2.v2n))/2
  let k = 0
  while k < length(frequency)
    let f = real(frequency[k])
    let a = real(y11[k])
    let b = imag(y11[k])
    let c = real(y12[k])
    let d = imag(y12[k])
    let e = real(y21[k])
    let g = imag(y21[k])
    let h = real(y22[k])
    let m = imag(y22[k])
    echo "$s,$&f,$&a,$&b,$&c,$&d,$&e,$&g,$&h,$&m" >> stage_y.csv.part
    let k = k + 1
  end
end
* keep the table only when every replica sat at its nominal current
if $stages_biased = 3
  shell mv stage_y.csv.part stage_y.csv
else
  echo "stage_y: a stage is not at its nominal bias, no table written"
end
.endc
.end
