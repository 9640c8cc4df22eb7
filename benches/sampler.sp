* sampler bench: path resistance, tracking, charge injection in both modes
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
.param itest=20u

* Supply and references through their source impedance
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 5
vrefp_src vrefp_s 0 {0.9+vr/2}
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 {0.9-vr/2}
rrefn vrefn_s vrefn 5

* Input through 50 ohm, one differential value per frame
* 0 V to 10 ns and -0.8 V to 25 ns in a long first track, then 15 ns frames from 25 ns:
* +0.8, 0, +0.4, -0.4, +0.8, +0.8 in cal mode, -0.8, -0.2
vinp_src vinp_s 0 pwl(0 0.9 10n 0.9 {10n+edge} 0.5 25n 0.5 {25n+edge} 1.3 40n 1.3 {40n+edge} 0.9
+ 55n 0.9 {55n+edge} 1.1 70n 1.1 {70n+edge} 0.7 85n 0.7 {85n+edge} 1.3 115n 1.3 {115n+edge} 0.5
+ 130n 0.5 {130n+edge} 0.8)
vinn_src vinn_s 0 pwl(0 0.9 10n 0.9 {10n+edge} 1.3 25n 1.3 {25n+edge} 0.5 40n 0.5 {40n+edge} 0.9
+ 55n 0.9 {55n+edge} 0.7 70n 0.7 {70n+edge} 1.1 85n 1.1 {85n+edge} 0.5 115n 0.5 {115n+edge} 1.3
+ 130n 1.3 {130n+edge} 1.0)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Test current out of each top plate while the sampler tracks, for the path resistance
itestp topp 0 pwl(0 0 7n 0 7.1n {itest} 9.9n {itest} 10n 0 17n 0 17.1n {itest} 19.9n {itest} 20n 0)
itestn topn 0 pwl(0 0 7n 0 7.1n {itest} 9.9n {itest} 10n 0 17n 0 17.1n {itest} 19.9n {itest} 20n 0)

* Sampler control: one long track to 20.15 ns, then SAMPLE in the first 5 ns of each frame
vsmp smp_s 0 pwl(0 0 0.15n 0 {0.15n+edge} {vdd} 20.15n {vdd} {20.15n+edge} 0
+ 25.15n 0 {25.15n+edge} {vdd} 30.15n {vdd} {30.15n+edge} 0
+ 40.15n 0 {40.15n+edge} {vdd} 45.15n {vdd} {45.15n+edge} 0
+ 55.15n 0 {55.15n+edge} {vdd} 60.15n {vdd} {60.15n+edge} 0
+ 70.15n 0 {70.15n+edge} {vdd} 75.15n {vdd} {75.15n+edge} 0
+ 85.15n 0 {85.15n+edge} {vdd} 90.15n {vdd} {90.15n+edge} 0
+ 100.15n 0 {100.15n+edge} {vdd} 105.15n {vdd} {105.15n+edge} 0
+ 115.15n 0 {115.15n+edge} {vdd} 120.15n {vdd} {120.15n+edge} 0
+ 130.15n 0 {130.15n+edge} {vdd} 135.15n {vdd} {135.15n+edge} 0)
* Calibration mode for the frame at 100 ns, switched with the SAMPLE edge
vcal cal_s 0 pwl(0 0 100n 0 {100n+edge} {vdd} 115n {vdd} {115n+edge} 0)
vlow low_s 0 0
rsmp smp_s smp_r 50
rcal cal_s cal_r 50
rlow low_s low 50
xsmp smp_r smp vdd 0 seq_strong
xsmpb smp smp_b vdd 0 strong_inv
xcal cal_r cal vdd 0 seq_out
xcalb cal cal_b vdd 0 seq_out_inv

* Device under test, loaded by both arrays with every bottom plate at vcm
xsampler vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xcdacp topp low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac
xcdacn topn low low low low low low low low low low low low vrefp vcm vrefn vdd 0 cdac

* Comparator input, estimate: preamplifier gate and wire
ccompp topp 0 10f
ccompn topn 0 10f

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(half) v(smp_b) v(xsampler.track_n) v(xsampler.track_p)
+ v(xsampler.dummy_p)
tran 25p 137n
let lsb = 0.0125
let dropp = v(vinp) - v(topp)
let dropn = v(vinn) - v(topn)
let top = v(topp) - v(topn)
let pins = v(vinp) - v(vinn)
let common = (v(topp) + v(topn)) / 2

