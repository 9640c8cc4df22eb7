Comparator on the floating top plates
.param lsb=12.5m
.include reference.spice
.include ../spice/cdac.spice

* Frames of five 5 ns cycles: SAMPLE, then C1 to C4 with clkc high from 0.45 to 2.9 ns.
*   0     no clkc, b2 steps in reset for the input capacitance before any evaluation
*   1     calibration frame at +T, the first evaluations
*   2     b1 steps after C1 at zero input, for the gain
*   3, 4  calibration frames at +T and -T to settle the periodic state
*   5, 6  calibration frames at +T and -T, the main decision times
*   7, 8  no DAC move, sampled +0.1 and -0.1 LSB
*   9     no DAC move, sampled 16 LSB, for the residue after each reset
*   10    no clkc, b2 steps in reset after evaluations
*   11-22 calibration frames with a sampled offset, for the slopes in C2, C3 and C4

* supplies and the fixed reference
vsup vdd 0 {vdd}
vcomp vddc 0 {vdd}
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 5
vrefp_src vrefp_src 0 {0.9 + vr/2}
rrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 {0.9 - vr/2}
rrefn vrefn_src vrefn 5

* sampled level of each frame, in LSB, through 50 ohm
vinp_src vinp_src 0 pwl(0 0.9 175.5n 0.9 175.55n {0.9 + 0.05*lsb} 200.5n {0.9 + 0.05*lsb} 200.55n {0.9 - 0.05*lsb}
+ 225.5n {0.9 - 0.05*lsb} 225.55n {0.9 + 8*lsb} 250.5n {0.9 + 8*lsb} 250.55n 0.9
+ 275.5n 0.9 275.55n {0.9 + 3.3137*lsb} 300.5n {0.9 + 3.3137*lsb} 300.55n {0.9 - 3.3137*lsb}
+ 325.5n {0.9 - 3.3137*lsb} 325.55n {0.9 - 2.3431*lsb} 350.5n {0.9 - 2.3431*lsb} 350.55n {0.9 + 2.3431*lsb}
+ 375.5n {0.9 + 2.3431*lsb} 375.55n {0.9 + 0.8284*lsb} 400.5n {0.9 + 0.8284*lsb} 400.55n {0.9 - 0.8284*lsb}
+ 425.5n {0.9 - 0.8284*lsb} 425.55n {0.9 - 0.5858*lsb} 450.5n {0.9 - 0.5858*lsb} 450.55n {0.9 + 0.5858*lsb}
+ 475.5n {0.9 + 0.5858*lsb} 475.55n {0.9 + 0.2071*lsb} 500.5n {0.9 + 0.2071*lsb} 500.55n {0.9 - 0.2071*lsb}
+ 525.5n {0.9 - 0.2071*lsb} 525.55n {0.9 - 0.1464*lsb} 550.5n {0.9 - 0.1464*lsb} 550.55n {0.9 + 0.1464*lsb})
vinn_src vinn_src 0 pwl(0 0.9 175.5n 0.9 175.55n {0.9 - 0.05*lsb} 200.5n {0.9 - 0.05*lsb} 200.55n {0.9 + 0.05*lsb}
+ 225.5n {0.9 + 0.05*lsb} 225.55n {0.9 - 8*lsb} 250.5n {0.9 - 8*lsb} 250.55n 0.9
+ 275.5n 0.9 275.55n {0.9 - 3.3137*lsb} 300.5n {0.9 - 3.3137*lsb} 300.55n {0.9 + 3.3137*lsb}
+ 325.5n {0.9 + 3.3137*lsb} 325.55n {0.9 + 2.3431*lsb} 350.5n {0.9 + 2.3431*lsb} 350.55n {0.9 - 2.3431*lsb}
+ 375.5n {0.9 - 2.3431*lsb} 375.55n {0.9 - 0.8284*lsb} 400.5n {0.9 - 0.8284*lsb} 400.55n {0.9 + 0.8284*lsb}
+ 425.5n {0.9 + 0.8284*lsb} 425.55n {0.9 + 0.5858*lsb} 450.5n {0.9 + 0.5858*lsb} 450.55n {0.9 - 0.5858*lsb}
+ 475.5n {0.9 - 0.5858*lsb} 475.55n {0.9 - 0.2071*lsb} 500.5n {0.9 - 0.2071*lsb} 500.55n {0.9 + 0.2071*lsb}
+ 525.5n {0.9 + 0.2071*lsb} 525.55n {0.9 + 0.1464*lsb} 550.5n {0.9 + 0.1464*lsb} 550.55n {0.9 - 0.1464*lsb})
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

