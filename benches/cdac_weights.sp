rhosa_cdac bit weights and top-plate attenuation from a small-signal analysis

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5
vvcm vcm 0 0.9

* LOGIC
* en low floats every driver, so the sources below set the bottom plates.
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* BOTTOM PLATES
* Each bit is driven in turn with a unit AC source while the others are held.
vbp0 bp0 0 dc 0.9 ac 0
vbp1 bp1 0 dc 0.9 ac 0
vbp2 bp2 0 dc 0.9 ac 0
vbp3 bp3 0 dc 0.9 ac 0
vbp4 bp4 0 dc 0.9 ac 0
vbp5 bp5 0 dc 0.9 ac 0
vbp6 bp6 0 dc 0.9 ac 0
vbp7 bp7 0 dc 0.9 ac 0
vbp8 bp8 0 dc 0.9 ac 0
vbp9 bp9 0 dc 0.9 ac 0
vbpd bpd 0 dc 0.9 ac 0

* ARRAY AND TOP-PLATE LOADS
* The top plate floats as after sampling, with the common-mode switch open and
* the comparator in reset, as while the DAC settles. 1 Gohm to vcm only sets
* its DC level, and at 10 MHz it moves the attenuation by less than 1e-9.
xdut top bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd low low low low low low low low low low low low
+ vrefp vrefn vdd 0 rhosa_cdac
xcm top vcm vcm low vdd 0 rhosa_cmswitch
xcmp top vcm low cmp_p cmp_n vdd 0 rhosa_comparator
rbias vcm top 1G

.control
* WEIGHTS
* The kit's MIM is a linear capacitor and every bottom plate is driven, so a
* single small-signal point gives each bit's share of the top-plate charge
* exactly, with the parasitic linearised at the 0.9 V common mode that the
* top plate keeps for every code. A transient would have to resolve the LSB
* step of 0.8 mV to better than 1e-4.
* A weight is the top-plate step for a bit as a multiple of one unit's step
* in an ideal 1024-unit array with no parasitic, so the ideal bit k reads
* 2^k, and the parasitic scales every weight by the attenuation.
let attenuation = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 d
  let weight{$bit} = 0
end

foreach bit 0 1 2 3 4 5 6 7 8 9 d
  alter vbp{$bit} acmag = 1
  ac lin 1 10Meg 10Meg
  let weight{$bit} = 1024 * mag(v(top))
  let attenuation = attenuation + mag(v(top))
  alter vbp{$bit} acmag = 0
  destroy all
end

setplot const
let weight_dummy = weightd
print weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 weight9 weight_dummy attenuation

* Written for the linearity post script
echo "* bit weights in ideal units" > weights.txt
foreach bit 0 1 2 3 4 5 6 7 8 9 _dummy
  print weight{$bit} >> weights.txt
end
.endc

.end
