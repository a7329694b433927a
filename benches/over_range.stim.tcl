stimulus::begin 2e-6 0.9 0.9
stimulus::wait 8

# Each polarity converts once, with the trials of the logic's search towards
# the end code (512, 768, 896 and on to 1023, or 512, 256 and on to 0).

# PINS AT 0.4 AND 1.4 V
stimulus::case over_range
stimulus::convert 1.4 0.4 1023 -search 1
stimulus::convert 0.4 1.4 0 -search 1

# PINS AT THE RAILS
# The bench is judged at the fast corners only, where vdda is 1.89 V.
stimulus::case rails
stimulus::convert 1.89 0 1023 -search 1
stimulus::convert 0 1.89 0 -search 1