* DAC windows: b2 after C1, b3 and b4 after C2, b5 and the calibration cap after C3,
* all back to vcm 0.25 ns into the next SAMPLE
vwin2 win2 0 pulse(0 {vdd} 7.75n 50p 50p 17.45n 25n)
vwin3 win3 0 pulse(0 {vdd} 12.75n 50p 50p 12.45n 25n)
vwin4 win4 0 pulse(0 {vdd} 17.75n 50p 50p 7.45n 25n)
vwin1 win1 0 pwl(0 0 57.75n 0 57.8n {vdd} 75.25n {vdd} 75.3n 0)
vwincap wincap 0 pwl(0 0 6.5n 0 6.55n {vdd} 25.25n {vdd} 25.3n 0 256.5n 0 256.55n {vdd} 275.25n {vdd} 275.3n 0)

* polarity of each frame: +1 for +T, -1 for -T, 0 for none
vpol pol 0 pwl(0 0 26n 0 26.001n 1 51n 1 51.001n 0 76n 0 76.001n 1 101n 1 101.001n -1 126n -1 126.001n 1
+ 151n 1 151.001n -1 176n -1 176.001n 0 276n 0 276.001n 1 301n 1 301.001n -1 326n -1 326.001n 1
+ 351n 1 351.001n -1 376n -1 376.001n 1 401n 1 401.001n -1 426n -1 426.001n 1 451n 1 451.001n -1
+ 476n -1 476.001n 1 501n 1 501.001n -1 526n -1 526.001n 1 551n 1 551.001n -1)

* DAC controls through 50 ohm, hi steps the residue down and lo steps it up
bhi1 hi1_src 0 v = v(win1)
blo1 lo1_src 0 v = 0
bhi2 hi2_src 0 v = v(win2)*u(-v(pol) - 0.5) + v(wincap)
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

* clkc through the sequencer's inv4, off in SAMPLE and in frames 0 and 10
vck ck 0 pulse({vdd} 0 0.375n 50p 50p 2.4n 5n)
ven en 0 pulse(0 1 4n 1p 1p 20n 25n)
vcapmask capmask 0 pwl(0 0 29n 0 29.001n 1 254n 1 254.001n 0 279n 0 279.001n 1)
bck ckin_src 0 v = {vdd} - ({vdd} - v(ck))*v(en)*v(capmask)
rck ckin_src ckin 50
xckdrv ckin clkc vdd 0 inv4

* current probes between the top plates and the comparator
vprobep topp inp 0
vproben topn inn 0

* comparator on its own supply, with the rest of the core as its load
xcmp inp inn clkc outp outn valid vddc 0 comparator
xdelay clkc clkt vdd vdd vdd vdd vdd vdd 0 0 0 vcm vdd 0 delay_line
xtcomp valid clkt g vdd 0 tcomp
cwire_clkc clkc 0 8f
cwire_clkt clkt 0 3f
cwire_valid valid 0 5f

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
save v(vdd) v(topp) v(topn) v(clkc) v(valid) v(outp) v(outn) i(vcomp) i(vprobep) i(vproben)
+ v(xcmp.pre_p) v(xcmp.pre_n) v(xcmp.tail)
tran 10p 575n
let failures = 0
let vddv = v(vdd)[0]
let half = vddv/2
let low10 = 0.1*vddv
let rdiff = v(topp) - v(topn)
let cm = (v(topp) + v(topn))/2
let lsbv = 12.5e-3

* b1 step at zero input, against its 32 LSB
let tr1 = -1
let tr2 = -1
meas tran tr1 when v(clkc)=$&low10 rise=1 td=55n
meas tran tr2 when v(clkc)=$&low10 rise=1 td=60n
if tr1 < 0 or tr2 < 0
  echo "error: no clkc edge around the b1 step"
  let failures = failures + 1
end
meas tran rb1a find rdiff at=$&tr1
meas tran rb1b find rdiff at=$&tr2
let b1_step_lsb = (rb1a - rb1b)/lsbv
echo "b1_step_lsb = $&b1_step_lsb"

