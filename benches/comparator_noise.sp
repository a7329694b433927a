rhosa_comparator input-referred noise, an estimate from .noise in the integration phase

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vcm cm 0 0.9

* TIMING COPY
* A free-running comparator with both inputs at 0.9 V gives the integration
* time and the voltage of the integration nodes halfway through it.
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_src clock 100
xclkbuf clock 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
rtimep cm timep 300
rtimen cm timen 300
xplatep timep 0 sky130_fd_pr__cap_mim_m3_1 w=69 l=69
xplaten timen 0 sky130_fd_pr__cap_mim_m3_1 w=69 l=69
xtime timep timen clk time_outp time_outn vdd 0 rhosa_comparator
xtime_nextp time_outp 0 0 vdig vdig time_nextp sky130_fd_sc_hd__buf_1
xtime_nextn time_outn 0 0 vdig vdig time_nextn sky130_fd_sc_hd__buf_1

* NOISE COPY
* The integration phase has no DC operating point: with clk held high the
* latch settles and the pair falls into triode at a sixth of its current.
* The bench therefore holds this copy's integration nodes at the timing
* copy's mid-integration voltage, which keeps the pair saturated at its
* integration current, and reads the drain currents through noiseless
* sensors (1 V per mA). The inputs are driven directly, so the 300 ohm of
* the timing copy adds no noise of its own.
xheld vdig 0 0 vdig vdig clk_high sky130_fd_sc_hd__buf_2
vinput noisep cm dc 0 ac 1
xnoise noisep cm clk_high noise_outp noise_outn vdd 0 rhosa_comparator
xnoise_nextp noise_outp 0 0 vdig vdig noise_nextp sky130_fd_sc_hd__buf_1
xnoise_nextn noise_outn 0 0 vdig vdig noise_nextn sky130_fd_sc_hd__buf_1
vhold hold 0 dc {vdd - 0.45} $ set to the measured level before .noise
vholdp hold xnoise.dinp 0
vholdn hold xnoise.dinn 0
hsensep sense_p 0 vholdp 1k
hsense sense sense_p vholdn -1k

* ngspice refuses .noise under KLU, so the sparse solver is set.
.option sparse

.control
save v(clk) v(xtime.setn) v(xtime.rstn) v(xtime.dinp) v(xtime.dinn) v(vdd)
save v(xtime.tail)

* INTEGRATION TIME
* From the second clock edge to the moment the latch nodes fall 0.1 V below
* vdd, where the regeneration pair has taken over from the input pair.
* The run stops at 85 ns, since nothing later is read. The latest end seen
* was 75.6 ns, at ss_cold in this bench's runs at the five corners
* (schematic, nominal devices).
tran 0.005n 85n 0 0.02n
let supply = v(vdd)[0]
let half = supply / 2
let latch_level = supply - 0.1
let latch = (v(xtime.setn) + v(xtime.rstn)) / 2
let nodes = (v(xtime.dinp) + v(xtime.dinn)) / 2
meas tran edge_at when v(clk)=$&half rise=2
meas tran end_at when latch=$&latch_level fall=1 from=$&edge_at
let integration_ns = (end_at - edge_at) * 1e9
let middle_at = (edge_at + end_at) / 2
meas tran hold_v find nodes at=$&middle_at
meas tran tail_v find v(xtime.tail) at=$&middle_at
set tail_v = "$&tail_v"
let bandwidth = 1 / (2 * (end_at - edge_at))
let bandwidth_mhz = bandwidth / 1e6
print integration_ns bandwidth_mhz hold_v
alter vhold dc = $&hold_v
set bandwidth = "$&bandwidth"
delete all

* NOISE
* The integrate-and-dump window passes white noise with an equivalent
* bandwidth of 1 / (2 T), counted from the 1 kHz bin of a 1024-point record
* at 1 MS/s. The tail's noise is common to both sides and drops out of the
* difference.
* The held copy must carry the timing copy's pair current to stand for it.
* Its drains and gates are held where the timing copy's were, so the tail
* node, the pair's source, must sit within 20 mV of the timing copy's (about
* a fifth of the pair's current). The extracted cell has no device names, so
* the pair's own current cannot be read.
op
let tail_shift = abs(v(xnoise.tail) - $tail_v)
print i(vholdp) i(vholdn) tail_shift
set tail_shift = "$&tail_shift"

* The pair's transconductance sets the floor below which its channel noise
* cannot fall: 4 kT / gm, the pair's 8 kT gamma / gm with gamma at 1/2, at the
* coldest corner. A total below it means a device of the pair is silent.
ac lin 1 1k 1k
let gm = abs(v(sense)) / 1k
let floor_v = sqrt(4 * 1.380649e-23 * 233.15 / gm * ($bandwidth - 1k))
print gm floor_v
set floor_v = "$&floor_v"

noise v(sense) vinput dec 20 1k $bandwidth 1
let noise_v = inoise_total
print noise_v

if $tail_shift gt 0.02
  echo "Error: the held pair's source sits $tail_shift V from its integration level"
else
if noise_v lt $floor_v
  echo "Error: the input noise lies below the pair's thermal floor"
else
  let noise_mv = inoise_total * 1000
  print noise_mv
end
end
.endc

.end
