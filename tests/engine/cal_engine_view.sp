* Calibration engine view check

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../xschem/inv.spice
.include ../../../../spice/cal_engine_view.spice

.param vdd=1.8
.temp 27

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Clock and reset through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
Rclk clk_source clk 50
Cclk clk 0 10f
Vrst rst_source 0 pwl(0 0 11n 0 11.05n {vdd})
Rrst rst_source rst_n 50
Vhold hold_source 0 0
Rhold hold_source cal_hold 50

* Converter stand-in with an eoc every five cycles
* g16 reads 0 and g4 reads 1 in every frame, and g1 follows cal_pol.
Veoc eoc_source 0 pulse(0 {vdd} 0.2n 50p 50p 4.95n 25n)
Reoc eoc_source eoc 50
Vd6 dout6 0 0
Vd5 dout5 0 {vdd}
Vd4 dout4 0 0
Vd3 dout3 0 {vdd}
Vd2 dout2 0 {vdd}
Vd1 dout1 0 {vdd}
Bd0 dout0 0 V=v(cal_pol)

Xengine clk rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ cal_en cal_pol t16_5 t16_4 t16_3 t16_2 t16_1 t16_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 cal_done cal_fail vdd vss
+ cal_engine_view

* Sequencer and trim select inputs as loads
Cl_en cal_en 0 5f
Cl_pol cal_pol 0 5f
Cl_done cal_done 0 5f
Cl_fail cal_fail 0 5f
Cl16_5 t16_5 0 5f
Cl16_4 t16_4 0 5f
Cl16_3 t16_3 0 5f
Cl16_2 t16_2 0 5f
Cl16_1 t16_1 0 5f
Cl16_0 t16_0 0 5f
Cl4_5 t4_5 0 5f
Cl4_4 t4_4 0 5f
Cl4_3 t4_3 0 5f
Cl4_2 t4_2 0 5f
Cl4_1 t4_1 0 5f
Cl4_0 t4_0 0 5f
Cl1_5 t1_5 0 5f
Cl1_4 t1_4 0 5f
Cl1_3 t1_3 0 5f
Cl1_2 t1_2 0 5f
Cl1_1 t1_1 0 5f
Cl1_0 t1_0 0 5f

.control
set num_threads=1
save vdd clk cal_en cal_pol cal_done cal_fail t16_5 t16_4 t16_3 t16_2 t16_1 t16_0
+ t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
tran 50p 380n
echo "view: transient done"

* Logic levels from the supply
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let errors = 0
if supply < 0
  echo "error: no supply level"
  let errors = errors + 1
end

* Edges after the start-up of the drivers: first eoc edge 30 ns, trial 1 at 55 ns, cal_pol down at 180 ns, cal_en at 330 ns, done at 355 ns
let cal_en_rise = -1
let cal_en_fall = -1
let cal_pol_fall = -1
let done_rise = -1
meas tran cal_en_rise when v(cal_en)=half rise=1 td=20n
meas tran cal_en_fall when v(cal_en)=half fall=1 td=20n
meas tran cal_pol_fall when v(cal_pol)=half fall=1 td=20n
meas tran done_rise when v(cal_done)=half rise=1 td=20n

if cal_en_rise < 30n or cal_en_rise > 30.6n
  echo "error: cal_en rose at $&cal_en_rise, expected just after 30 ns"
  let errors = errors + 1
end
if cal_en_fall < 330n or cal_en_fall > 330.6n
  echo "error: cal_en fell at $&cal_en_fall, expected just after 330 ns"
  let errors = errors + 1
end
if cal_pol_fall < 180n or cal_pol_fall > 180.6n
  echo "error: cal_pol fell at $&cal_pol_fall, expected just after 180 ns"
  let errors = errors + 1
end
if done_rise < 355n or done_rise > 355.6n
  echo "error: cal_done rose at $&done_rise, expected just after 355 ns"
  let errors = errors + 1
end

* Decode the trim registers in trial 1 and after cal_done
compose check_at values 57.5n 57.5n 57.5n 360n 360n 360n
compose expected values 32 32 32 63 1 33
let levels = vector(6)
let index = 0
while index < 6
  let at = check_at[index]
  let b5 = -1
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  if index % 3 eq 0
    meas tran b5 find v(t16_5) at=at
    meas tran b4 find v(t16_4) at=at
    meas tran b3 find v(t16_3) at=at
    meas tran b2 find v(t16_2) at=at
    meas tran b1 find v(t16_1) at=at
    meas tran b0 find v(t16_0) at=at
  end
  if index % 3 eq 1
    meas tran b5 find v(t4_5) at=at
    meas tran b4 find v(t4_4) at=at
    meas tran b3 find v(t4_3) at=at
    meas tran b2 find v(t4_2) at=at
    meas tran b1 find v(t4_1) at=at
    meas tran b0 find v(t4_0) at=at
  end
  if index % 3 eq 2
    meas tran b5 find v(t1_5) at=at
    meas tran b4 find v(t1_4) at=at
    meas tran b3 find v(t1_3) at=at
    meas tran b2 find v(t1_2) at=at
    meas tran b1 find v(t1_1) at=at
    meas tran b0 find v(t1_0) at=at
  end
  let levels[0] = b5
  let levels[1] = b4
  let levels[2] = b3
  let levels[3] = b2
  let levels[4] = b1
  let levels[5] = b0
  let bit = 0
  while bit < 6
    * -1 is the mark of a measure that found nothing; a low output may sit a few uV below ground
    if levels[bit] < -0.5 or (levels[bit] > low and levels[bit] < high)
      echo "error: check $&index has level $&levels[$&bit] on bit $&bit"
      let errors = errors + 1
    end
    let bit = bit + 1
  end
  let code = 32 * (b5 gt half) + 16 * (b4 gt half) + 8 * (b3 gt half)
  let code = code + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  if code ne expected[index]
    echo "error: check $&index reads code $&code, expected $&expected[$&index]"
    let errors = errors + 1
  end
  let index = index + 1
end

* Calibration flagged as failed
let fail_level = -1
meas tran fail_level find v(cal_fail) at=370n
if fail_level < high
  echo "error: cal_fail $&fail_level after a search that ended on a rail"
  let errors = errors + 1
end

* Clock to output delay at the first eoc edge
let clock_edge = -1
meas tran clock_edge when v(clk)=half rise=7
let cal_en_delay_ps = (cal_en_rise - clock_edge) * 1e12
echo "cal_en_delay_ps = $&cal_en_delay_ps"
let done_rise_ns = done_rise * 1e9
echo "done_rise_ns = $&done_rise_ns"
echo "view_errors = $&errors"
quit
.endc

.end
