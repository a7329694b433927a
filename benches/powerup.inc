* Power-up harness shared by the two power-up benches, which set pins_start
* and pins_ramp for the references, vcm and inputs before including it.

.include spice/rhosa_analog.spice
.include benches/logic.inc

.option reltol=1e-4

* TIMING
* vdda and vddd ramp over 10 us from supply_start, then reset is released
* in the low half of a clock cycle and two conversions follow.
.param supply_start=2u
.param supply_ramp=10u
.param supply_end={supply_start + supply_ramp}
.param period=62.5n
.param t_release=12.55u
.param t_first=12.6875u
.param stop_time={t_first + 2.1u}
.csparam t_quiet=0.1u
.csparam t_release={t_release}
.csparam stop_time={stop_time}
.csparam t_held={supply_start - 0.1u}

vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n {period / 2 - 0.1n} {period})
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})

* SUPPLIES AND REFERENCES
* The supplies are held at 0 V until they ramp, so the current that a pin
* ahead of vdda pushes through an n-well leaves by the vdda source and is
* seen in full.
vvdda vdda 0 pwl(0 0 {supply_start} 0 {supply_end} {vdd})
vvddd vddd 0 pwl(0 0 {supply_start} 0 {supply_end} {vdd})
vvssa vssa 0 0
vvssd vssd 0 0
vvrefp vrefp_source 0 pwl(0 0 {pins_start} 0 {pins_start + pins_ramp} 1.3)
vvrefn vrefn_source 0 pwl(0 0 {pins_start} 0 {pins_start + pins_ramp} 0.5)
vvcm vcm_source 0 pwl(0 0 {pins_start} 0 {pins_start + pins_ramp} 0.9)
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2
rcm vcm_source vcm 10

* INPUTS
* Code 12, then code 1011 from the hold phase of the first conversion
.param lsb={1.6 / 1024}
.param v0={(12 - 511.5) * lsb}
.param v1={(1011 - 511.5) * lsb}
.param t1={t_first + 0.6u}
vinp src_inp 0 pwl(0 0 {pins_start} 0 {pins_start + pins_ramp} {0.9 + v0 / 2}
+ {t1} {0.9 + v0 / 2} {t1 + 1n} {0.9 + v1 / 2})
vinn src_inn 0 pwl(0 0 {pins_start} 0 {pins_start + pins_ramp} {0.9 - v0 / 2}
+ {t1} {0.9 - v0 / 2} {t1 + 1n} {0.9 - v1 / 2})
rinp src_inp inp 100
rinn src_inn inn 100

* CONTROLS
rtrk_cm src_trk_cm trk_cm 500
rtrk_in src_trk_in trk_in 500
rclk_cmp src_clk_cmp clk_cmp 500
rdac_en src_dac_en dac_en 500
rdac_p0 src_dac_p0 dac_p0 500
rdac_p1 src_dac_p1 dac_p1 500
rdac_p2 src_dac_p2 dac_p2 500
rdac_p3 src_dac_p3 dac_p3 500
rdac_p4 src_dac_p4 dac_p4 500
rdac_p5 src_dac_p5 dac_p5 500
rdac_p6 src_dac_p6 dac_p6 500
rdac_p7 src_dac_p7 dac_p7 500
rdac_p8 src_dac_p8 dac_p8 500
rdac_p9 src_dac_p9 dac_p9 500
rdac_n0 src_dac_n0 dac_n0 500
rdac_n1 src_dac_n1 dac_n1 500
rdac_n2 src_dac_n2 dac_n2 500
rdac_n3 src_dac_n3 dac_n3 500
rdac_n4 src_dac_n4 dac_n4 500
rdac_n5 src_dac_n5 dac_n5 500
rdac_n6 src_dac_n6 dac_n6 500
rdac_n7 src_dac_n7 dac_n7 500
rdac_n8 src_dac_n8 dac_n8 500
rdac_n9 src_dac_n9 dac_n9 500

* CORE
xana inp inn vrefp vrefn vcm trk_cm trk_in clk_cmp dac_en
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9
+ cmp vdda vssa rhosa_analog
xcmp_load cmp vssd vssd vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

