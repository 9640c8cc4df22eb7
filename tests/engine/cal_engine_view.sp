* Calibration engine view check

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
+ cal_en cal_pol data5 data4 data3 data2 data1 data0 addr1 addr0 we cal_done cal_fail vdd vss
+ cal_engine_view

* Trim register inputs as loads
Cl_en cal_en 0 5f
Cl_pol cal_pol 0 5f
Cl_d5 data5 0 5f
Cl_d4 data4 0 5f
Cl_d3 data3 0 5f
Cl_d2 data2 0 5f
Cl_d1 data1 0 5f
Cl_d0 data0 0 5f
Cl_a1 addr1 0 5f
Cl_a0 addr0 0 5f
Cl_we we 0 5f
Cl_done cal_done 0 5f
Cl_fail cal_fail 0 5f

.control
set num_threads=1
save vdd clk cal_en cal_pol we addr1 addr0 data5 data4 data3 data2 data1 data0 cal_done cal_fail
tran 50p 720n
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

* Edges, E0 = 55 ns and E12 = 655 ns
let cal_en_rise = -1
let cal_en_fall = -1
let cal_pol_fall = -1
let done_rise = -1
let we_rise = -1
meas tran cal_en_rise when v(cal_en)=half rise=1
meas tran cal_en_fall when v(cal_en)=half fall=1
meas tran cal_pol_fall when v(cal_pol)=half fall=1
meas tran done_rise when v(cal_done)=half rise=1
meas tran we_rise when v(we)=half rise=1

if cal_en_rise < 55n or cal_en_rise > 55.6n
  echo "error: cal_en rose at $&cal_en_rise, expected just after 55 ns"
  let errors = errors + 1
end
if cal_en_fall < 655n or cal_en_fall > 655.6n
  echo "error: cal_en fell at $&cal_en_fall, expected just after 655 ns"
  let errors = errors + 1
end
if cal_pol_fall < 355n or cal_pol_fall > 355.6n
  echo "error: cal_pol fell at $&cal_pol_fall, expected just after 355 ns"
  let errors = errors + 1
end
if done_rise < 680n or done_rise > 680.6n
  echo "error: cal_done rose at $&done_rise, expected just after 680 ns"
  let errors = errors + 1
end
if we_rise < 55n or we_rise > 55.6n
  echo "error: we rose at $&we_rise, expected just after 55 ns"
  let errors = errors + 1
end

* Decode the bus half a nanosecond before each write edge
compose writes_at values 59.5n 64.5n 69.5n 659.5n 664.5n 669.5n
compose expected values 32 32 32 63 1 32
let levels = vector(9)
let index = 0
while index < 6
  let at = writes_at[index]
  let sample_d5 = -1
  let sample_d4 = -1
  let sample_d3 = -1
  let sample_d2 = -1
  let sample_d1 = -1
  let sample_d0 = -1
  let sample_we = -1
  let sample_a1 = -1
  let sample_a0 = -1
  meas tran sample_d5 find v(data5) at=at
  meas tran sample_d4 find v(data4) at=at
  meas tran sample_d3 find v(data3) at=at
  meas tran sample_d2 find v(data2) at=at
  meas tran sample_d1 find v(data1) at=at
  meas tran sample_d0 find v(data0) at=at
  meas tran sample_we find v(we) at=at
  meas tran sample_a1 find v(addr1) at=at
  meas tran sample_a0 find v(addr0) at=at
  let levels[0] = sample_d5
  let levels[1] = sample_d4
  let levels[2] = sample_d3
  let levels[3] = sample_d2
  let levels[4] = sample_d1
  let levels[5] = sample_d0
  let levels[6] = sample_we
  let levels[7] = sample_a1
  let levels[8] = sample_a0
  let bit = 0
  while bit < 9
    if levels[bit] < 0 or (levels[bit] > low and levels[bit] < high)
      echo "error: write $&index has level $&levels[$&bit] on bus bit $&bit"
      let errors = errors + 1
    end
    let bit = bit + 1
  end
  let code = 32 * (sample_d5 gt half) + 16 * (sample_d4 gt half) + 8 * (sample_d3 gt half)
  let code = code + 4 * (sample_d2 gt half) + 2 * (sample_d1 gt half) + (sample_d0 gt half)
  let register = 2 * (sample_a1 gt half) + (sample_a0 gt half)
  let slot = index % 3
  if code ne expected[index] or register ne slot or sample_we < half
    echo "error: write $&index carries code $&code to register $&register"
    let errors = errors + 1
  end
  let index = index + 1
end

* Bus idle after the last write, calibration flagged as failed
let idle_we = -1
let fail_level = -1
meas tran idle_we find v(we) at=674.5n
meas tran fail_level find v(cal_fail) at=700n
if idle_we < 0 or idle_we > low or fail_level < high
  echo "error: we $&idle_we after the last write, cal_fail $&fail_level"
  let errors = errors + 1
end

* Clock to output delay at E0
let clock_edge = -1
meas tran clock_edge when v(clk)=half rise=12
let cal_en_delay_ps = (cal_en_rise - clock_edge) * 1e12
echo "cal_en_delay_ps = $&cal_en_delay_ps"
let done_rise_ns = done_rise * 1e9
echo "done_rise_ns = $&done_rise_ns"
echo "view_errors = $&errors"
quit
.endc

.end
