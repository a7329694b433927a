rhosa_cdac bit weights of the array alone, drivers off

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5
vlevel level 0 0.9

* BOTTOM PLATES
* en and every data input low float the drivers, so these sources set the plates.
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

* ARRAY
* The top plate floats as after sampling. 1 Gohm only sets its DC level.
xdut top bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd 0 0 0 0 0 0 0 0 0 0 0 0
+ vrefp vrefn vdd 0 rhosa_cdac
rlevel level top 1G

.control
* A weight is the top-plate step for a bit as a multiple of one unit's step
* in an ideal 1024-unit array, so the ideal bit k reads 2^k times the
* attenuation, the sum of all weights over 1024.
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
let errors = vector(10)
foreach bit 0 1 2 3 4 5 6 7 8 9
  let errors[$bit] = weight{$bit} - 2^$bit * attenuation
end
let weight_error_lsb = vecmax(abs(errors))
print attenuation weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 weight9 weightd
print errors
print weight_error_lsb
.endc

.end
