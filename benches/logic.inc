* rhosa_sar compiled by Verilator (make cosim), between the analog nodes clk,
* rst_n and cmp_logic and the harness's control sources src_*. The code leaves
* on data0..data9 and valid, for measures only.

* BRIDGES AND MODEL
* Bridges and the model default to 1 ns of delay; 100 ps keeps the logic's own
* delay small against the kit buffers that follow. Drive clk, rst_n and
* cmp_logic from kit gates. An ideal source straight into an adc_bridge has
* stopped ngspice with a timestep too small at a clock edge.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model logic_sar d_cosim simulation="$ROOT/build/rhosa_sar_cosim.so" delay=100p

* INPUTS
alogic_in [clk rst_n cmp_logic] [logic_clk logic_rst_n logic_cmp] logic_in

* LOGIC
* Output order is that of the compiled library: result (valid, data9..data0),
* then drive (trk_cm, trk_in, clk_cmp, dac_en, dac_p9..0, dac_n9..0).
alogic [logic_clk logic_rst_n logic_cmp]
+ [logic_valid logic_data9 logic_data8 logic_data7 logic_data6 logic_data5
+ logic_data4 logic_data3 logic_data2 logic_data1 logic_data0
+ logic_trk_cm logic_trk_in logic_clk_cmp logic_dac_en
+ logic_dac_p9 logic_dac_p8 logic_dac_p7 logic_dac_p6 logic_dac_p5
+ logic_dac_p4 logic_dac_p3 logic_dac_p2 logic_dac_p1 logic_dac_p0
+ logic_dac_n9 logic_dac_n8 logic_dac_n7 logic_dac_n6 logic_dac_n5
+ logic_dac_n4 logic_dac_n3 logic_dac_n2 logic_dac_n1 logic_dac_n0] logic_sar

* OUTPUTS
alogic_out [logic_valid logic_data9 logic_data8 logic_data7 logic_data6 logic_data5
+ logic_data4 logic_data3 logic_data2 logic_data1 logic_data0
+ logic_trk_cm logic_trk_in logic_clk_cmp logic_dac_en
+ logic_dac_p9 logic_dac_p8 logic_dac_p7 logic_dac_p6 logic_dac_p5
+ logic_dac_p4 logic_dac_p3 logic_dac_p2 logic_dac_p1 logic_dac_p0
+ logic_dac_n9 logic_dac_n8 logic_dac_n7 logic_dac_n6 logic_dac_n5
+ logic_dac_n4 logic_dac_n3 logic_dac_n2 logic_dac_n1 logic_dac_n0]
+ [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ src_trk_cm src_trk_in src_clk_cmp src_dac_en
+ src_dac_p9 src_dac_p8 src_dac_p7 src_dac_p6 src_dac_p5
+ src_dac_p4 src_dac_p3 src_dac_p2 src_dac_p1 src_dac_p0
+ src_dac_n9 src_dac_n8 src_dac_n7 src_dac_n6 src_dac_n5
+ src_dac_n4 src_dac_n3 src_dac_n2 src_dac_n1 src_dac_n0] logic_out
