RHOSA power-up with the references, vcm and inputs ahead of vdda

.param pins_start=0.5u
.param pins_ramp=1u
.include benches/powerup.inc

.end
