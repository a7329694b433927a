.include benches/stress.probes.inc

.control
* A switch that never boosted cannot show its stress, so the figure is
* printed only when every gate rose 0.5 VDD above its input while tracking.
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
* The same worst over each case's window of the record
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

