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
xbuf_trk_cm src_trk_cm vssd vssd vddd vddd trk_cm sky130_fd_sc_hd__buf_2
xbuf_trk_in src_trk_in vssd vssd vddd vddd trk_in sky130_fd_sc_hd__buf_2
xbuf_clk_cmp src_clk_cmp vssd vssd vddd vddd clk_cmp sky130_fd_sc_hd__buf_2
xbuf_dac_en src_dac_en vssd vssd vddd vddd dac_en sky130_fd_sc_hd__buf_2
xbuf_dac_p0 src_dac_p0 vssd vssd vddd vddd dac_p0 sky130_fd_sc_hd__buf_2
xbuf_dac_p1 src_dac_p1 vssd vssd vddd vddd dac_p1 sky130_fd_sc_hd__buf_2
xbuf_dac_p2 src_dac_p2 vssd vssd vddd vddd dac_p2 sky130_fd_sc_hd__buf_2
xbuf_dac_p3 src_dac_p3 vssd vssd vddd vddd dac_p3 sky130_fd_sc_hd__buf_2
xbuf_dac_p4 src_dac_p4 vssd vssd vddd vddd dac_p4 sky130_fd_sc_hd__buf_2
xbuf_dac_p5 src_dac_p5 vssd vssd vddd vddd dac_p5 sky130_fd_sc_hd__buf_2
xbuf_dac_p6 src_dac_p6 vssd vssd vddd vddd dac_p6 sky130_fd_sc_hd__buf_2
xbuf_dac_p7 src_dac_p7 vssd vssd vddd vddd dac_p7 sky130_fd_sc_hd__buf_2
xbuf_dac_p8 src_dac_p8 vssd vssd vddd vddd dac_p8 sky130_fd_sc_hd__buf_2
xbuf_dac_p9 src_dac_p9 vssd vssd vddd vddd dac_p9 sky130_fd_sc_hd__buf_2
xbuf_dac_n0 src_dac_n0 vssd vssd vddd vddd dac_n0 sky130_fd_sc_hd__buf_2
xbuf_dac_n1 src_dac_n1 vssd vssd vddd vddd dac_n1 sky130_fd_sc_hd__buf_2
xbuf_dac_n2 src_dac_n2 vssd vssd vddd vddd dac_n2 sky130_fd_sc_hd__buf_2
xbuf_dac_n3 src_dac_n3 vssd vssd vddd vddd dac_n3 sky130_fd_sc_hd__buf_2
xbuf_dac_n4 src_dac_n4 vssd vssd vddd vddd dac_n4 sky130_fd_sc_hd__buf_2
xbuf_dac_n5 src_dac_n5 vssd vssd vddd vddd dac_n5 sky130_fd_sc_hd__buf_2
xbuf_dac_n6 src_dac_n6 vssd vssd vddd vddd dac_n6 sky130_fd_sc_hd__buf_2
xbuf_dac_n7 src_dac_n7 vssd vssd vddd vddd dac_n7 sky130_fd_sc_hd__buf_2
xbuf_dac_n8 src_dac_n8 vssd vssd vddd vddd dac_n8 sky130_fd_sc_hd__buf_2
xbuf_dac_n9 src_dac_n9 vssd vssd vddd vddd dac_n9 sky130_fd_sc_hd__buf_2

* CORE
* The comparator output drives one logic input.
xana inp inn vrefp vrefn vcm trk_cm trk_in clk_cmp dac_en
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9
+ cmp vdda vssa rhosa_analog
xcmp_load cmp vssd vssd vddd vddd cmp_logic sky130_fd_sc_hd__buf_1
