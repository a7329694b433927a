* Front-end harness shared by the thd, track and stress benches. The control
* and input sources src_* come from the bench's stimulus file.

* SUPPLIES AND REFERENCES
* Everything ramps together from 0 V, so no pin leads vdda.
vvdda vdda 0 pwl(0 0 {ramp_time} {vdd})
vvddd vddd 0 pwl(0 0 {ramp_time} {vdd})
vvssa vssa 0 0
vvssd vssd 0 0
vvrefp vrefp_source 0 pwl(0 0 {ramp_time} 1.3)
vvrefn vrefn_source 0 pwl(0 0 {ramp_time} 0.5)
vvcm vcm_source 0 pwl(0 0 {ramp_time} 0.9)
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2
rcm vcm_source vcm 10

* INPUTS
rinp src_inp inp 100
rinn src_inn inn 100

* CONTROLS
* Each control pin is driven through 500 ohm, about the output resistance of
* a kit buffer; the core's own buffers square up the edges.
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
* The comparator output drives one logic input.
xana inp inn vrefp vrefn vcm trk_cm trk_in clk_cmp dac_en
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9
+ cmp vdda vssa rhosa_analog
xcmp_load cmp vssd vssd vddd vddd cmp_logic sky130_fd_sc_hd__buf_1
