* Stimulus case: no sample times
vsine_inp sine_inp 0 sin(0 0.25 250000 1e-06)
vsine_inn sine_inn 0 sin(0 -0.25 250000 1e-06)
