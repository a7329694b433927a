RHOSA bit weights of both DAC arrays and their top-plate capacitance, for the real-number model

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5
vvcm vcm 0 0.9

* LOGIC
* en low floats every driver, so the sources below set the bottom plates.
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* BOTTOM PLATES
vbpp0 bpp0 0 dc 0.9 ac 0
vbpp1 bpp1 0 dc 0.9 ac 0
vbpp2 bpp2 0 dc 0.9 ac 0
vbpp3 bpp3 0 dc 0.9 ac 0
vbpp4 bpp4 0 dc 0.9 ac 0
vbpp5 bpp5 0 dc 0.9 ac 0
vbpp6 bpp6 0 dc 0.9 ac 0
vbpp7 bpp7 0 dc 0.9 ac 0
vbpp8 bpp8 0 dc 0.9 ac 0
vbpp9 bpp9 0 dc 0.9 ac 0
vbppd bppd 0 dc 0.9 ac 0
vbpn0 bpn0 0 dc 0.9 ac 0
vbpn1 bpn1 0 dc 0.9 ac 0
vbpn2 bpn2 0 dc 0.9 ac 0
vbpn3 bpn3 0 dc 0.9 ac 0
vbpn4 bpn4 0 dc 0.9 ac 0
vbpn5 bpn5 0 dc 0.9 ac 0
vbpn6 bpn6 0 dc 0.9 ac 0
vbpn7 bpn7 0 dc 0.9 ac 0
vbpn8 bpn8 0 dc 0.9 ac 0
vbpn9 bpn9 0 dc 0.9 ac 0
vbpnd bpnd 0 dc 0.9 ac 0

* ARRAYS AND TOP-PLATE LOADS
* Both top plates float as they do while the DAC settles, with the common-mode
* switch open and the comparator in reset. 1 Gohm to vcm sets their DC level.
xdac_p top_p bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd low low low low low low low low low low low low
+ vrefp vrefn vdd 0 rhosa_cdac
xdac_n top_n bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd low low low low low low low low low low low low
+ vrefp vrefn vdd 0 rhosa_cdac
xcm top_p top_n vcm low vdd 0 rhosa_cmswitch
xcmp top_p top_n low cmp_p cmp_n vdd 0 rhosa_comparator
rbias_p vcm top_p 1G
rbias_n vcm top_n 1G

* A unit AC current into each top plate in turn gives its capacitance and
* the weights.
itop_p 0 top_p dc 0 ac 0
itop_n 0 top_n dc 0 ac 0

.control
* WEIGHTS AND CAPACITANCE
* As in the rhosa_cdac mismatch bench: a weight is the top-plate step for a
* bit in units of one ideal unit's step without parasitic, so bit k reads
* 2^k times the attenuation. The arrays and their top-plate loads form a
* reciprocal network, so a unit AC current into the top plate draws from
* each bottom plate's source the top-plate step per volt of that plate. One
* AC run a side then gives every weight, and the top plate's capacitance
* from its voltage, in place of one run a bit.
foreach side p n
  alter itop_{$side} acmag = 1
  ac lin 1 10Meg 10Meg
  foreach bit 0 1 2 3 4 5 6 7 8 9 d
    let value = 1024 * mag(i(vbp{$side}{$bit}))
    echo "weight_{$side}{$bit} = $&value"
  end
  let farad = 1 / (2 * pi * 10e6 * mag(v(top_{$side})))
  let capacitance_pf = farad * 1e12
  echo "capacitance_{$side}_pf = $&capacitance_pf"
  alter itop_{$side} acmag = 0
  destroy all
end
.endc

.end
