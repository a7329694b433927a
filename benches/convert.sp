RHOSA whole converter, eight DC codes

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/logic.inc

* The LSB decisions sit half an LSB (about 0.75 mV on the top plates) from
* their thresholds, so the default tolerance is too coarse.
.option reltol=1e-4

* KLU in place of the default sparse solver, for run time only
.option klu

* TIMING
* Reset is released in the low half of a clock cycle; the logic's own
* synchroniser places the first c0 at t_first. The ramp can be short: by the
* first c0 every saved node sits where a 2 us ramp leaves it, except two
* floating stack nodes in each bootswitch, which the first c0 drives.
.param ramp_time=0.5u
.param period=62.5n
.param t_release=0.55u
.param t_first=0.6875u
.param stop_time={t_first + 8.1u}

vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n {period / 2 - 0.1n} {period})
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})

* INPUTS
* Codes 12, 1011, 150, 873, 300, 723, 450 and 573 at their centres,
* Vind = (D - 511.5) LSB. Each input steps during the hold phase of the
* conversion before its own, and the first ramps in with the supplies.
.param lsb={1.6 / 1024}
.param v0={(12 - 511.5) * lsb}
.param v1={(1011 - 511.5) * lsb}
.param v2={(150 - 511.5) * lsb}
.param v3={(873 - 511.5) * lsb}
.param v4={(300 - 511.5) * lsb}
.param v5={(723 - 511.5) * lsb}
.param v6={(450 - 511.5) * lsb}
.param v7={(573 - 511.5) * lsb}
.param t1={t_first + 0.6u}
.param t2={t_first + 1.6u}
.param t3={t_first + 2.6u}
.param t4={t_first + 3.6u}
.param t5={t_first + 4.6u}
.param t6={t_first + 5.6u}
.param t7={t_first + 6.6u}
vinp src_inp 0 pwl(0 0 {ramp_time} {0.9 + v0 / 2}
+ {t1} {0.9 + v0 / 2} {t1 + 1n} {0.9 + v1 / 2} {t2} {0.9 + v1 / 2} {t2 + 1n} {0.9 + v2 / 2}
+ {t3} {0.9 + v2 / 2} {t3 + 1n} {0.9 + v3 / 2} {t4} {0.9 + v3 / 2} {t4 + 1n} {0.9 + v4 / 2}
+ {t5} {0.9 + v4 / 2} {t5 + 1n} {0.9 + v5 / 2} {t6} {0.9 + v5 / 2} {t6 + 1n} {0.9 + v6 / 2}
+ {t7} {0.9 + v6 / 2} {t7 + 1n} {0.9 + v7 / 2})
vinn src_inn 0 pwl(0 0 {ramp_time} {0.9 - v0 / 2}
+ {t1} {0.9 - v0 / 2} {t1 + 1n} {0.9 - v1 / 2} {t2} {0.9 - v1 / 2} {t2 + 1n} {0.9 - v2 / 2}
+ {t3} {0.9 - v2 / 2} {t3 + 1n} {0.9 - v3 / 2} {t4} {0.9 - v3 / 2} {t4 + 1n} {0.9 - v4 / 2}
+ {t5} {0.9 - v4 / 2} {t5 + 1n} {0.9 - v5 / 2} {t6} {0.9 - v5 / 2} {t6 + 1n} {0.9 - v6 / 2}
+ {t7} {0.9 - v6 / 2} {t7 + 1n} {0.9 - v7 / 2})

.save v(inp) v(inn) v(vrefp_source) v(vrefn_source) v(xana.clk_cmp_buf) v(src_trk_in)
+ v(xana.bpp0) v(xana.bpp1) v(xana.bpp2) v(xana.bpp3) v(xana.bpp4) v(xana.bpp5) v(xana.bpp6)
+ v(xana.bpp7) v(xana.bpp8) v(xana.bpp9) v(xana.bppd)
+ v(xana.bpn0) v(xana.bpn1) v(xana.bpn2) v(xana.bpn3) v(xana.bpn4) v(xana.bpn5) v(xana.bpn6)
+ v(xana.bpn7) v(xana.bpn8) v(xana.bpn9) v(xana.bpnd)
+ v(xana.top_p) v(xana.top_n)
+ v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.tran 1n {stop_time} 0 5n

.control
run
.endc

* Device stress over the whole record, with every control from the logic
.include benches/stress.probes.inc

.control
set codes = ( 12 1011 150 873 300 723 450 573 )
let lsb = 1.6 / 1024

* First tracking edge, which the input timing assumes
meas tran first_c0 when v(src_trk_in) = 0.9 rise=1
echo "first c0 at $&first_c0 s"

* CODES
* Each conversion's code is presented at the next c0 with valid.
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

* SETTLING RESIDUE
* Every bottom plate is driven to a reference, so its distance from the
* nearer reference source just before a comparator edge is its settling
* error, including any droop of the reference lines. The
* weighted sum of these errors, over the array's 1025 units, is the residue
* on the top plates, in LSB of the input.
let error_p = v(xana.bppd) - v(vrefn_source)
let error_n = v(xana.bpnd) - v(vrefp_source)
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let high = v(xana.bpp$bit) gt 0.9
  let error_p = error_p + weight * (v(xana.bpp$bit) - high * v(vrefp_source) - (1 - high) * v(vrefn_source))
  let high = v(xana.bpn$bit) gt 0.9
  let error_n = error_n + weight * (v(xana.bpn$bit) - high * v(vrefp_source) - (1 - high) * v(vrefn_source))
  let weight = 2 * weight
end
let residue = (error_p - error_n) / (1025 * lsb)
let residue_lsb = 0
let edge = 1
while edge <= 80
  meas tran edge_time when v(xana.clk_cmp_buf) = 0.9 rise=$&edge
  let before = edge_time - 0.1n
  meas tran at_edge find residue at=$&before
  if abs(at_edge) > residue_lsb
    let residue_lsb = abs(at_edge)
  end
  let edge = edge + 1
end

* TOP PLATES AT THE LAST DECISION
* The comparator's input 1 ns before the tenth edge of each conversion, for
* the comparison with the model in convert.tcl. The plates have settled by then and the
* clock's kickback has not yet begun.
let top_difference = v(xana.top_p) - v(xana.top_n)
let conversion = 1
while conversion <= 8
  let edge = 10 * conversion
  meas tran edge_time when v(xana.clk_cmp_buf) = 0.9 rise=$&edge
  let before = edge_time - 1n
  meas tran top_at find top_difference at=$&before
  echo "top_difference$&conversion = $&top_at"
  let conversion = conversion + 1
end

echo "error_lsb = $&error_lsb"
echo "residue_lsb = $&residue_lsb"
echo "stress worst device: $worst_device"
echo "stress_v = $&worst_v"
.endc

.end
