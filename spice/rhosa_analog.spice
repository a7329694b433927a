* RHOSA analog core, both sides, with the kit buffers between logic and blocks

.subckt rhosa_analog inp inn vrefp vrefn vcm trk_cm trk_in clk_cmp dac_en
+ dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9
+ dac_n0 dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9
+ cmp vdda vssa

* INPUT SWITCHES
* trk only rises once dac_en has fallen, so a driver never meets a closing switch.
xtrk_p dac_en trk_in vssa vssa vdda vdda trk_p sky130_fd_sc_hd__and2b_1
xtrk_n dac_en trk_in vssa vssa vdda vdda trk_n sky130_fd_sc_hd__and2b_1
xboot_p inp bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd trk_p off_p vdda vssa rhosa_bootswitch
xboot_n inn bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd trk_n off_n vdda vssa rhosa_bootswitch

* COMMON-MODE SWITCH
xtrk_cm trk_cm vssa vssa vdda vdda trk_cm_buf sky130_fd_sc_hd__buf_2
xcm top_p top_n vcm trk_cm_buf vdda vssa rhosa_cmswitch

* DAC
* The drivers stay floating until both boosted gates are low, also when
* reset raises dac_en in the middle of tracking.
xen_p dac_en off_p off_n vssa vssa vdda vdda en_p sky130_fd_sc_hd__and3_2
xen_n dac_en off_p off_n vssa vssa vdda vdda en_n sky130_fd_sc_hd__and3_2
xdp0 dac_p0 vssa vssa vdda vdda dp0 sky130_fd_sc_hd__buf_2
xdp1 dac_p1 vssa vssa vdda vdda dp1 sky130_fd_sc_hd__buf_2
xdp2 dac_p2 vssa vssa vdda vdda dp2 sky130_fd_sc_hd__buf_2
xdp3 dac_p3 vssa vssa vdda vdda dp3 sky130_fd_sc_hd__buf_2
xdp4 dac_p4 vssa vssa vdda vdda dp4 sky130_fd_sc_hd__buf_2
xdp5 dac_p5 vssa vssa vdda vdda dp5 sky130_fd_sc_hd__buf_2
xdp6 dac_p6 vssa vssa vdda vdda dp6 sky130_fd_sc_hd__buf_2
xdp7 dac_p7 vssa vssa vdda vdda dp7 sky130_fd_sc_hd__buf_2
xdp8 dac_p8 vssa vssa vdda vdda dp8 sky130_fd_sc_hd__buf_2
xdp9 dac_p9 vssa vssa vdda vdda dp9 sky130_fd_sc_hd__buf_2
xdn0 dac_n0 vssa vssa vdda vdda dn0 sky130_fd_sc_hd__buf_2
xdn1 dac_n1 vssa vssa vdda vdda dn1 sky130_fd_sc_hd__buf_2
xdn2 dac_n2 vssa vssa vdda vdda dn2 sky130_fd_sc_hd__buf_2
xdn3 dac_n3 vssa vssa vdda vdda dn3 sky130_fd_sc_hd__buf_2
xdn4 dac_n4 vssa vssa vdda vdda dn4 sky130_fd_sc_hd__buf_2
xdn5 dac_n5 vssa vssa vdda vdda dn5 sky130_fd_sc_hd__buf_2
xdn6 dac_n6 vssa vssa vdda vdda dn6 sky130_fd_sc_hd__buf_2
xdn7 dac_n7 vssa vssa vdda vdda dn7 sky130_fd_sc_hd__buf_2
xdn8 dac_n8 vssa vssa vdda vdda dn8 sky130_fd_sc_hd__buf_2
xdn9 dac_n9 vssa vssa vdda vdda dn9 sky130_fd_sc_hd__buf_2
* Dummy units sit at vrefn on the P side and at vrefp on the N side
xcdac_p top_p bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 vssa en_p vrefp vrefn vdda vssa rhosa_cdac
xcdac_n top_n bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 vdda en_n vrefp vrefn vdda vssa rhosa_cdac

* COMPARATOR
xclk_cmp clk_cmp vssa vssa vdda vdda clk_cmp_buf sky130_fd_sc_hd__buf_2
xcmp top_p top_n clk_cmp_buf cmp cmp_b vdda vssa rhosa_comparator
.ends
