rhosa_cdac settling of the trial step that clears bit 9 and sets bit 8

* SUPPLIES AND REFERENCES
* Everything ramps together from 0 V, so no pin leads vdd.
vvdd vdd 0 pwl(0 0 20n {vdd})
vvrefp vrefp_source 0 pwl(0 0 20n 1.3)
vvrefn vrefn_source 0 pwl(0 0 20n 0.5)
vvcm vcm 0 pwl(0 0 20n 0.9)
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2

* LOGIC
* The trial code 1000000000 is on the plates from the ramp on. The top plate
* is left floating at 60 ns, and the data edge crosses 50 % at 100.1 ns.
vhigh high 0 pwl(0 0 20n {vdd})
vclear clear 0 pwl(0 0 20n {vdd} 100n {vdd} 100.2n 0)
vset set 0 pwl(0 0 100n 0 100.2n {vdd})
vtrk trk_source 0 pwl(0 0 20n {vdd} 60n {vdd} 60.2n 0)
xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_d9 clear 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbuf_d8 set 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbuf_d7 0 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuf_d6 0 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d5 0 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d4 0 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d3 0 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d2 0 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 0 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_trk trk_source 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2

* ARRAY AND TOP-PLATE LOADS
* The dummy is held at vrefn as on the P side. The common-mode switch's N
* side is shorted to vcm, and the comparator's input device loads the top plate.
xdut top bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 en
+ vrefp vrefn vdd 0 rhosa_cdac
xcm top vcm vcm trk vdd 0 rhosa_cmswitch
xinput 0 top 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* The default reltol would allow about 1 LSB of error on the top plate.
.option reltol=1e-4 vntol=1e-7

.control
save v(top) v(bp9) v(bp8)
tran 0.05n 250n 0 0.1n

* RESIDUE
* The top plate's own step for 256 codes sets the LSB as step / 256, which is
* half a differential LSB, so the figure reads directly in differential LSB.
* A step more than 25 % off its ideal 0.2 V prints no residue.
meas tran top_before find v(top) at=99n
meas tran top_settled avg v(top) from=230n to=250n
meas tran top_check find v(top) at=126.1n
let lsb = (top_before - top_settled) / 256
if lsb gt 0.15 / 256
  if lsb lt 0.25 / 256
    let residue_lsb = abs(top_check - top_settled) / lsb
    print residue_lsb
  end
end

* TIME CONSTANT
* The slower tail of the two largest plates, from the last crossings of
* 80 mV and 8 mV off the settled value.
meas tran bp9_settled avg v(bp9) from=230n to=250n
meas tran bp8_settled avg v(bp8) from=230n to=250n
let bp9_coarse = bp9_settled + 0.08
let bp9_fine = bp9_settled + 0.008
let bp8_coarse = bp8_settled - 0.08
let bp8_fine = bp8_settled - 0.008
meas tran bp9_coarse_time when v(bp9)=$&bp9_coarse cross=last
meas tran bp9_fine_time when v(bp9)=$&bp9_fine cross=last
meas tran bp8_coarse_time when v(bp8)=$&bp8_coarse cross=last
meas tran bp8_fine_time when v(bp8)=$&bp8_fine cross=last
let tau9 = (bp9_fine_time - bp9_coarse_time) / ln(10) * 1e9
let tau8 = (bp8_fine_time - bp8_coarse_time) / ln(10) * 1e9
let tau_ns = max(tau9, tau8)
print tau9 tau8 tau_ns
.endc
.end
