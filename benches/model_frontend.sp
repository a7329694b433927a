RHOSA front-end hold error near Nyquist, for the real-number model

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/model_frontend.stim.inc

.save v(xana.top_p) v(xana.top_n)
.tran 1n {stop_time} 0 20n

.control
run

* One held sample a conversion, read by the model bench against the
* stimulus's own sine at each falling edge of trk_cm
let held = v(xana.top_n) - v(xana.top_p)
echo "* held differential top-plate samples" > held.txt
foreach when $hold_times
  meas tran sample find held at=$when
  echo "$&sample" >> held.txt
end
.endc

.end
