* Core trim codes on the floating top plates
.param lsb=12.5m
* three times the offset sigma over seeds 1 to 30 (Time-comparator core, Offset and mismatch)
.param offset=4.97m
.include reference.spice
.include ../spice/cdac.spice

* Frames of five 5 ns cycles: SAMPLE, then C1 to C4 with clkc high from 0.45 to 2.9 ns.
* Every frame is a calibration frame: b2 after C1 (16 LSB), b3 and b4 back after C2 (4 LSB),
* b5 and the calibration cap back after C3 (1 LSB).
*   0      at +T, the first evaluations
*   1      b1 steps after C1 at zero input, for the gain
*   2      at +T to settle the periodic state
*   3-14   searches, six trials at +T, then six at -T
*   15-20  bisection of the comparator's zero on the sign of C1, no DAC step
*   21-28  trimmed codes, residues 1 LSB (16 LSB) or 0.5 LSB (4 and 1 LSB) to either side
*          of each threshold from that zero, at +T in 21 to 24 and at -T in 25 to 28
* The deck that includes this body stops there when all_frames is 0. Otherwise:
*   29-40  the searches again with a differential offset of 3 sigma on the sampled level
*   41, 42 the trimmed codes and one code above, for the step

* supplies and the fixed reference
vsup vdd 0 {vdd}
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 5
vrefp_src vrefp_src 0 {0.9 + vr/2}
rrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 {0.9 - vr/2}
rrefn vrefn_src vrefn 5

* sampled level through 50 ohm, offset in frames 29 to 40, and a step that the control code sets
vinp_src vinp_pwl 0 pwl(0 0.9 725.5n 0.9 725.55n {0.9 + offset/2} 1025.5n {0.9 + offset/2} 1025.55n 0.9)
vinn_src vinn_pwl 0 pwl(0 0.9 725.5n 0.9 725.55n {0.9 - offset/2} 1025.5n {0.9 - offset/2} 1025.55n 0.9)
vframes frames_flag 0 dc {all_frames}
rframes frames_flag 0 1meg
vstepp vinp_src vinp_pwl dc 0
vstepn vinn_src vinn_pwl dc 0
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* sampler, tracking from 0.15 to 5.15 ns of each frame, driven as the sequencer's inv4 pair
vsmp smp_src 0 pulse({vdd} 0 0.1n 50p 50p 4.95n 25n)
rsmp smp_src smp_in 50
xsmpa smp_in smp vdd 0 inv4
xsmpb smp smp_b vdd 0 inv4
vcal cal_src 0 0
rcal cal_src cal 50
vcalb calb_src 0 {vdd}
rcalb calb_src cal_b 50
xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler

* DAC windows, all back to vcm 0.25 ns into the next SAMPLE
vwin2 win2 0 pulse(0 {vdd} 7.75n 50p 50p 17.45n 25n)
vwin3 win3 0 pulse(0 {vdd} 12.75n 50p 50p 12.45n 25n)
vwin4 win4 0 pulse(0 {vdd} 17.75n 50p 50p 7.45n 25n)
vwin1 win1 0 pwl(0 0 32.75n 0 32.8n {vdd} 50.25n {vdd} 50.3n 0)

* polarity of each frame: +1 for +T, -1 for -T, 0 in the b1 frame
vpol pol 0 pwl(0 1 26n 1 26.001n 0 51n 0 51.001n 1 226n 1 226.001n -1 376n -1 376.001n 0
+ 526n 0 526.001n 1 626n 1 626.001n -1 726n -1 726.001n 1 876n 1 876.001n -1 1026n -1 1026.001n 1)

* DAC controls through 50 ohm, hi steps the residue down and lo steps it up
bhi1 hi1_src 0 v = v(win1)
blo1 lo1_src 0 v = 0
bhi2 hi2_src 0 v = v(win2)*u(-v(pol) - 0.5)
blo2 lo2_src 0 v = v(win2)*u(v(pol) - 0.5)
bhi3 hi3_src 0 v = v(win3)*u(v(pol) - 0.5)
blo3 lo3_src 0 v = v(win3)*u(-v(pol) - 0.5)
bhi5 hi5_src 0 v = v(win4)*u(v(pol) - 0.5)
blo5 lo5_src 0 v = v(win4)*u(-v(pol) - 0.5)
rhi1 hi1_src hi1 50
rlo1 lo1_src lo1 50
rhi2 hi2_src hi2 50
rlo2 lo2_src lo2 50
rhi3 hi3_src hi3 50
rlo3 lo3_src lo3 50
rhi4 hi3_src hi4 50
rlo4 lo3_src lo4 50
rhi5 hi5_src hi5 50
rlo5 lo5_src lo5 50
rhic hi5_src hic 50
rloc lo5_src loc 50
xdacp topp lo1 hi1 lo2 hi2 lo3 hi3 lo4 hi4 lo5 hi5 loc hic vrefp vcm vrefn vdd 0 cdac
xdacn topn hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc vrefp vcm vrefn vdd 0 cdac

