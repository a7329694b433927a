RHOSA front-end tracking error after 250 ns

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/track.stim.inc

* KLU, and twice the default truncation-error tolerance, as in the thd
* bench (design notes, "Front-end bench run time").
.option klu trtol=14

.save v(inp) v(inn) v(xana.top_p) v(xana.top_n)
.tran 1n {stop_time} 0 20n

.control
run

* The input is read at the sampling instant, ten cycles before the hold
* instant at which the sample is read.

* Held sample referred to the input: with code 512 on the drivers the
* differential top plate is the inverted input times the array's attenuation.
let held = v(xana.top_n) - v(xana.top_p)
let input = v(inp) - v(inn)
let lsb = 1.6 / 1024
let error_lsb = 0
let dead = 0
let conversion = 0
let case = 0
foreach when $hold_times
  meas tran sample find held at=$when
  let phase = conversion - 3 * case
  if phase = 1
    let short = sample
  end
  if phase = 2
    let long = sample
    let sampled = $when - 10 * 62.5e-9 - 2e-9
    meas tran ideal find input at=$&sampled
    let gain = long / ideal
    let error = abs(short - long) / gain / lsb
    echo "case $&case: 250 ns $&short V, 2 us $&long V, ideal $&ideal V, error $&error LSB"
    if gain < 0.8
      let dead = 1
    end
    if error > error_lsb
      let error_lsb = error
    end
    let case = case + 1
  end
  let conversion = conversion + 1
end

* A dead or inverted front end gives no figure.
if dead = 0
  echo "error_lsb = $&error_lsb"
else
  echo "no figure: a 2 us sample lacks the input's sign or 80 % of its size"
end
.endc

.end
