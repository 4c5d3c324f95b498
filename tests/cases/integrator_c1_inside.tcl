design integrator_c1_inside

# The integrators of designs/ctdsm.tcl with c1 1 % over the least gain whose fixed part fits one MiM plate.
loop {fs 64e6}
ota ota {}

coefficients {
    c1 0.1158
    c2 0.44105
    c3 0.10410
    g23 0.05555
}

network {
    vcm 0.8
    vcm_spread 0.015
    vrefp 1.2
    vrefn 0.4
    r_in 50e3
    r_dac 50e3
    r_next 50e3
    r_sum1 100e3
    rc_low 0.59
    rc_high 1.50
    cap_high 1.115
    trim_bits 3
    switch_ron 10.7e3
    switch_pole 5
    switch_finger 5
}

integrator int1 {
    ota ota
    gain c1
    r_input 50e3
    dac c1
    test 1
    load {int2 input}
    r_sum 100e3
}

integrator int2 {
    ota ota2
    gain c2
    r_input 50e3
    resonator g23
    load {int3 input}
    r_sum 135e3
}

integrator int3 {
    ota ota3
    gain c3
    r_input 200e3
    load {int2 resonator}
    r_sum 92e3
}