* clkc through the sequencer's inv4, off in SAMPLE
vck ck 0 pulse({vdd} 0 0.375n 50p 50p 2.4n 5n)
ven en 0 pulse(0 1 4n 1p 1p 20n 25n)
bck ckin_src 0 v = {vdd} - ({vdd} - v(ck))*v(en)
rck ckin_src ckin 50
xckdrv ckin clkc vdd 0 inv4

* code and sel through small drivers, so a source at 0 V gives a 1
.subckt drive a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drive

* code is set by the search 2.7 ns into the cycle before the one that uses it
vcb0 ncb0_src 0 dc {vdd}
vcb1 ncb1_src 0 dc {vdd}
vcb2 ncb2_src 0 dc {vdd}
vcb3 ncb3_src 0 dc {vdd}
vcb4 ncb4_src 0 dc {vdd}
vcb5 ncb5_src 0 dc 0
rcb0 ncb0_src ncb0 50
rcb1 ncb1_src ncb1 50
rcb2 ncb2_src ncb2 50
rcb3 ncb3_src ncb3 50
rcb4 ncb4_src ncb4 50
rcb5 ncb5_src ncb5 50
xd0 ncb0 code0 vdd drive
xd1 ncb1 code1 vdd drive
xd2 ncb2 code2 vdd drive
xd3 ncb3 code3 vdd drive
xd4 ncb4 code4 vdd drive
xd5 ncb5 code5 vdd drive

* sel0 in C2, sel1 in C3, sel2 in C4, each from 2.7 ns into the cycle before
vsl0 nsl0_src 0 pulse({vdd} 0 7.7n 50p 50p 4.95n 25n)
vsl1 nsl1_src 0 pulse({vdd} 0 12.7n 50p 50p 4.95n 25n)
vsl2 nsl2_src 0 pulse({vdd} 0 17.7n 50p 50p 4.95n 25n)
rsl0 nsl0_src nsl0 50
rsl1 nsl1_src nsl1 50
rsl2 nsl2_src nsl2 50
xe0 nsl0 sel0 vdd drive
xe1 nsl1 sel1 vdd drive
xe2 nsl2 sel2 vdd drive

xcore topp topn clkc vcm code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 outp outn valid g vdd 0 core

* sign register: a TSPC input on outp, clocked at the window close, and a matched dummy on outn
* The dummy is the same TSPC cell. A plain gate load there moved the flip of g by 6 ps between polarities at ff_cold.
vsclk sclk_src 0 pulse(0 {vdd} 2.2n 50p 50p 2.6n 5n)
rsclk sclk_src sclk 50
xsreg outp sclk sq vdd 0 tcomp
xsdummy outn sclk sqd vdd 0 tcomp

* sequencer loads on valid and g: a NAND2 input and an inverter
xnap nand_y valid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnbp nand_y vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnan nand_y valid nand_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xnbn nand_s vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xlgp g_b g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xlgn g_b g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
save v(vdd) v(frames_flag) v(topp) v(topn) v(clkc) v(valid) v(g) v(sq) v(xcore.clkt)
let failures = 0

* run to the SAMPLE after the b1 frame and read the b1 step
stop when time > 51n
tran 20p 1075n
let all_frames = v(frames_flag)[0]
let vddv = v(vdd)[0]
let half = vddv/2
let low10 = 0.1*vddv
let rdiff = v(topp) - v(topn)
let tr1 = -1
let tr2 = -1
meas tran tr1 when v(clkc)=$&low10 rise=1 td=30n
meas tran tr2 when v(clkc)=$&low10 rise=1 td=35n
if tr1 < 0 or tr2 < 0
  echo "error: no clkc edge around the b1 step"
  let failures = failures + 1
end
meas tran rb1a find rdiff at=$&tr1
meas tran rb1b find rdiff at=$&tr2
let b1_step_lsb = (rb1a - rb1b)/12.5e-3
echo "b1_step_lsb = $&b1_step_lsb"

* steps from the zero in the check frames, set one by one because compose reads 1 -1 as 0
let step_lsb = vector(8)
let step_lsb[0] = 1
let step_lsb[1] = -1
let step_lsb[2] = 0.5
let step_lsb[3] = -0.5
let step_lsb[4] = -1
let step_lsb[5] = 1
let step_lsb[6] = -0.5
let step_lsb[7] = 0.5

