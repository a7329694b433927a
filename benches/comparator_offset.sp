rhosa_comparator input-referred offset by bisection of a differential input

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* CLOCK
* Two decisions a trial through a kit buffer, as clk_cmp reaches the
* comparator in the converter. The first settles the SR latch, which the
* operating point leaves near its balance, and the second is read.
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_src clock 100
xclkbuf clock 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* INPUTS
* The trial offset is split evenly about 0.9 V and altered between runs.
vcm cm 0 0.9
vtrialp srcp cm dc 0
vtrialn srcn cm dc 0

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

* The last trials sit within tens of microvolts of the trip point, where the
* default tolerances would decide instead of the circuit.
.option reltol=1e-5 vntol=1e-9

.control
save v(clk) v(outp) v(outn) v(vdd)

* SEARCH
* The bracket is +/-40 mV. Eleven halvings leave an interval of 39 uV, and
* the offset is its centre. The run alters sources only, so the sample's
* mismatch stays the same for every trial. An end of the bracket is tried
* after the halvings, and only if the interval still reaches it, because a
* search that has moved both ends has already seen a decision either way.
let range = 0.04
let low = -range
let high = range
let trials = 0
let unresolved = 0
let wrong_end = 0
let steps = 11
let last = steps + 2
while trials lt last
  let needed = 1
  if trials lt steps
    let trial = (low + high) / 2
  else
    if trials eq steps
      let trial = -range
      let needed = low eq -range
    else
      let trial = range
      let needed = high eq range
    end
  end

  if needed
    let half_p = trial / 2
    let half_n = -trial / 2
    alter vtrialp dc = $&half_p
    alter vtrialn dc = $&half_n
    tran 0.02n 104n 0 0.1n

    let read_at = 103.5n
    meas tran p_end find v(outp) at=$&read_at
    meas tran n_end find v(outn) at=$&read_at
    let supply = v(vdd)[0]
    if abs(p_end - n_end) lt 0.8 * supply
      let unresolved = unresolved + 1
    end
    let decision = p_end gt n_end

    if trials lt steps
      if decision eq 1
        let high = trial
      else
        let low = trial
      end
    else
      if decision ne (trial gt 0)
        let wrong_end = wrong_end + 1
      end
    end
    destroy all
  end
  let trials = trials + 1
end

if wrong_end gt 0 or unresolved gt 0
  echo "Error: $&wrong_end bracket ends decided wrongly and $&unresolved trials unresolved"
else
  let offset_mv = (low + high) / 2 * 1000
  let offset_abs_mv = abs(offset_mv)
  print offset_mv offset_abs_mv
end
.endc

.end