* decision time, residue, common mode and drawn charge around each evaluation from frame 5 on
let ncyc = 115
let tdec = vector(ncyc)*0
let rpre = vector(ncyc)*0
let kick = vector(ncyc)*0
let cmkick = vector(ncyc)*0
let qdrawn = vector(ncyc)*0
let k = 25
while k < ncyc
  let cs = k*5e-9
  let phase = k - 5*floor(k/5)
  let frame = floor(k/5)
  if phase > 0 and frame ne 10
    let tl = -1
    let tv = -1
    let tdk = -1
    meas tran tl when v(clkc)=$&low10 rise=1 td=$&cs
    meas tran tv when v(valid)=$&half rise=1 td=$&cs
    meas tran tdk trig v(clkc) val=$&half rise=1 td=$&cs targ v(valid) val=$&half rise=1 td=$&cs
    if tl < 0 or tv < 0 or tdk <= 0 or tv > cs + 5e-9
      echo "error: no decision in cycle $&k"
      let failures = failures + 1
    else
      let tdec[k] = tdk*1e12
      meas tran r0 find rdiff at=$&tl
      meas tran cm0 find cm at=$&tl
      meas tran rhi max rdiff from=$&tl to=$&tv
      meas tran rlo min rdiff from=$&tl to=$&tv
      let tend = cs + 2.9e-9
      meas tran cmhi max cm from=$&tl to=$&tend
      meas tran cmlo min cm from=$&tl to=$&tend
      meas tran qp integ i(vprobep) from=$&tl to=$&tv
      meas tran qn integ i(vproben) from=$&tl to=$&tv
      let rpre[k] = r0
      let kick[k] = max(abs(rhi - r0), abs(rlo - r0))
      let cmkick[k] = max(abs(cmhi - cm0), abs(cmlo - cm0))
      let qdrawn[k] = (qp + qn)/2
    end
  end
  let k = k + 1
end

* decision times at the thresholds, clkc rise to valid rise
let t_p16_ps = tdec[27]
let t_p4_ps = tdec[28]
let t_p1_ps = tdec[29]
let t_m16_ps = tdec[32]
let t_m4_ps = tdec[33]
let t_m1_ps = tdec[34]
let t_p01_ps = mean(tdec[36,39])
let t_m01_ps = mean(tdec[41,44])
echo "t_p16_ps = $&t_p16_ps"
echo "t_m16_ps = $&t_m16_ps"
echo "t_p4_ps = $&t_p4_ps"
echo "t_m4_ps = $&t_m4_ps"
echo "t_p1_ps = $&t_p1_ps"
echo "t_m1_ps = $&t_m1_ps"
echo "t_p01_ps = $&t_p01_ps"
echo "t_m01_ps = $&t_m01_ps"

* polarity difference at 16 and 1 LSB, the largest over valid crossing 25, 50 and 75 percent,
* because the time comparator samples valid below its midpoint
let dpol = vector(2)*0
let pair = 0
while pair < 2
  let kp = 27 + 2*pair
  let km = 32 + 2*pair
  let lvl = 1
  while lvl < 4
    let vl = 0.25*lvl*vddv
    let csp = kp*5e-9
    let csm = km*5e-9
    let tpl = -1
    let tml = -1
    meas tran tpl trig v(clkc) val=$&half rise=1 td=$&csp targ v(valid) val=$&vl rise=1 td=$&csp
    meas tran tml trig v(clkc) val=$&half rise=1 td=$&csm targ v(valid) val=$&vl rise=1 td=$&csm
    if tpl <= 0 or tml <= 0
      echo "error: no valid crossing for the polarity difference"
      let failures = failures + 1
    end
    let dpol[pair] = max(dpol[pair], abs(tpl - tml)*1e12)
    let lvl = lvl + 1
  end
  let pair = pair + 1
end

* Print it unsigned and rounded to 1 fs. A perfectly mirrored netlist gives equal times, and their
* difference is then rounding noise of about 1e-11 ps.
let dpol16_ps = floor(dpol[0]*1000 + 0.5)/1000
let dpol1_ps = floor(dpol[1]*1000 + 0.5)/1000
echo "dpol16_ps = $&dpol16_ps"
echo "dpol1_ps = $&dpol1_ps"

* slopes from residues an octave apart, mean of both polarities
let s16_ps = (tdec[67] + tdec[72] - tdec[57] - tdec[62])/(2*0.693147)
let s4_ps = (tdec[88] + tdec[93] - tdec[78] - tdec[83])/(2*0.693147)
let s1_ps = (tdec[109] + tdec[114] - tdec[99] - tdec[104])/(2*0.693147)
let s16_over_s1 = s16_ps/s1_ps
echo "s16_ps = $&s16_ps"
echo "s4_ps = $&s4_ps"
echo "s1_ps = $&s1_ps"
echo "s16_over_s1 = $&s16_over_s1"

* residues seen before each evaluation
let r_p16_lsb = rpre[27]/lsbv
let r_m16_lsb = rpre[32]/lsbv
let r_p4_lsb = rpre[28]/lsbv
let r_p1_lsb = rpre[29]/lsbv
echo "r_p16_lsb = $&r_p16_lsb"
echo "r_m16_lsb = $&r_m16_lsb"
echo "r_p4_lsb = $&r_p4_lsb"
echo "r_p1_lsb = $&r_p1_lsb"

