import numpy as np

OSR = 32


def inband_power(zeros, points=20000):
    w = np.linspace(1e-6, np.pi / OSR, points)
    z = np.exp(1j * w)
    response = np.ones_like(z)
    for zero in zeros:
        response *= z - zero
    return np.mean(np.abs(response) ** 2)


def noise_rise_db(gain):
    # a finite op-amp gain A leaks each integrator, which pulls its NTF zero in by about 1/A
    angle = np.sqrt(3 / 5) * np.pi / OSR
    ideal = [1, np.exp(1j * angle), np.exp(-1j * angle)]
    leaky = [zero * (1 - 1 / gain) for zero in ideal]
    return 10 * np.log10(inband_power(leaky) / inband_power(ideal))


def test_gain_row_costs_under_half_a_db():
    assert noise_rise_db(10 ** (50 / 20)) < 0.5


def test_gain_row_is_not_loose():
    # 20 dB less gain must cost clearly more, or the estimate does not see the leak at all
    assert noise_rise_db(10 ** (30 / 20)) > 2.0
