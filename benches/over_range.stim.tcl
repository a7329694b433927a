stimulus::begin 2e-6 0.9 0.9
stimulus::wait 8

# Each polarity converts at code 512, the first trial, where the top plates
# swing furthest, and at the end code that the logic reaches.

# PINS AT 0.4 AND 1.4 V
stimulus::case over_range
foreach {inp inn end} {1.4 0.4 1023 0.4 1.4 0} {
    stimulus::convert $inp $inn 512
    stimulus::convert $inp $inn $end
}

# PINS AT THE RAILS
# The bench is judged at the fast corners only, where vdda is 1.89 V.
stimulus::case rails
foreach {inp inn end} {1.89 0 1023 0 1.89 0} {
    stimulus::convert $inp $inn 512
    stimulus::convert $inp $inn $end
}
