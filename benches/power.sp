RHOSA supply and reference current at 1 MS/s

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include build/rhosa_sar.spice

* KLU in place of the default sparse solver, for run time only
.option klu

* TIMING
* A short ramp, then five conversions from the first c0 at t_first; the
* currents are averaged over the last four.
.param ramp_time=1u
.param period=62.5n
.param t_release=1.05u
.param t_first=1.1883u
.param stop_time={t_first + 5u}

vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n {period / 2 - 0.1n} {period})
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})

* INPUTS
* Full scale at 63/128 of the sample rate, starting at the end of the ramp
vsine_inp sine_inp 0 sin(0 0.4 492187.5 {ramp_time})
vsine_inn sine_inn 0 sin(0 -0.4 492187.5 {ramp_time})
vinp src_inp sine_inp pwl(0 0 {ramp_time} 0.9)
vinn src_inn sine_inn pwl(0 0 {ramp_time} 0.9)

* LOGIC
xsar clk rst_n cmp_logic src_trk_cm src_trk_in src_clk_cmp src_dac_en
+ src_dac_p0 src_dac_p1 src_dac_p2 src_dac_p3 src_dac_p4 src_dac_p5 src_dac_p6 src_dac_p7 src_dac_p8 src_dac_p9
+ src_dac_n0 src_dac_n1 src_dac_n2 src_dac_n3 src_dac_n4 src_dac_n5 src_dac_n6 src_dac_n7 src_dac_n8 src_dac_n9
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vddd vssd rhosa_sar

.save i(vvdda) i(vvddd) i(vvrefp) v(src_trk_in)
.tran 1n {stop_time} 0 5n

.control
run
let from = 1.1883u + 1u
let to = 1.1883u + 5u
meas tran analog avg i(vvdda) from=$&from to=$&to
meas tran logic avg i(vvddd) from=$&from to=$&to
meas tran reference avg i(vvrefp) from=$&from to=$&to
meas tran first_c0 when v(src_trk_in) = 0.9 rise=1
echo "first c0 at $&first_c0 s"
let idd_ua = -(analog + logic) * 1e6
let iref_ua = -reference * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc

.end
