* sampler bench: path resistance, pin load, tracking, charge injection and release timing
.include ../spice/cdac.spice
.include reference.spice
.param itest=20u

* supplies and references
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 5
vrefp_src vrefp_s 0 {0.9+vr/2}
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 {0.9-vr/2}
rrefn vrefn_s vrefn 5

* inputs through 50 ohm: 0 V, then -0.8 V in a long first track with a 10 mV step on vinp for the
* pin load, then one level per frame: +0.8, 0, +0.4, -0.4, +0.8 in cal mode, -0.8, -0.2 V.
* The +0.8 V frame swings its input to -0.8 V after C1, for the error of the held value in hold.
vinp_src vinp_s 0 pwl(0n 0.9 3n 0.9 3.05n 0.91 10n 0.91 10.05n 0.5 40n 0.5 40.05n 1.3 50.1n 1.3 50.15n 0.5 65n 0.5
+ 65.05n 0.9 78n 0.9 78.05n 0.91 90n 0.91 90.05n 1.1 115n 1.1 115.05n 0.7 140n 0.7 140.05n 1.3 165n 1.3
+ 165.05n 0.5 190n 0.5 190.05n 0.8)
vinn_src vinn_s 0 pwl(0n 0.9 10n 0.9 10.05n 1.3 40n 1.3 40.05n 0.5 50.1n 0.5 50.15n 1.3 65n 1.3 65.05n 0.9 90n 0.9
+ 90.05n 0.7 115n 0.7 115.05n 1.1 140n 1.1 140.05n 0.5 165n 0.5 165.05n 1.3 190n 1.3 190.05n 1.0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* test current out of each top plate while the first track lasts, for the path resistance
itestp topp 0 pwl(0 0 7n 0 7.1n {itest} 9.9n {itest} 10n 0 17n 0 17.1n {itest} 19.9n {itest} 20n 0)
itestn topn 0 pwl(0 0 7n 0 7.1n {itest} 9.9n {itest} 10n 0 17n 0 17.1n {itest} 19.9n {itest} 20n 0)

* 200 MHz clock; a 20 ns first track, then frames of SAMPLE and C1 to C4 from 40.2 ns
vclk clk_s 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5.0n)
vtrack track_s 0 pwl(0n 0 0.2n 0 0.25n {vdd} 20.2n {vdd} 20.25n 0 40.2n 0 40.25n {vdd} 45.2n {vdd} 45.25n 0 65.2n 0
+ 65.25n {vdd} 70.2n {vdd} 70.25n 0 90.2n 0 90.25n {vdd} 95.2n {vdd} 95.25n 0 115.2n 0 115.25n {vdd}
+ 120.2n {vdd} 120.25n 0 140.2n 0 140.25n {vdd} 145.2n {vdd} 145.25n 0 165.2n 0 165.25n {vdd}
+ 170.2n {vdd} 170.25n 0 190.2n 0 190.25n {vdd} 195.2n {vdd} 195.25n 0)
* cal mode for the frame at 140.2 ns, taken at the fall of the C4 before it
vcal cal_s 0 pwl(0n 0 137.7n 0 137.75n {vdd} 162.7n {vdd} 162.75n 0)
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
save v(topp) v(topn) v(vinp) v(vinn) v(vinp_s) v(half) v(vdd) v(smp_b) v(clkc) v(xsampler.gn) v(xsampler.gp)
tran 10p 215.2n
let lsb = 0.0125
let dropp = v(vinp) - v(topp)
let dropn = v(vinn) - v(topn)
let top = v(topp) - v(topn)
let pins = v(vinp) - v(vinn)
let common = (v(topp) + v(topn)) / 2
let pin_current = (v(vinp_s) - v(vinp)) / 50
let low10 = 0.1 * v(vdd)[0]
let high90 = 0.9 * v(vdd)[0]

