RHOSA power-up with the references, vcm and inputs ramped with vdda

.param pins_start=2u
.param pins_ramp=10u
.include benches/powerup.inc

.end
