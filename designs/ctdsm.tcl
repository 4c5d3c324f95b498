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

# Scaled loop coefficients from 'suksize scale' (doc/trim_study.md): the integrators' input gains
# c1 to c3 and the resonator's feedback g23
coefficients {
    c1 0.63625
    c2 0.44105
    c3 0.10410
    g23 0.05555
}

# Linear range of every integrator output, differential peak in volts. Each output then moves
# 0.5 V either side of VCM = 0.8 V, which leaves about 0.3 V to either rail at 1.62 V.
# The largest peak at -3 dBFS fills 0.9 of that range, and window is the temperature change
# in C that a calibrated trim code must hold for.
scaling {
    swing 1.0
    fill 0.9
    window 40
}

# NETWORK AROUND THE FIRST INTEGRATOR
# VCM, VREFP and VREFN come from the reference block's ladder, so VCM stays 0.8 V at every supply,
# within vcm_spread, the reference's own spread.
# switch_ron is the on-resistance of a 10/0.15 um nfet_01v8 bank switch at ss, -40 C, 1.62 V with
# its channel at VCM; each switch's width scales it for a pole at switch_pole*fs with its unit at
# high MiM density.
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

# INTEGRATORS
# gain names the coefficient of the input resistors, dac and resonator those of the second pair;
# load is the resistor pair that the outputs drive in the next integrator, with r_sum to the
# summing node. The capacitor and its bank follow from gain and r_input.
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

# FIRST OP-AMP
# The bias input is held to 10 uA within 30 %, and every current of the op-amp follows it.
# Its load is the first integrator's C1 and bank at the scaled c1.
ota ota {
    integrator int1
    ugb_min 96e6
    pm_min 55
    gain_min 50
    noise_max 70e-9
    current_max 0.4e-3
    slew_min 49e6
    excursion_max 0.1
    cm_decay_max 0.05
    pair_gm_id_min 18
    pair_gm_id_corner {tt 27 1.8}
    sat_margin 0.05
    ibias 10e-6
    sizing_corner {ss 125 1.62 low low}
    check_corners {{ss -40 1.62} {ff 125 1.98}}
    verify_processes {{tt nom nom} {ss low low} {ff high high}}
    verify_temps {-40 125}
    verify_vdds {1.62 1.98}
    verify_ibias {7e-6 10e-6 13e-6}
}

# SECOND AND THIRD OP-AMPS
# Rows derived in doc/integrator.md. Their inputs are other integrators' outputs, which never
# step, so they have no step slew bench; the integrators' ramp benches load them instead.
# Their common-mode loops are the first op-amp's, judged by the kick bench in sign-off alone,
# and they have no start-up bench.
# The resistive loads leave the second stage most of the gain, so it is sized at three times
# the pole ratio's least. The third is sized to the second's bandwidth and slew, because at its
# own 8 MHz the second stage cannot hold 50 dB into the third integrator's 75 kohm. Sizing
# verifies the extremes of bias alone; sign-off runs every bias.
ota ota2 {
    integrator int2
    ugb_min 38e6
    pm_min 55
    gain_min 50
    noise_max 200e-9
    current_max 0.35e-3
    slew_min 24e6
    excursion_max 0.1
    cm_decay_max 0.05
    pair_gm_id_min 18
    pair_gm_id_corner {tt 27 1.8}
    sat_margin 0.05
    ibias 10e-6
    pole_ratio 3
    step_slew 0
    size_kick 0
    start_bench 0
    sizing_corner {ss 125 1.62 low low}
    check_corners {{ss -40 1.62} {ff 125 1.98}}
    verify_processes {{tt nom nom} {ss low low} {ff high high}}
    verify_temps {-40 125}
    verify_vdds {1.62 1.98}
    verify_ibias {7e-6 13e-6}
}

ota ota3 {
    integrator int3
    ugb_min 38e6
    pm_min 55
    gain_min 50
    noise_max 1000e-9
    current_max 0.3e-3
    slew_min 24e6
    excursion_max 0.1
    cm_decay_max 0.05
    pair_gm_id_min 18
    pair_gm_id_corner {tt 27 1.8}
    sat_margin 0.05
    ibias 10e-6
    pole_ratio 3
    step_slew 0
    size_kick 0
    start_bench 0
    sizing_corner {ss 125 1.62 low low}
    check_corners {{ss -40 1.62} {ff 125 1.98}}
    verify_processes {{tt nom nom} {ss low low} {ff high high}}
    verify_temps {-40 125}
    verify_vdds {1.62 1.98}
    verify_ibias {7e-6 13e-6}
}

# COMPARATOR
# The summing node sees the four summing resistors in parallel, 32 kohm a side with the scaled
# coefficients. The outputs drive the gates of two DAC switch pairs each, about 100 fF.
comparator comparator {
    ibias 10e-6
    tau_max 60e-12
    r_source 32e3
    c_node 20e-15
    c_load 100e-15
    headroom 1.0
    sizing_corner {ss -40 1.62 low low}
    gain_corner {tt 27 1.8 nom nom}
    verify_corners {{ss -40 1.62 low low} {ss 125 1.62 low low} {ff -40 1.98 high high} {ff 125 1.98 high high}}
    verify_ibias {7e-6 13e-6}
}
