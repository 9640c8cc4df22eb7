Delay line against code in each cycle

vsup vdd 0 {vdd}
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 5

* in from the sequencer's inv4, as clkc, high from 0.45 to 2.9 ns of each cycle
vclk clkin 0 pulse({vdd} 0 0.375n 50p 50p 2.4n 5n)
rclk clkin clkdrv 50
xclkdrv clkdrv clkc vdd 0 inv4

* code counts up once a cycle and changes 2.7 ns into the cycle before
vb0 nb0 0 pulse({vdd} 0 2.7n 50p 50p 4.95n 10n)
vb1 nb1 0 pulse({vdd} 0 7.7n 50p 50p 9.95n 20n)
vb2 nb2 0 pulse({vdd} 0 17.7n 50p 50p 19.95n 40n)
vb3 nb3 0 pulse({vdd} 0 37.7n 50p 50p 39.95n 80n)
vb4 nb4 0 pulse({vdd} 0 77.7n 50p 50p 79.95n 160n)
vb5 nb5 0 pulse({vdd} 0 157.7n 50p 50p 159.95n 320n)

* sel steps through C2, C3, C4, then C2 again, 64 cycles each
vs0 ns0 0 pwl(0 0 317.7n 0 317.75n {vdd} 957.7n {vdd} 957.75n 0)
vs1 ns1 0 pwl(0 {vdd} 317.7n {vdd} 317.75n 0 637.7n 0 637.75n {vdd})
vs2 ns2 0 pwl(0 {vdd} 637.7n {vdd} 637.75n 0 957.7n 0 957.75n {vdd})

* small drivers for code and sel
.subckt drive a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drive
xd0 nb0 code0 vdd drive
xd1 nb1 code1 vdd drive
xd2 nb2 code2 vdd drive
xd3 nb3 code3 vdd drive
xd4 nb4 code4 vdd drive
xd5 nb5 code5 vdd drive
xe0 ns0 sel0 vdd drive
xe1 ns1 sel1 vdd drive
xe2 ns2 sel2 vdd drive

vline vline 0 {vdd}
xdut clkc clkt code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 vcm vline 0 delay_line

* loads: the time comparator clock and the comparator on clkc, with the wire estimates of the core
xload 0 clkt g vdd 0 tcomp
xcmp vcm vcm clkc outp outn valid vdd 0 comparator
cwire_clkc clkc 0 8f
cwire_clkt clkt 0 3f

.control
tran 10p 1280n
let half = v(vdd)[0]/2

* delay in every cycle; C2 is taken from the last block, after a full pass
let dly = vector(256)
let failures = 0
let k = 0
while k < 256
  let tstart = k*5e-9
  let tdelay = -1
  meas tran tdelay trig v(clkc) val=$&half rise=1 td=$&tstart targ v(clkt) val=$&half rise=1 td=$&tstart
  if tdelay <= 0 or tdelay > 4e-9
    echo "error: no clkt in cycle $&k"
    let failures = failures + 1
  end
  let dly[k] = tdelay*1e12
  let k = k + 1
end
echo "measured 256 cycles"

* per cycle figures: base, full scale, mean, largest and smallest step
let blocks = vector(3)
let blocks[0] = 192
let blocks[1] = 64
let blocks[2] = 128
let stats = vector(18)
let c = 0
while c < 3
  let first = blocks[c]
  let cyc = c + 2
  let smax = -1e9
  let smin = 1e9
  let j = 1
  while j < 64
    let d = dly[first + j]
    let step = d - dly[first + j - 1]
    if step gt smax
      let smax = step
    end
    if step lt smin
      let smin = step
    end
    echo "c$&cyc code $&j delay $&d ps"
    let j = j + 1
  end
  let stats[6*c] = dly[first]
  let stats[6*c + 1] = dly[first + 63]
  let stats[6*c + 2] = (dly[first + 63] - dly[first])/63
  let stats[6*c + 3] = smax
  let stats[6*c + 4] = smin
  let stats[6*c + 5] = smin gt 0
  let c = c + 1
end
let f = dly[192 + 31]
echo "c2_mid_ps = $&f"
let f = dly[64 + 31]
echo "c3_mid_ps = $&f"
let f = dly[128 + 31]
echo "c4_mid_ps = $&f"
let f = stats[0]
echo "c2_base_ps = $&f"
let f = stats[1]
echo "c2_full_ps = $&f"
let f = stats[2]
echo "c2_step_mean_ps = $&f"
let f = stats[3]
echo "c2_step_max_ps = $&f"
let f = stats[4]
echo "c2_step_min_ps = $&f"
let f = stats[5]
echo "c2_monotonic = $&f"
let f = stats[6]
echo "c3_base_ps = $&f"
let f = stats[7]
echo "c3_full_ps = $&f"
let f = stats[8]
echo "c3_step_mean_ps = $&f"
let f = stats[9]
echo "c3_step_max_ps = $&f"
let f = stats[10]
echo "c3_step_min_ps = $&f"
let f = stats[11]
echo "c3_monotonic = $&f"
let f = stats[12]
echo "c4_base_ps = $&f"
let f = stats[13]
echo "c4_full_ps = $&f"
let f = stats[14]
echo "c4_step_mean_ps = $&f"
let f = stats[15]
echo "c4_step_max_ps = $&f"
let f = stats[16]
echo "c4_step_min_ps = $&f"
let f = stats[17]
echo "c4_monotonic = $&f"

* energy per cycle of the line over the three measured blocks, and power with
* four firings per 25 ns conversion (C1 draws less, so this is an upper bound)
let iline = -i(vline)
meas tran qline integ iline from=320n to=1280n
let e_cycle_pj = qline*v(vdd)[0]/192*1e12
let p40_uw = e_cycle_pj*160e6*1e-6
echo "e_cycle_pj = $&e_cycle_pj"
echo "p40_uw = $&p40_uw"
echo "failures = $&failures"
.endc
.end
