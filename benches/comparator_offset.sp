Comparator offset of one mismatch sample on the floating top plates
* Runs with plain ngspice from a folder three levels below the project root (build/NAME/offset/seedN),
* one seed a run (see Time-comparator core, Offset and mismatch).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include ../../../xschem/comparator.spice
.include ../../../xschem/sampler.spice
.include ../../../xschem/dac_switch.spice
.include ../../../xschem/inv4.spice
.include ../../../xschem/tcomp.spice
.include ../../../../spice/cdac.spice
.include ../../../../benches/reference.spice
.temp 27
.param vdd=1.8

* supplies and the fixed reference, the bottom plates stay at vcm
vsup vdd 0 {vdd}
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 5
vrefp_src vrefp_src 0 {0.9 + vr/2}
rrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 {0.9 - vr/2}
rrefn vrefn_src vrefn 5

* sampled differential level, set by the search
vdiff diff 0 dc 0
esrcp vinp_src 0 vol='0.9 + v(diff)/2'
esrcn vinn_src 0 vol='0.9 - v(diff)/2'
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* sampler tracking to 5.15 ns, then open
vsmp smp_src 0 pwl(0 0 5.1n 0 5.15n {vdd})
rsmp smp_src smp_in 50
xsmpa smp_in smp vdd 0 inv4
xsmpb smp smp_b vdd 0 inv4
vcal cal_src 0 0
rcal cal_src cal 50
vcalb calb_src 0 {vdd}
rcalb calb_src cal_b 50
xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vcm vrefn vdd 0 cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vcm vrefn vdd 0 cdac

* clkc through an inv4, high from 0.45 to 2.9 ns in the two cycles after SAMPLE
vck ckin_src 0 pwl(0 {vdd} 5.375n {vdd} 5.425n 0 7.825n 0 7.875n {vdd} 10.375n {vdd} 10.425n 0 12.825n 0 12.875n {vdd})
rck ckin_src ckin 50
xckdrv ckin clkc vdd 0 inv4

xcmp topp topn clkc outp outn valid vdd 0 comparator

* sign register loads: a TSPC input on outp and the same cell as a matched dummy on outn
vsclk sclk 0 0
xsreg outp sclk sq vdd 0 tcomp
xsdummy outn sclk sqd vdd 0 tcomp

.control
set num_threads=1
save v(outp) v(outn)
setplot const
let low = -12e-3
let high = 12e-3
let middle = 0
let decision = 0
let k = 0

* bisect the sampled level until the decision in the second cycle flips, to 3 uV
while k < 13
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 20p 12.8n
  meas tran routp find v(outp) at=12.7n
  meas tran routn find v(outn) at=12.7n
  let decision = routp - routn
  setplot const
  if abs(decision) < 0.5
    echo "error: no decision at step $&k"
  end
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end

* offset at the sampler's input, which reaches the top plates with a gain of about one
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
