RHOSA front-end device stress with the inputs beyond full scale

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/over_range.stim.inc

* The same tolerance as the stress bench, for the Miller kicks at ff_cold
.option reltol=1e-4 klu

.save v(inp) v(inn) v(vdda) v(xana.xboot_p.gate) v(xana.xboot_n.gate)
.tran 1n {stop_time} 0 20n

.control
run
.endc

.include benches/stress.probes.inc

.control
* No figure unless every gate rose 0.5 VDD above its input while tracking,
* as in the stress bench
let least_boost = 10
let boost_p = v(xana.xboot_p.gate) - v(inp)
let boost_n = v(xana.xboot_n.gate) - v(inn)
foreach when $sample_times
  meas tran supply find v(vdda) at=$when
  meas tran gate_p find boost_p at=$when
  meas tran gate_n find boost_n at=$when
  if gate_p / supply < least_boost
    let least_boost = gate_p / supply
  end
  if gate_n / supply < least_boost
    let least_boost = gate_n / supply
  end
end
echo "least boost over supply: $&least_boost"
echo "worst device: $worst_device"
if least_boost >= 0.5
  echo "worst_v = $&worst_v"
  let slot = 1
  foreach name $case_names
    let window = (time ge $case_froms[$&slot]) * (time le $case_tos[$&slot])
    let case_worst = vecmax(envelope * window)
    echo "worst_v_$name = $&case_worst"
    let slot = slot + 1
  end
else
  echo "no figure: a boosted gate stayed below 0.5 VDD above its input"
end
.endc

.end