.save i(vvrefp) i(vvrefn) i(vvcm) i(vinp) i(vinn) i(vvdda) v(vdda) v(src_trk_in)
+ v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.tran 1n {stop_time} 0 5n

.control
run

* PEAK CURRENTS
* Into each pin from its source, over the power-up up to reset release and
* over the two conversions. Current that leaves the core by its vdda pin
* can only come from a pin above vdda.
* The power-up window starts at t_quiet because the logic's bridges step to
* vdd at time zero, which couples about 0.2 mA out of vdda through the kit
* buffers' gates in the first nanosecond. The real logic rises with vddd.
let from_refp = -i(vvrefp)
let from_refn = -i(vvrefn)
let from_vcm = -i(vvcm)
let from_inp = -i(vinp)
let from_inn = -i(vinn)
let back_vdda = i(vvdda)

meas tran peak max from_refp from=$&t_quiet to=$&t_release
let refp_peak_ma = peak * 1e3
meas tran peak max from_refn from=$&t_quiet to=$&t_release
let refn_peak_ma = peak * 1e3
meas tran peak max from_vcm from=$&t_quiet to=$&t_release
let vcm_peak_ma = peak * 1e3
meas tran peak max from_inp from=$&t_quiet to=$&t_release
let inp_peak_ma = peak * 1e3
meas tran peak max from_inn from=$&t_quiet to=$&t_release
let inn_peak_ma = peak * 1e3
meas tran peak max back_vdda from=$&t_quiet to=$&t_release
let vdda_back_peak_ma = peak * 1e3
echo "refp_peak_ma = $&refp_peak_ma"
echo "refn_peak_ma = $&refn_peak_ma"
echo "vcm_peak_ma = $&vcm_peak_ma"
echo "inp_peak_ma = $&inp_peak_ma"
echo "inn_peak_ma = $&inn_peak_ma"
echo "vdda_back_peak_ma = $&vdda_back_peak_ma"

meas tran peak max from_refp from=$&t_release to=$&stop_time
let refp_conversion_peak_ma = peak * 1e3
meas tran peak max from_refn from=$&t_release to=$&stop_time
let refn_conversion_peak_ma = peak * 1e3
meas tran peak max from_vcm from=$&t_release to=$&stop_time
let vcm_conversion_peak_ma = peak * 1e3
meas tran peak max from_inp from=$&t_release to=$&stop_time
let inp_conversion_peak_ma = peak * 1e3
meas tran peak max from_inn from=$&t_release to=$&stop_time
let inn_conversion_peak_ma = peak * 1e3
echo "refp_conversion_peak_ma = $&refp_conversion_peak_ma"
echo "refn_conversion_peak_ma = $&refn_conversion_peak_ma"
echo "vcm_conversion_peak_ma = $&vcm_conversion_peak_ma"
echo "inp_conversion_peak_ma = $&inp_conversion_peak_ma"
echo "inn_conversion_peak_ma = $&inn_conversion_peak_ma"

* Current held with the pins up and vdda still at 0 V
meas tran held find from_refp at=$&t_held
let held_ma = held * 1e3
echo "refp_held_ma = $&held_ma"
meas tran held find from_vcm at=$&t_held
let held_ma = held * 1e3
echo "vcm_held_ma = $&held_ma"

* CODES
meas tran first_c0 when v(src_trk_in) = 0.9 rise=1
echo "first c0 at $&first_c0 s"
set codes = ( 12 1011 )
let error_lsb = 0
let conversion = 1
foreach expected $codes
  meas tran strobe when v(valid) = 0.9 rise=$&conversion
  let read = strobe + 20n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(data$bit) at=$&read
    if level > 0.9
      let code = code + weight
    end
    let weight = 2 * weight
  end
  let error = abs(code - $expected)
  echo "code$&conversion = $&code"
  echo "expected$&conversion = $expected"
  if error > error_lsb
    let error_lsb = error
  end
  let conversion = conversion + 1
end
echo "error_lsb = $&error_lsb"
.endc
