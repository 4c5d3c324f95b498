# Time-domain loop

The behavioural model of the modulator is the loop stage's continuous-time filter closed around a single-bit quantizer and an NRZ DAC. It serves three purposes: the clock-jitter check, the dynamic-range scaling of the integrator states, and the trim study (`doc/trim_study.md`). The figures below were printed by the commands named with them at commit db0e825.

## Model

Time is normalised to Ts = 15.625 ns and full scale is a sine of amplitude 1 (0.8 V differential peak in the circuit, so 0 dBFS is 0.32 V²).

- The three integrators, the resonator and the feed-forward weights are those of `bin/suksize loop` (`doc/loop.md`). The input and the DAC both enter the first integrator.
- At t = n the quantizer reads a1·x1 + a2·x2 + a3·x3 − k0·v(n−1) and decides v(n) = ±1.
- The DAC holds v(n−1) until n + τ + ΔT(n) and v(n) after it, with τ = 0.5. ΔT(n) is Gaussian from Tcl's seeded generator (Box-Muller), and the same seed gives the same sequence at every σ.
- Every integrator gain can be multiplied by α, the ratio of nominal to actual RC. A finite op-amp gain A makes each integrator leaky, with a leak equal to the sum of its input weights over A.

The states and the input tones (each a sine and cosine pair) are integrated exactly through the matrix exponential. The period maps for τ/2, τ, (1 + τ)/2 and 1 are computed once, and the step of one clock is written out as Tcl with the model's numbers in it, so that a clock is a few compiled expressions rather than list arithmetic. A jittered edge adds F(a − ΔT) = F(a) + E(a)·Q(−ΔT) to the DAC's effect, where Q is the series of A^k·B·h^(k+1)/(k+1)!. The series is cut when its last term is below 1e−17 of the first at the largest shift allowed, which is half the time to the nearer sampling instant (0.25 Ts). A larger shift is refused rather than clipped. The peaks of the states are read at the four instants of each clock.

## Commands

| Command | Prints |
|---|---|
| `bin/suksize sim FILE [options]` | writes the bitstream (`# key = value` notes, then one decision a line) and prints `longest_run`, `sigma2_dv` and `peak_x1` to `peak_x3` |
| `bin/suksize spectrum BITS [-osr] [-bin] [-fullscale]` | `sndr_db`, `sfdr_db`, `signal_dbfs`, `noise_dbfs`, `spur_bin`, and `offset_mv` or `offset_fs` |
| `bin/suksize jitter FILE` | predicted and measured jitter noise at 0.5 % and 1 % of Ts, and the prediction at 10 ps |
| `bin/suksize scale FILE` | the operating range of α, the reference peaks, scale factors and scaled coefficients |
| `bin/suksize msa FILE` | each step of the amplitude ladder and `msa_dbfs` |
| `bin/suksize trim FILE` | writes the trim study and prints its ranges |

The options of `sim` are the amplitude in dBFS (default −6), the record length (4096), the settling clocks (256), the tone bin (19), σ(ΔT)/Ts (0), the seed (1), a DC offset in full scale, a second tone (`-spur_dbfs`, `-spur_bin`), α and the op-amp gain in dB.

## Spectrum

The record is windowed with a periodic Hann window and transformed by tcllib's FFT. Its length must be a power of two. Each bin's power is 2|X|²/(N·Σw²), so a sine of amplitude A has A²/2 over its three bins and white noise of variance s² has 2s²/N in each bin. The signal is the three bins around the tone, and the noise is every other bin from bin 3 to N/(2·OSR). Bins 0 to 2 are left out because the window spreads a DC offset into bin 1. The offset is the window-weighted mean of the bitstream. SFDR is the tone's bin against the largest noise bin.

The command refuses a record whose tone bins fall outside bins 3 to N/(2·OSR), a band that leaves fewer than 8 noise bins, a length that is not a power of two, an OSR option that differs from the file's note, and a missing, empty or garbled file.

At −6 dBFS the design's loop gives 64.8 dB SQNR over 4096 samples and 66.3 dB over 65,536 samples with the tone at bin 307 (`bin/suksize sim designs/ctdsm.tcl` and `bin/suksize spectrum`). The in-band quantization noise is −72.3 dBFS over the whole band, 1.2 dB above the plan's −73.5 dBFS budget item. With the plan's other items unchanged the total comes to −68.7 dBFS, which still leaves about 62.7 dB SNDR at −6 dBFS against the 50 dB limit.

