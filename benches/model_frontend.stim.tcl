# A short ramp, then idle for as long as each conversion's hold, which
# leaves the boost capacitors charged to the supply before the first c0.
stimulus::begin 0.25e-6 0.9 0.9
stimulus::wait 4

# 1.5 Vppd at 15/32 MHz, the slope of a near-Nyquist input at 1 MS/s. Each
# conversion tracks for the usual four cycles from the code 512 left by the
# one before, and the hold is cut to four cycles to halve the run. The 10
# samples turn through 2.3 cycles of the sine on 10 distinct phases, with
# the input's value and slope spread over the whole ellipse.
stimulus::sine 0.375 468750
for {set sample 0} {$sample < 10} {incr sample} {
    stimulus::convert 0.9 0.9 512 -hold 4
}