* Mark every measure, so that one that finds no event is caught below
let unset = 1e30
let dp_mid0 = unset
let dp_mid1 = unset
let dn_mid0 = unset
let dn_mid1 = unset
let dp_low0 = unset
let dp_low1 = unset
let dn_high0 = unset
let dn_high1 = unset
let top_fs = unset
let pins_fs = unset
let top_hs = unset
let pins_hs = unset
let top_cal = unset
let top_exit = unset
let pins_exit = unset
let top_weak = unset
let pins_weak = unset
let pins_m8 = unset
let held_m8 = unset
let pins_p8 = unset
let held_p8 = unset
let pins_0 = unset
let held_0 = unset
let pins_p4 = unset
let held_p4 = unset
let pins_m4 = unset
let held_m4 = unset
let held_cal = unset
let common_0 = unset
let common_cal = unset
let t_smpb = unset
let t_nfet = unset
let t_pfet = unset
let t_dummy = unset

echo "path resistance, pin to top plate, while tracking"
meas tran dp_mid0 find dropp at=6.9n
meas tran dp_mid1 find dropp at=9.8n
meas tran dn_mid0 find dropn at=6.9n
meas tran dn_mid1 find dropn at=9.8n
meas tran dp_low0 find dropp at=16.9n
meas tran dp_low1 find dropp at=19.8n
meas tran dn_high0 find dropn at=16.9n
meas tran dn_high1 find dropn at=19.8n

echo "tracking at 4.9 ns into SAMPLE"
meas tran top_fs find top at=29.9n
meas tran pins_fs find pins at=29.9n
meas tran top_hs find top at=44.9n
meas tran pins_hs find pins at=44.9n
meas tran top_cal find top at=104.9n
meas tran top_exit find top at=119.9n
meas tran pins_exit find pins at=119.9n
meas tran top_weak find top at=134.9n
meas tran pins_weak find pins at=134.9n

echo "held values 1.35 ns after the sampler opens"
meas tran pins_m8 find pins at=19.9n
meas tran held_m8 find top at=21.5n
meas tran pins_p8 find pins at=29.9n
meas tran held_p8 find top at=31.5n
meas tran pins_0 find pins at=44.9n
meas tran held_0 find top at=46.5n
meas tran pins_p4 find pins at=59.9n
meas tran held_p4 find top at=61.5n
meas tran pins_m4 find pins at=74.9n
meas tran held_m4 find top at=76.5n
meas tran held_cal find top at=106.5n
meas tran common_0 find common at=46.5n
meas tran common_cal find common at=106.5n

echo "opening edges after smp_b rises, frame at 25 ns"
meas tran t_smpb when v(smp_b)=v(half) rise=2
meas tran t_nfet when v(xsampler.track_n)=v(half) fall=2
meas tran t_pfet when v(xsampler.track_p)=v(half) rise=2
meas tran t_dummy when v(xsampler.dummy_p)=v(half) fall=2

* Stop without figures if any measure found no event
let missing = 0
foreach name dp_mid0 dp_mid1 dn_mid0 dn_mid1 dp_low0 dp_low1 dn_high0 dn_high1 top_fs pins_fs top_hs pins_hs top_cal top_exit pins_exit top_weak pins_weak pins_m8 held_m8 pins_p8 held_p8 pins_0 held_0 pins_p4 held_p4 pins_m4 held_m4 held_cal common_0 common_cal t_smpb t_nfet t_pfet t_dummy
  if $name eq unset
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
if missing gt 0
  quit 1
end

let ron_mid_p_ohm = (dp_mid1 - dp_mid0) / 20u
let ron_mid_n_ohm = (dn_mid1 - dn_mid0) / 20u
let ron_0v5_ohm = (dp_low1 - dp_low0) / 20u
let ron_1v3_ohm = (dn_high1 - dn_high0) / 20u
print ron_mid_p_ohm ron_mid_n_ohm ron_0v5_ohm ron_1v3_ohm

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
let gain_error_pct = 100 * ((held_p8 - held_m8) / (pins_p8 - pins_m8) - 1)
let line_p4 = held_0 + (held_p8 - held_m8) / (pins_p8 - pins_m8) * (pins_p4 - pins_0)
let line_m4 = held_0 + (held_p8 - held_m8) / (pins_p8 - pins_m8) * (pins_m4 - pins_0)
let bow_plus_half_mv = 1000 * (held_p4 - line_p4)
let bow_minus_half_mv = 1000 * (held_m4 - line_m4)
let common_shift_mv = 1000 * (common_0 - 0.9)
let common_shift_cal_mv = 1000 * (common_cal - 0.9)
let common_cal_minus_normal_mv = common_shift_cal_mv - common_shift_mv
print inject_minus_fs_mv inject_plus_fs_mv inject_zero_mv inject_cal_mv gain_error_pct
print bow_plus_half_mv bow_minus_half_mv
print common_shift_mv common_shift_cal_mv common_cal_minus_normal_mv

let open_nfet_ps = 1e12 * (t_nfet - t_smpb)
let open_pfet_ps = 1e12 * (t_pfet - t_smpb)
let open_dummy_ps = 1e12 * (t_dummy - t_smpb)
print open_nfet_ps open_pfet_ps open_dummy_ps
.endc
.end
