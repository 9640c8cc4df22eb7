* sampler distortion: coherent 128-point sine at 40 MS/s, held values after each opening
.include ../spice/cdac.spice

* Bench-side model of a sequencer output: small logic gate behind an edge source
.subckt seq_out in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt seq_out_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* The sequencer drives smp and smp_b with larger inverters (1.68/3.36 um), modelled the same way
.subckt seq_strong in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt strong_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.param vr=0.97
.param edge=50p
* 63 cycles in 128 samples of 25 ns, -0.5 dBFS
.param fin=19.6875meg
.param amplitude=0.3776

vdd vdd 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 5
vrefp_src vrefp_s 0 {0.9+vr/2}
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 {0.9-vr/2}
rrefn vrefn_s vrefn 5
vinp_src vinp_s 0 sin(0.9 {amplitude} {fin} 0 0 0)
vinn_src vinn_s 0 sin(0.9 {-amplitude} {fin} 0 0 0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* SAMPLE is the first 5 ns of every 25 ns conversion; two conversions settle the loop first
vsmp smp_s 0 pulse(0 {vdd} 0.15n {edge} {edge} {5n-edge} 25n)
vlow low_s 0 0
rsmp smp_s smp_r 50
rlow low_s low 50
xsmp smp_r smp vdd 0 seq_strong
xsmpb smp smp_b vdd 0 strong_inv
xcal low cal vdd 0 seq_out
xcalb cal cal_b vdd 0 seq_out_inv

xsampler vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xcdacp topp low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac
xcdacn topn low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac

* Comparator input, estimate: preamplifier gate and wire
ccompp topp 0 10f
ccompn topn 0 10f

.control
set num_threads=1
save v(topp) v(topn)
tran 100p 3256.5n
let top = v(topp) - v(topn)

echo "held values, 1.35 ns after each opening, conversions 2 to 129"
let unset = 1e30
let held = vector(128)
let index = 0
while index < 128
  let when = (index + 2) * 25e-9 + 6.5e-9
  let value = unset
  meas tran value find top at=$&when
  let held[index] = value
  let index = index + 1
end

* Stop without figures if any held value was not found
if vecmax(abs(held)) eq unset
  echo "error: a held value was not found"
  quit 1
end

echo "spectrum of the held sequence"
let k = vector(128)
let power = vector(65)
let bin = 0
while bin < 65
  let phase = 2 * pi * bin * k / 128
  let real_part = mean(held * cos(phase))
  let imag_part = mean(held * sin(phase))
  let power[bin] = real_part * real_part + imag_part * imag_part
  let bin = bin + 1
end
let fundamental = power[63]
let hd2_dbc = 10 * log10(power[2] / fundamental)
let hd3_dbc = 10 * log10(power[61] / fundamental)
let hd5_dbc = 10 * log10(power[59] / fundamental)
let rest = 65 * mean(power) - power[0] - fundamental
let sndr_db = 10 * log10(fundamental / rest)
let amplitude_v = 2 * sqrt(fundamental)
print amplitude_v hd2_dbc hd3_dbc hd5_dbc sndr_db
.endc
.end
