stimulus::begin 2e-6 0.9 0.9

# FIRST SAMPLES AFTER RAMP AND RESET
stimulus::case power_up
stimulus::wait 8
stimulus::convert 1.3 0.5 512
stimulus::convert 0.5 1.3 512

# PREVIOUS CODE THEN FULL SCALE AND MID-SCALE
# Each mid-scale conversion already leaves the next previous code on the
# plates, so no conversion is spent on setting it up.
stimulus::case previous_code
stimulus::convert 0.9 0.9 256
foreach {previous next} {256 511 511 512 512 767 767 767} {
    stimulus::convert 1.3 0.5 $previous
    stimulus::convert 0.5 1.3 $previous
    stimulus::convert 0.9 0.9 $next
}

# FULL-SCALE EDGES DURING BOOSTED TRACKING
stimulus::case input_edge
stimulus::convert 0.5 1.3 512 -step {2 1.3 0.5}
stimulus::convert 1.3 0.5 512 -step {2 0.5 1.3}

# RESET DURING BOOSTED TRACKING
stimulus::case reset_assert
stimulus::convert 1.3 0.5 512 -reset 2
stimulus::convert 0.5 1.3 512 -reset 2
stimulus::convert 0.9 0.9 512