* searches MSB first as the calibration engine runs them, all three thresholds in each frame,
* then the zero and the checks, then the searches with the offset and the step
let current = vector(3)*0
let trial = vector(3)*0
let gread = vector(3)*0
let found = vector(12)*0
let trims = vector(3)*0
let bit = 32
let zero_low = -2
let zero_high = 2
let zero_lsb = 0
let sign = 0
let misses = 0
let last_frame = 28 + 14*(all_frames gt 0.5)
let frame = 3
while frame <= last_frame
  let fs = frame*25e-9
  let searching = 0
  if frame < 15
    let searching = 1
  end
  if frame > 28 and frame < 41
    let searching = 1
  end
  if searching
    let trial = current + bit
  else
    let trial = trims + (frame eq 42)
  end
  let c = 0
  while c < 4
    let tstop = fs + 7.7e-9 + c*5e-9
    * Stop just after tstop, because a stop at an exact time was not honoured after the first one.
    delete all
    stop when time > $&tstop
    resume
    if c eq 0
      let sign = v(sq)[length(v(sq)) - 1] gt half
    else
      let gread[c - 1] = v(g)[length(v(g)) - 1] gt half
    end
    if c < 3
      let value = trial[c]
      let j = 0
      let weight = 1
      while j < 6
        let level = (floor(value/weight) - 2*floor(value/(2*weight)) eq 0)*vddv
        alter vcb$&j dc = $&level
        let weight = 2*weight
        let j = j + 1
      end
    end
    let c = c + 1
  end

  * read the frame
  if searching
    let current = current + bit*(gread eq 0)
    let bit = bit/2
    let t16 = trial[0]
    let t4 = trial[1]
    let t1 = trial[2]
    let g16 = gread[0]
    let g4 = gread[1]
    let g1 = gread[2]
    echo "frame $&frame trials $&t16 $&t4 $&t1 g $&g16 $&g4 $&g1"
    if bit < 1
      let search = floor((frame - 3)/6)
      if frame > 28
        let search = 2 + floor((frame - 29)/6)
      end
      let found[search] = current[0]
      let found[4 + search] = current[1]
      let found[8 + search] = current[2]
      let current = vector(3)*0
      let bit = 32
      if search eq 1
        let trims[0] = min(floor((found[0] + found[1] + 2)/2), 63)
        let trims[1] = min(floor((found[4] + found[5] + 2)/2), 63)
        let trims[2] = min(floor((found[8] + found[9] + 2)/2), 63)
      end
    end
  end
  if frame gt 14 and frame lt 21
    if sign
      let zero_high = (zero_low + zero_high)/2
    else
      let zero_low = (zero_low + zero_high)/2
    end
    echo "frame $&frame sign $&sign"
    if frame eq 20
      let zero_lsb = (zero_low + zero_high)/2
      if zero_lsb < -1.9 or zero_lsb > 1.9
        echo "error: the comparator's zero lies outside +-1.9 LSB"
        let failures = failures + 1
      end
      echo "zero_lsb = $&zero_lsb"
    end
  end
  if frame gt 20 and frame lt 29
    let away = step_lsb[frame - 21]
    let polarity = 1 - 2*(frame gt 24)
    let outside = away*polarity gt 0
    let g16 = gread[0]
    let g4 = gread[1]
    let g1 = gread[2]
    if abs(away) gt 0.75
      if g16 ne outside
        echo "miss: 16-LSB threshold, residue $&away LSB from it, polarity $&polarity, g $&g16"
        let misses = misses + 1
      end
    else
      if g4 ne outside
        echo "miss: 4-LSB threshold, residue $&away LSB from it, polarity $&polarity, g $&g4"
        let misses = misses + 1
      end
      if g1 ne outside
        echo "miss: 1-LSB threshold, residue $&away LSB from it, polarity $&polarity, g $&g1"
        let misses = misses + 1
      end
    end
    echo "frame $&frame step $&away polarity $&polarity g $&g16 $&g4 $&g1"
  end

  * input step of the next frame, set in its C4 while the plates hold
  let next = frame + 1
  let input_lsb = 0
  if next gt 14 and next lt 21
    let input_lsb = (zero_low + zero_high)/2
  end
  if next gt 20 and next lt 29
    let input_lsb = zero_lsb + step_lsb[next - 21]
  end
  let half_step = input_lsb*12.5e-3/2
  let minus_half_step = -half_step
  alter vstepp dc = $&half_step
  alter vstepn dc = $&minus_half_step
  let frame = frame + 1
end
echo "misses = $&misses"
if all_frames gt 0.5
  delete all
  resume
