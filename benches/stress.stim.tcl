stimulus::begin 2e-6 0.9 0.9

# FIRST SAMPLES AFTER RAMP AND RESET
stimulus::case power_up
stimulus::wait 8
stimulus::convert 1.3 0.5 512
stimulus::convert 0.5 1.3 512

# PREVIOUS CODE THEN FULL SCALE AND MID-SCALE
stimulus::case previous_code
foreach previous {256 511 512 767} {
    stimulus::convert 0.9 0.9 $previous
    stimulus::convert 1.3 0.5 $previous
    stimulus::convert 0.5 1.3 $previous
    stimulus::convert 0.9 0.9 $previous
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
