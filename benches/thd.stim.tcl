stimulus::begin 2e-6 0.9 0.9
stimulus::wait 8

# 1.5 Vppd at 63/128 of 1 MS/s, 128 conversions held at code 512
stimulus::sine 0.375 492187.5
for {set sample 0} {$sample < 128} {incr sample} {
    stimulus::convert 0.9 0.9 512
}