## Clock jitter

An NRZ edge moved by ΔT(n) adds the error ε(n) = [v(n) − v(n−1)]·ΔT(n)/T at the DAC, as the Ucar thesis derives in its section on the aperture and clock jitter model. For independent ΔT the error is white, so the predicted in-band noise is σ²(Δv)·σ²(ΔT)/(T²·OSR), with σ²(Δv) the mean of (v(n) − v(n−1))² over the jittered record.

`bin/suksize jitter designs/ctdsm.tcl` runs 65,536 samples after 256 settling clocks at −6 dBFS with the tone at bin 307, once without jitter and once at each σ, with the same input and seed. The measured jitter noise is the difference of the in-band noise, scaled from the counted noise bins to the whole band because the error is white. The command fails when the two disagree by more than 1.5 dB, or when the jitter noise stands less than 15 dB above the quantization noise, where the difference would be too noisy to decide.

| σ(ΔT) | Predicted (dBFS) | Measured (dBFS) | Difference (dB) | Above quantization (dB) |
|---|---|---|---|---|
| 0.5 % of Ts | −53.94 | −54.21 | −0.27 | 18.1 |
| 1 % of Ts | −47.93 | −47.78 | 0.16 | 24.5 |

σ²(Δv) is 2.62 without jitter. At 10 ps rms (0.064 % of Ts) the model predicts −71.7 dBFS, which matches the plan's −71.8 dBFS budget item.

## Maximum stable amplitude

A record is stable when every state stays inside its linear range, no more than 16 equal decisions follow each other and the SNDR is at least 50 dB. The linear range of each state comes from the scaling in `doc/trim_study.md`. `bin/suksize msa designs/ctdsm.tcl` runs the ladder −4, −3, −2, −1 dBFS at α = 1 with the op-amp's 50 dB gain, 4096 samples after 256 settling clocks with the tone at bin 19, and stops at the first unstable step.

| Amplitude (dBFS) | Fill of the range | Longest run | SNDR (dB) | Stable |
|---|---|---|---|---|
| −4 | 0.760 | 7 | 68.3 | yes |
| −3 | 0.810 | 9 | 68.2 | yes |
| −2 | 1.378 | 16 | 62.9 | no (x2 and x3 leave their range) |

The behavioural MSA is −3 dBFS. Since the states are scaled at −3 dBFS, the step above it fails on range first, while the loop itself is still far from overload.

## Speed

`python3 tests/reference/sim_speed.py` times `bin/suksize sim designs/ctdsm.tcl -samples 65536 -settle 256` and a numpy loop of the same model on the same record (best of three, one core of an AMD EPYC, at commit db0e825). The two loops took the same 65,536 decisions.

| Loop | Samples per second |
|---|---|
| Tcl, whole process | 52,900 |
| Tcl, less the start-up of a 16-sample run | 59,400 |
| numpy | 238,600 |

The Tcl loop is about four times slower than numpy. The jitter check takes about 11 s and the trim study about 20 s, most of it in the loop and the FFT. This is a record, not a test.

## Checks

- `tests/sim.test` and `tests/study.test` hold every refusal just past its limit, the spectrum against hand-computed tones (a spur 40 dB down, a DC term that leaves the SNDR alone, white noise), the worst-case picks in both orders, the jitter verdict at 1.49 and 1.51 dB, and the scaled loop against the unscaled one as a second simulation.
- `tests/reference/test_spectrum.py` compares the spectrum with numpy on committed bitstreams within 0.1 dB, among them one with a known DC offset and one with a known spur. `tests/reference/test_sim.py` runs an independent numpy loop, which takes the same decisions over every record tried, and confirms the jitter model with its own random edges. `tests/reference/test_msa.py` repeats the MSA ladder in numpy.

## Not modelled

- The op-amp's finite bandwidth and the comparator's delay, offset and noise. Only the op-amp's DC gain enters the loop.
- Device noise. The model's SNDR is a quantization figure.
- A peak between the four instants of a clock at which the states are read.
