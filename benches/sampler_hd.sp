* sampler distortion: coherent 128-point sine at 40 MS/s, held values after each opening
.include ../spice/cdac.spice
.include reference.spice
* 63 cycles in 128 conversions of 25 ns, -0.5 dBFS
.param fin=19.6875meg
.param amplitude=0.3776

* supplies and references
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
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

* SAMPLE is the first 5 ns of every 25 ns conversion, clocked as in the converter;
* two conversions settle the loop first
vclk clk_s 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5.0n)
vtrack track_s 0 pulse(0 {vdd} 0.2n 50p 50p 4.95n 25n)
vcal cal_s 0 0
* sampler and comparator control as the sequencer builds it: track through an inv4 to smp_b,
* another inv4 to smp, and clkc = clk and smp_b through a NAND2 and an inv4
rclk clk_s clk 50
rtrack track_s track 50
xtrack track smp_b vdd 0 inv4
xsmp smp_b smp vdd 0 inv4
xcc clk smp_b clkc_b vdd 0 nand2
xcd clkc_b clkc vdd 0 inv4

* cal select from minimum inverters
rcal cal_s cal_in 50
xcal1 cal_in cal_b vdd 0 inv
xcal2 cal_b cal vdd 0 inv

* device under test, loaded by both arrays with every bottom plate at vcm, and by the comparator
vlow low 0 0
xsampler vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xcdacp topp low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac
xcdacn topn low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac

* comparator on the top plates, with the core's clkc wire and the sequencer's input gates as loads
xcmp topp topn clkc outp outn valid vdd 0 comparator
cwire_clkc clkc 0 8f
xloadp outp outp_b vdd 0 inv
xloadn outn outn_b vdd 0 inv
xloadv valid vdd valid_b vdd 0 nand2

.control
set num_threads=1
save v(topp) v(topn)
tran 100p 3255.5n
let top = v(topp) - v(topn)

echo "held values 4.8 ns after each opening, with the comparator back in reset, conversions 2 to 129"
let unset = 1e30
let held = vector(128)
let index = 0
while index < 128
  let when = (index + 2) * 25e-9 + 1.0000e-08
  let value = unset
  meas tran value find top at=$&when
  let held[index] = value
  let index = index + 1
end

* stop without figures if any held value was not found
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