* residue lost up to the decision, in percent of the residue
let kick16_pct = 100*max(kick[27]/abs(rpre[27]), kick[32]/abs(rpre[32]))
let kick4_pct = 100*max(kick[28]/abs(rpre[28]), kick[33]/abs(rpre[33]))
let kick1_pct = 100*max(kick[29]/abs(rpre[29]), kick[34]/abs(rpre[34]))
echo "kick16_pct = $&kick16_pct"
echo "kick4_pct = $&kick4_pct"
echo "kick1_pct = $&kick1_pct"
let cm_kick_mv = 1e3*vecmax(cmkick)
echo "cm_kick_mv = $&cm_kick_mv"

* charge drawn from each plate from the clkc rise to the decision, mean of both plates
let q16_fc = 1e15*max(qdrawn[27], qdrawn[32])
let q1_fc = 1e15*max(qdrawn[29], qdrawn[34])
echo "q16_fc = $&q16_fc"
echo "q1_fc = $&q1_fc"

* residue after each reset against the one before C2, because the sampler is still
* settling when clkc rises in C1
let return16_lsb = 0
let return01_lsb = 0
let j = 1
while j < 3
  let d = abs(rpre[47 + j] - rpre[47])/lsbv
  let return16_lsb = max(return16_lsb, d)
  let d = abs(rpre[37 + j] - rpre[37])/lsbv
  let return01_lsb = max(return01_lsb, d)
  let j = j + 1
end
meas tran rend16 find rdiff at=249.9n
let return16_lsb = max(return16_lsb, abs(rend16 - rpre[47])/lsbv)
meas tran rend1p find rdiff at=149.9n
meas tran rend1n find rdiff at=174.9n
let return1_lsb = max(abs(rend1p - rpre[29]), abs(rend1n - rpre[34]))/lsbv
echo "return16_lsb = $&return16_lsb"
echo "return1_lsb = $&return1_lsb"
echo "return01_lsb = $&return01_lsb"

* input capacitance in reset from the b2 step, before any evaluation and after
meas tran qp0 integ i(vprobep) from=6.3n to=9.5n
meas tran qn0 integ i(vproben) from=6.3n to=9.5n
meas tran vp0a find v(topp) at=6.3n
meas tran vp0b find v(topp) at=9.5n
meas tran vn0a find v(topn) at=6.3n
meas tran vn0b find v(topn) at=9.5n
meas tran qp1 integ i(vprobep) from=256.3n to=259.5n
meas tran qn1 integ i(vproben) from=256.3n to=259.5n
meas tran vp1a find v(topp) at=256.3n
meas tran vp1b find v(topp) at=259.5n
meas tran vn1a find v(topn) at=256.3n
meas tran vn1b find v(topn) at=259.5n
let cin_p_first_ff = 1e15*qp0/(vp0b - vp0a)
let cin_n_first_ff = 1e15*qn0/(vn0b - vn0a)
let cin_p_reset_ff = 1e15*qp1/(vp1b - vp1a)
let cin_n_reset_ff = 1e15*qn1/(vn1b - vn1a)
echo "cin_p_first_ff = $&cin_p_first_ff"
echo "cin_n_first_ff = $&cin_n_first_ff"
echo "cin_p_reset_ff = $&cin_p_reset_ff"
echo "cin_n_reset_ff = $&cin_n_reset_ff"

* reset before each clkc rise
let reset_pre_mv = 0
let reset_out_mv = 0
let k = 26
while k < ncyc
  let tr = k*5e-9 + 0.35e-9
  meas tran prep find v(xcmp.pre_p) at=$&tr
  meas tran pren find v(xcmp.pre_n) at=$&tr
  meas tran tailr find v(xcmp.tail) at=$&tr
  meas tran validr find v(valid) at=$&tr
  let left = 1e3*max(vddv - prep, max(vddv - pren, vddv - tailr))
  if left > reset_pre_mv
    let reset_pre_mv = left
  end
  if 1e3*validr > reset_out_mv
    let reset_out_mv = 1e3*validr
  end
  let k = k + 5
end
echo "reset_pre_mv = $&reset_pre_mv"
echo "reset_out_mv = $&reset_out_mv"

* energy of the comparator over frames 5 to 22 (72 evaluations)
let icomp = -i(vcomp)
meas tran qcomp integ icomp from=125n to=575n
let p40_uw = qcomp*vddv/72*160e6*1e6
echo "p40_uw = $&p40_uw"

echo "failures = $&failures"
.endc
.end
