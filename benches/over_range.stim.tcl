stimulus::begin 2e-6 0.9 0.9
stimulus::wait 8

# As in the logic, the code reaches the drivers at c0's falling edge, hidden
# until dac_en rises at c5. convert alone moves it with dac_en, and the race
# between the two edges puts the previous code on the plates for a moment.
proc conversion {inp inn word} {
    stimulus::code [expr {[stimulus::now] + $stimulus::period / 2}] $word
    stimulus::convert $inp $inn $word
}

# Each polarity converts at code 512, the first trial, where the top plates
# swing furthest, and at the end code that the logic reaches.

# PINS AT 0.4 AND 1.4 V
stimulus::case over_range
foreach {inp inn end} {1.4 0.4 1023 0.4 1.4 0} {
    conversion $inp $inn 512
    conversion $inp $inn $end
}

# PINS AT THE RAILS
# The bench is judged at the fast corners only, where vdda is 1.89 V.
stimulus::case rails
foreach {inp inn end} {1.89 0 1023 0 1.89 0} {
    conversion $inp $inn 512
    conversion $inp $inn $end
}
