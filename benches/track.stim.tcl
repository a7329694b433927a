stimulus::begin 2e-6 0.9 0.9
stimulus::wait 8

# Each previous code is left on the drivers, then a full-scale input of the
# other sign tracks for 250 ns and again for 2 us, held at code 512.
foreach {previous before after} {
    0    {0.5 1.3} {1.3 0.5}
    1023 {1.3 0.5} {0.5 1.3}
    511  {0.9 0.9} {1.3 0.5}
    767  {1.1 0.7} {0.5 1.3}
} {
    stimulus::convert {*}$before $previous
    stimulus::convert {*}$after 512
    stimulus::convert {*}$after 512 -track 32
}
