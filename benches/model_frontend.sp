RHOSA front-end hold error near Nyquist, for the real-number model

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/model_frontend.stim.inc

.save v(xana.top_p) v(xana.top_n)

* KLU in place of the default sparse solver took a quarter off this deck's
* analysis time, in loading as well as in factoring, in side-by-side reruns
* at tt (nominal, extracted switches). At tt and ss_cold it moved no held
* sample by more than 0.002 LSB.
.option klu

.control
* The run ends one cycle after the last read, ahead of the last trk_cm rise
foreach when $hold_times
  let last_read = $when
end
let stop = last_read + 62.5n
tran 1n $&stop 0 20n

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
