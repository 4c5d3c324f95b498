# Loop

The modulator's loop is a third-order single-bit CIFF loop at fs = 64 MHz with OSR 32. `bin/suksize loop designs/ctdsm.tcl` synthesises its NTF, maps the NTF to a continuous-time loop filter by impulse invariance, and compensates an excess loop delay of 0.5 Ts with a direct NRZ path. It prints every figure as `name = value` and writes the same lines to `build/ctdsm/loop.txt`. The figures below were printed by that command at commit 0c67a5c.

## NTF

The NTF has optimised zeros and H∞ = 1.5.

| | Value |
|---|---|
| Zeros | 1, 0.997110 ± 0.075973j (DC and ±sqrt(3/5)·π/32) |
| Poles | 0.668460, 0.764515 ± 0.280052j |
| Largest gain on the unit circle | 1.5000 |

## Loop filter

Time is normalised to Ts. The three integrators have unit gain, and the DAC feeds the first. The second and third form a resonator, x2' = x1 − g·x3 and x3' = x2, which places the zero pair at ±sqrt(g). The summing node takes a1·x1 + a2·x2 + a3·x3, and the direct path subtracts k0 times the DAC level. The filter from minus the DAC level to the summing node is then

H(s) = (k1 s² + k2 s + k3)/(s(s² + g)) + k0, with k1 = a1, k2 = a2 and k3 = a3 + a1·g.

| Coefficient | No delay | 0.5 Ts delay, used | Planning run |
|---|---|---|---|
| a1 | 0.67005 | 0.79507 | 0.796 |
| a2 | 0.23998 | 0.26006 | 0.261 |
| a3 | 0.04053 | 0.03981 | 0.041 |
| g | 0.0057830 | 0.0057830 | 0.00578 |
| k0 | 0 | 0.36586 | 0.366 |

The planning run's a1 and a2 are 0.001 above ours, and its a3 equals our undelayed a3 rather than the delayed one, so the plan appears to quote a3 before compensation. The scipy reference in `tests/reference/test_loop.py` recomputes the delayed coefficients from the printed NTF and agrees with the loop stage within 1e−6. The design file no longer carries the planning coefficients. The states are scaled for dynamic range in `doc/trim_study.md`, which gives the first integrator an input gain c1 = 0.636. The op-amp is still sized for c1 = 1, and the integrator cell will take the scaled gains.

## Method

- Zeros sit at DC or at the optimised positions, which are the roots of the Legendre polynomial of the order times π/OSR.
- Poles are those of the maximally flat high-pass of Schreier's method, |D(e^jω)|² ∝ sin²ᴺ(ω/2) + (x/2ᴺ)². The parameter x is bisected 200 times on a log scale until |NTF(−1)| equals H∞. The printed `ntf_hinf` is the largest gain over a 2049-point grid, refined by a golden-section search.
- Each integrator state's response to the NRZ pulse on [τ, 1 + τ) is sampled at t = n through the matrix exponential of the augmented state matrix. The feed-forward coefficients, and with a delay one more unknown for the direct path, are fitted by SVD least squares to the impulse response of L(z) = 1/NTF − 1 over 4N + 8 samples. A fit that misses any sample by more than 1e−9 of the largest one is refused, so a loop form that cannot realise the NTF ends in an error.
- An integrator chain up to third order is compensated by the closed form k'3 = k3, k'2 = k2 + k3τ, k'1 = k1 + k2τ + k3τ²/2 and k'0 = k1τ + k2τ²/2 + k3τ³/6. Every other loop goes through the general fit.

The stage also reads a loop given as NTF zeros and poles (`ntf_zeros`, `ntf_poles`), as NTF factors (`ntf_numerator`, `ntf_denominator`), or as an integrator chain's H(s) (`hs_numerator`), for which it prints the NTF that the chain implies. It refuses an order outside 1 to 8, an OSR of 1 or less, an H∞ of 1 or less or above what the zeros allow, a pole on or outside the unit circle, an NTF whose degrees differ or whose NTF(∞) is not 1 within 1e−9 (a non-causal loop), a zero more than 1e−6 off the unit circle or at z = −1, a delay outside [0, 1), and a missing or garbled file.

## Checks

- `tests/loop.test` holds the general fit to the closed form within 1e−9 on both Persian chains at τ = 0.1, 0.5 and 0.9, tries a case just past each limit above, and runs every bad input in `tests/cases/bad_loop_*.tcl`.
- `tests/reference/test_loop.py` recomputes the loop with an independent numpy and scipy implementation. H(s) from an NTF must agree within 1e−6, the delay compensation within 1e−9 of both the closed form and a `cont2discrete` recomputation of the delayed pulse, and the synthesised zeros and poles within 1e−6 on six loops of order 1 to 5.
- `doc/persian_check.md` sets every printed value of the Persian paper beside its recomputation.
- The `k2_sign_flipped` fault flips the sign of the delay term in the closed-form k'2 update, and sign-off checks that the reference test catches it.

## Run time

`bin/suksize loop designs/ctdsm.tcl` took 0.16 s as a whole process (median of 21 runs, 0.12 s to 0.17 s, one core of an Intel Xeon at 2.00 GHz) at commit 0c67a5c. This is a record, not a test.
