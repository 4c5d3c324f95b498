design ctdsm

# LOOP
loop {
    order 3
    osr 32
    hinf 1.5
    zeros optimised
    form ciff
    fs 64e6
    eld 0.5
}

# First integrator's input gain. The feed-forward, resonator and direct-path coefficients
# come from 'suksize loop'; their dynamic-range scaling is not built yet, so c1 stays 1.
coefficients {
    c1 1.0
}

# NETWORK AROUND THE FIRST INTEGRATOR
network {
    r_in 50e3
    r_dac 50e3
    r_next 50e3
    r_sum1 100e3
    rc_low 0.59
    rc_high 1.50
    cap_high 1.115
    trim_bits 3
}

# FIRST OP-AMP
ota ota {
    ugb_min 96e6
    pm_min 55
    gain_min 50
    noise_max 70e-9
    current_max 0.4e-3
    pair_gm_id_min 18
    pair_gm_id_corner {tt 27 1.8}
    sat_margin 0.05
    ibias 10e-6
    sizing_corner {ss 125 1.62 low low}
    check_corners {{ss -40 1.62} {ff 125 1.98}}
    verify_processes {{tt nom nom} {ss low low} {ff high high}}
    verify_temps {-40 125}
    verify_vdds {1.62 1.98}
}
