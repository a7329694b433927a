RHOSA front-end distortion at 63/128 of the sample rate

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/thd.stim.inc

* Twice the default truncation-error tolerance cuts the time points by a
* quarter. It moves the sampling edge by the same 65 ps in every conversion,
* which delays the sampled sine and leaves its harmonics alone (design
* notes, "Front-end bench run time"). Larger values left single held
* samples 0.1 to 0.3 mV off at ss_hot.
.option klu trtol=14

.save v(xana.top_p) v(xana.top_n)
.tran 1n {stop_time} 0 20n

.control
run

* One held sample a conversion, written for the spectrum post script
let held = v(xana.top_n) - v(xana.top_p)
echo "* held differential top-plate samples" > samples.txt
foreach when $hold_times
  meas tran sample find held at=$when
  echo "$&sample" >> samples.txt
end
.endc

.end