* mark every measure, so that one that finds no event is caught below
let unset = 1e30
echo "path resistance, pin to top plate, while tracking"
let dp_mid0 = unset
meas tran dp_mid0 find dropp at=6.9n
let dp_mid1 = unset
meas tran dp_mid1 find dropp at=9.8n
let dp_low0 = unset
meas tran dp_low0 find dropp at=16.9n
let dp_low1 = unset
meas tran dp_low1 find dropp at=19.8n
let dn_high0 = unset
meas tran dn_high0 find dropn at=16.9n
let dn_high1 = unset
meas tran dn_high1 find dropn at=19.8n
echo "pin load from the charge of a 10 mV step, tracking and holding"
let q_track = unset
meas tran q_track integ pin_current from=3.0n to=6.9n
let q_hold = unset
meas tran q_hold integ pin_current from=78.0n to=82.5n
echo "tracking at the end of SAMPLE"
let top_fs = unset
meas tran top_fs find top at=45.1n
let pins_fs = unset
meas tran pins_fs find pins at=45.1n
let top_hs = unset
meas tran top_hs find top at=70.1n
let pins_hs = unset
meas tran pins_hs find pins at=70.1n
let top_cal = unset
meas tran top_cal find top at=145.1n
let top_exit = unset
meas tran top_exit find top at=170.1n
let pins_exit = unset
meas tran pins_exit find pins at=170.1n
let top_weak = unset
meas tran top_weak find top at=195.1n
let pins_weak = unset
meas tran pins_weak find pins at=195.1n
echo "held values 4.8 ns after the sampler opens, with the comparator back in reset"
let pins_m8 = unset
meas tran pins_m8 find pins at=20.1n
let held_m8 = unset
meas tran held_m8 find top at=25.0n
let pins_p8 = unset
meas tran pins_p8 find pins at=45.1n
let held_p8 = unset
meas tran held_p8 find top at=50.0n
let pins_0 = unset
meas tran pins_0 find pins at=70.1n
let held_0 = unset
meas tran held_0 find top at=75.0n
let pins_p4 = unset
meas tran pins_p4 find pins at=95.1n
let held_p4 = unset
meas tran held_p4 find top at=100.0n
let pins_m4 = unset
meas tran pins_m4 find pins at=120.1n
let held_m4 = unset
meas tran held_m4 find top at=125.0n
let held_cal = unset
meas tran held_cal find top at=150.0n
let common_0 = unset
meas tran common_0 find common at=75.0n
let common_cal = unset
meas tran common_cal find common at=150.0n
echo "held value 15 ns after a full-scale swing of the input in hold"
let held_late_p8 = unset
meas tran held_late_p8 find top at=64.9n
echo "release after smp_b rises, frame at 40.2 ns"
let t_smpb = unset
meas tran t_smpb when v(smp_b)=v(half) rise=2
let t_native = unset
meas tran t_native when v(xsampler.gn)=$&low10 fall=2
let t_pfet = unset
meas tran t_pfet when v(xsampler.gp)=$&high90 rise=2
let t_clkc = unset
meas tran t_clkc when v(clkc)=v(half) rise=1 from=45.2n

* stop without figures if any measure found no event
let missing = 0
foreach name dp_mid0 dp_mid1 dp_low0 dp_low1 dn_high0 dn_high1 q_track q_hold top_fs pins_fs top_hs pins_hs top_cal top_exit pins_exit top_weak pins_weak pins_m8 held_m8 pins_p8 held_p8 pins_0 held_0 pins_p4 held_p4 pins_m4 held_m4 held_cal common_0 common_cal held_late_p8 t_smpb t_native t_pfet t_clkc
  if $name eq unset
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

let ron_mid_p_ohm = (dp_mid1 - dp_mid0) / 20e-6
let ron_0v5_ohm = (dp_low1 - dp_low0) / 20e-6
let ron_1v3_ohm = (dn_high1 - dn_high0) / 20e-6
print ron_mid_p_ohm ron_0v5_ohm ron_1v3_ohm

let pin_load_track_ff = 1e15 * q_track / 0.01
let pin_load_hold_ff = 1e15 * q_hold / 0.01
print pin_load_track_ff pin_load_hold_ff

let track_full_step_lsb = (top_fs - pins_fs) / lsb
let track_half_step_lsb = (top_hs - pins_hs) / lsb
let track_to_0v8_lsb = (top_weak - pins_weak) / lsb
let track_cal_entry_lsb = top_cal / lsb
let track_after_cal_lsb = (top_exit - pins_exit) / lsb
print track_full_step_lsb track_half_step_lsb track_to_0v8_lsb track_cal_entry_lsb track_after_cal_lsb

let inject_minus_fs_mv = 1000 * (held_m8 - pins_m8)
let inject_plus_fs_mv = 1000 * (held_p8 - pins_p8)
let inject_zero_mv = 1000 * (held_0 - pins_0)
let inject_cal_mv = 1000 * held_cal
let gain = (held_p8 - held_m8) / (pins_p8 - pins_m8)
let gain_error_pct = 100 * (gain - 1)
let line_p4 = held_0 + gain * (pins_p4 - pins_0)
let line_m4 = held_0 + gain * (pins_m4 - pins_0)
let bow_plus_half_mv = 1000 * (held_p4 - line_p4)
let bow_minus_half_mv = 1000 * (held_m4 - line_m4)
let common_shift_mv = 1000 * (common_0 - 0.9)
let common_shift_cal_mv = 1000 * (common_cal - 0.9)
let common_cal_minus_normal_mv = common_shift_cal_mv - common_shift_mv
print inject_minus_fs_mv inject_plus_fs_mv inject_zero_mv inject_cal_mv gain_error_pct
print bow_plus_half_mv bow_minus_half_mv
print common_shift_mv common_shift_cal_mv common_cal_minus_normal_mv
let hold_error_lsb = (held_late_p8 - held_p8) / lsb
print hold_error_lsb

let release_native_ps = 1e12 * (t_native - t_smpb)
let release_pfet_ps = 1e12 * (t_pfet - t_smpb)
let release_ps = release_native_ps
if release_pfet_ps gt release_ps
  let release_ps = release_pfet_ps
end
let clkc_after_release_ps = 1e12 * (t_clkc - t_smpb) - release_ps
print release_native_ps release_pfet_ps release_ps clkc_after_release_ps
.endc
.end
