Comparator offset of one mismatch sample
* Runs with plain ngspice from build/core/offset, one seed a run (see the core document).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include ../../xschem/comparator.spice
.include ../../xschem/tcomp.spice
.temp 27
.param vdd=1.8

vsup vdd 0 {vdd}

* differential input, set by the search
vdiff diff 0 dc 0
esrcp srcp 0 vol='0.9 + v(diff)/2'
esrcn srcn 0 vol='0.9 - v(diff)/2'
rsrcp srcp inp 50
rsrcn srcn inn 50
ctopp inp 0 600f
ctopn inn 0 600f

* clkc from the sequencer's gate
vclk clkin 0 pulse({vdd} 0 0.3n 50p 50p 2.45n 5n)
rclk clkin clkdrv 50
xdrvp clkc clkdrv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clkc clkdrv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut inp inn clkc outp outn valid vdd 0 comparator
xload valid 0 g vdd 0 tcomp
xlpp outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlpn outp_b outp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnp outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlnn outn_b outn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(outp) v(outn)
setplot const
let low = -10e-3
let high = 10e-3
let middle = 0
let decision = 0
let k = 0

* bisect the input until the second decision flips, to 2.5 uV
while k < 13
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 10p 7.5n
  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  setplot const
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
