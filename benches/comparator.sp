rhosa_comparator decision time, sense and supply current at 0.2 mV

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* CLOCK
* A kit clock gate fires one warm-up decision in cycle 0, then cycles 7 to 16,
* ten decisions in the 16 cycles from 72 ns to 1072 ns, as in one conversion.
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_src clock 100
venable enable 0 pwl(0 {vdd} 50n {vdd} 51n 0 430n 0 431n {vdd})
xgate clock enable 0 0 vdig vdig gated sky130_fd_sc_hd__dlclkp_1
xclkbuf gated 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* INPUTS
* 0.9 V +/- 0.1 mV, the sign alternating from one decision to the next so the
* SR latch toggles every time. Steps come 2 ns into the reset phase.
vinp srcp 0 pwl(0 0.8999
+ 418.75n 0.8999 419.75n 0.9001 481.25n 0.9001 482.25n 0.8999
+ 543.75n 0.8999 544.75n 0.9001 606.25n 0.9001 607.25n 0.8999
+ 668.75n 0.8999 669.75n 0.9001 731.25n 0.9001 732.25n 0.8999
+ 793.75n 0.8999 794.75n 0.9001 856.25n 0.9001 857.25n 0.8999
+ 918.75n 0.8999 919.75n 0.9001 981.25n 0.9001 982.25n 0.8999)
vinn srcn 0 pwl(0 0.9001
+ 418.75n 0.9001 419.75n 0.8999 481.25n 0.8999 482.25n 0.9001
+ 543.75n 0.9001 544.75n 0.8999 606.25n 0.8999 607.25n 0.9001
+ 668.75n 0.9001 669.75n 0.8999 731.25n 0.8999 732.25n 0.9001
+ 793.75n 0.9001 794.75n 0.8999 856.25n 0.8999 857.25n 0.9001
+ 918.75n 0.9001 919.75n 0.8999 981.25n 0.8999 982.25n 0.9001)

* TOP PLATES
* 9.5 pF of MIM a side behind 300 ohm, about the DAC drivers' resistance, so
* kickback lands on the plate as it does in the converter.
rinp srcp inp 300
rinn srcn inn 300
xplatep inp 0 sky130_fd_pr__cap_mim_m3_1 w=69 l=69
xplaten inn 0 sky130_fd_pr__cap_mim_m3_1 w=69 l=69

* COMPARATOR AND NEXT STAGE
xdut inp inn clk outp outn vdd 0 rhosa_comparator
xnextp outp 0 0 vdig vdig nextp sky130_fd_sc_hd__buf_1
xnextn outn 0 0 vdig vdig nextn sky130_fd_sc_hd__buf_1

* At the default tolerances the solver's error outweighs the 0.2 mV input and
* the decisions come out wrong, so they are tightened here.
.option reltol=1e-5 vntol=1e-9
.tran 0.02n 1072n 0 0.1n

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd) i(vdd)
run

* DECISIONS
* Decision k is the (k + 1)th rising edge of clk, after the warm-up. Odd k
* have inp > inn. Each is timed to the last 50 % crossing of both outputs
* before clk falls, and its levels are read at the falling edge and again
* 25 ns later, near the end of reset.
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let worst = 0
let wrong = 0
let missing = 0
let k = 1
while k le 10
  let edge = k + 1
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v(clk)=$&half rise=$&edge
  meas tran fall_at when v(clk)=$&half fall=$&edge
  if rise_at lt 0 or fall_at lt rise_at
    let missing = missing + 1
  else
    let held_at = fall_at + 25n
    let last_p = -1
    let last_n = -1
    meas tran last_p when v(outp)=$&half cross=last from=$&rise_at to=$&fall_at
    meas tran last_n when v(outn)=$&half cross=last from=$&rise_at to=$&fall_at
    if last_p lt 0 or last_n lt 0
      let missing = missing + 1
    else
      let settled = (last_p gt last_n) * last_p + (last_p le last_n) * last_n
      if settled - rise_at gt worst
        let worst = settled - rise_at
      end
    end

    meas tran p_end find v(outp) at=$&fall_at
    meas tran n_end find v(outn) at=$&fall_at
    meas tran p_held find v(outp) at=$&held_at
    meas tran n_held find v(outn) at=$&held_at
    if k % 2 eq 1
      let right = (p_end gt high) and (n_end lt low) and (p_held gt high) and (n_held lt low)
    else
      let right = (n_end gt high) and (p_end lt low) and (n_held gt high) and (p_held lt low)
    end
    if right eq 0
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* CURRENT
meas tran charge integ i(vdd) from=72n to=1072n
let idd = -charge / 1u * 1e6

if missing gt 0
  echo "Error: $&missing of 10 decisions missing or unresolved before clk fell"
  echo "sense_ok = 0"
else
  let delay = worst * 1e9
  let sense = (wrong eq 0)
  echo "delay_ns = $&delay"
  echo "sense_ok = $&sense"
  echo "idd_ua = $&idd"
end
.endc

.end