end

let vddv = v(vdd)[0]
let half = vddv/2
let low10 = 0.1*vddv
let rdiff = v(topp) - v(topn)
let lsbv = 12.5e-3

* residues seen at the first +T and -T search frames
meas tran tr2 when v(clkc)=$&low10 rise=1 td=85n
meas tran tr3 when v(clkc)=$&low10 rise=1 td=90n
meas tran tr4 when v(clkc)=$&low10 rise=1 td=95n
meas tran tn2 when v(clkc)=$&low10 rise=1 td=235n
meas tran tn3 when v(clkc)=$&low10 rise=1 td=240n
meas tran tn4 when v(clkc)=$&low10 rise=1 td=245n
meas tran rp2 find rdiff at=$&tr2
meas tran rp3 find rdiff at=$&tr3
meas tran rp4 find rdiff at=$&tr4
meas tran rn2 find rdiff at=$&tn2
meas tran rn3 find rdiff at=$&tn3
meas tran rn4 find rdiff at=$&tn4
let r16p_lsb = rp2/lsbv
let r16n_lsb = rn2/lsbv
let r4p_lsb = rp3/lsbv
let r4n_lsb = rn3/lsbv
let r1p_lsb = rp4/lsbv
let r1n_lsb = rn4/lsbv
echo "r16p_lsb = $&r16p_lsb"
echo "r16n_lsb = $&r16n_lsb"
echo "r4p_lsb = $&r4p_lsb"
echo "r4n_lsb = $&r4n_lsb"
echo "r1p_lsb = $&r1p_lsb"
echo "r1n_lsb = $&r1n_lsb"

* flip codes, the last code below the flip at each polarity, and the trimmed codes
let f = found[0]
echo "code16p = $&f"
let f = found[1]
echo "code16n = $&f"
let f = found[4]
echo "code4p = $&f"
let f = found[5]
echo "code4n = $&f"
let f = found[8]
echo "code1p = $&f"
let f = found[9]
echo "code1n = $&f"
let f = trims[0]
echo "trim16 = $&f"
let f = trims[1]
echo "trim4 = $&f"
let f = trims[2]
echo "trim1 = $&f"

if all_frames gt 0.5
  * flip codes and trimmed codes with the offset, and the extremes
  let f = found[2]
  echo "code16p_os = $&f"
  let f = found[3]
  echo "code16n_os = $&f"
  let f = found[6]
  echo "code4p_os = $&f"
  let f = found[7]
  echo "code4n_os = $&f"
  let f = found[10]
  echo "code1p_os = $&f"
  let f = found[11]
  echo "code1n_os = $&f"
  let trims_os = vector(3)*0
  let trims_os[0] = min(floor((found[2] + found[3] + 2)/2), 63)
  let trims_os[1] = min(floor((found[6] + found[7] + 2)/2), 63)
  let trims_os[2] = min(floor((found[10] + found[11] + 2)/2), 63)
  let f = trims_os[0]
  echo "trim16_os = $&f"
  let f = trims_os[1]
  echo "trim4_os = $&f"
  let f = trims_os[2]
  echo "trim1_os = $&f"
  let codemin = min(vecmin(found), vecmin(trims))
  let codemax = max(vecmax(found), vecmax(trims))
  echo "code_min = $&codemin"
  echo "code_max = $&codemax"

  * clkt delay at the trimmed code and one above, in C2, C3 and C4
  let delays = vector(6)*0
  let m = 0
  while m < 2
    let c = 0
    while c < 3
      let tstart = (41 + m)*25e-9 + (c + 2)*5e-9
      let tck = -1
      meas tran tck trig v(clkc) val=$&half rise=1 td=$&tstart targ v(xcore.clkt) val=$&half rise=1 td=$&tstart
      if tck <= 0 or tck > 4e-9
        echo "error: no clkt in frame $&m cycle $&c"
        let failures = failures + 1
      end
      let delays[3*m + c] = tck*1e12
      let c = c + 1
    end
    let m = m + 1
  end
  let step16_ps = delays[3] - delays[0]
  let step4_ps = delays[4] - delays[1]
  let step1_ps = delays[5] - delays[2]
  let clkt16_ps = delays[0]
  let clkt4_ps = delays[1]
  let clkt1_ps = delays[2]
  echo "clkt16_ps = $&clkt16_ps"
  echo "clkt4_ps = $&clkt4_ps"
  echo "clkt1_ps = $&clkt1_ps"
  echo "step16_ps = $&step16_ps"
  echo "step4_ps = $&step4_ps"
  echo "step1_ps = $&step1_ps"
end

echo "failures = $&failures"
.endc
