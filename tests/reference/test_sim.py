import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim_reference as reference  # noqa: E402

CLEAN = {  # name: (tool options, reference options)
    "default": ([], {}),
    "alpha_1_1": (["-alpha", 1.1], {"alpha": 1.1}),
    "amplitude_minus_3": (["-amplitude", -3], {"amplitude_dbfs": -3.0}),
    "offset": (["-offset", 0.01, "-samples", 1024, "-bin", 5, "-settle", 64],
               {"offset": 0.01, "samples": 1024, "tone_bin": 5, "settle": 64}),
    "spur": (["-spur_dbfs", -40, "-spur_bin", 57], {"spur_dbfs": -40.0, "spur_bin": 57}),
    "gain_50": (["-gain_db", 50], {"gain_db": 50.0}),
}
EXACT_PEAKS = list(CLEAN)

AGREEING_CLOCKS = 1000
SNDR_TOLERANCE = 0.5
PEAK_TOLERANCE = 0.01
PRINTED_TOLERANCE = 2e-5

JITTER = 0.01
JITTER_SAMPLES = 16384
JITTER_SEED = 11
JITTER_TOLERANCE = 1.5

TOOL_RUNS = {}
REFERENCE_RUNS = {}


# RUNNING BOTH LOOPS

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("sim")


def tool_run(folder, name, options):
    if name not in TOOL_RUNS:
        path = folder / f"{name}.txt"
        run = reference.run_tool("sim", reference.DESIGN, *options, "-out", path)
        assert run.returncode == 0, f"suksize sim {name} exited {run.returncode}: {run.stderr.strip()}"
        printed = reference.printed_figures(run.stdout)
        notes, decisions = reference.read_bits(path)
        TOOL_RUNS[name] = (printed, notes, decisions)
    return TOOL_RUNS[name]


def clean_case(folder, name):
    options, settings = CLEAN[name]
    if name not in REFERENCE_RUNS:
        REFERENCE_RUNS[name] = reference.simulate(reference.loop_coefficients(), **settings)
    return tool_run(folder, name, options), REFERENCE_RUNS[name]


def jitter_noise(decisions, clean, sigma2_dv, osr, tone_bin):
    # The noise sum leaves out bins 0 to 2 and the tone's three, so the expected share of
    # white jitter noise is scaled by the bins it keeps rather than taken as a plain 1/OSR.
    jittered = reference.spectrum(decisions, osr, tone_bin)
    edge = math.floor(len(decisions) / (2 * osr))
    expected = sigma2_dv * JITTER ** 2 / osr * jittered["noise_bins"] / edge
    return 10 * math.log10((jittered["noise"] - clean["noise"]) / expected)


# REFERENCE SELF-CHECKS

def test_reference_clocks_against_ode():
    coefficients = reference.loop_coefficients()
    run = reference.simulate(coefficients, samples=64, settle=0, offset=0.003,
                             spur_dbfs=-20.0, spur_bin=7, gain_db=40.0)
    a, b = reference.state_space(coefficients["g"], 1.0, 40.0)
    (first, first_omega), (second, second_omega) = run["tones"]
    decisions, tau = run["decisions"], coefficients["tau"]

    # Integrate piecewise so that the solver never steps across a DAC edge
    state = np.zeros(3)
    for n in range(24):
        previous = decisions[n - 1] if n else 1.0
        for start, stop, level in ((n, n + tau, previous), (n + tau, n + 1, decisions[n])):
            def slope(t, x, level=level):
                drive = first * math.sin(first_omega * t) + second * math.sin(second_omega * t)
                return a @ x + b * (drive + 0.003 - level)
            state = integrate.solve_ivp(slope, (start, stop), state, method="DOP853",
                                        rtol=1e-12, atol=1e-13).y[:, -1]
        assert np.max(np.abs(state - run["states"][n + 1])) < 1e-9, f"clock {n + 1}"


def test_reference_leak_follows_row_sums():
    a, _ = reference.state_space(0.25, 1.2, 20.0)
    ideal, _ = reference.state_space(0.25, 1.2)
    assert np.diag(ideal - a) == pytest.approx([2.4 / 10, 1.5 / 10, 1.2 / 10], rel=1e-14)


# CLEAN LOOP

@pytest.mark.parametrize("name", CLEAN)
def test_notes_follow_options(folder, name):
    (printed, notes, decisions), run = clean_case(folder, name)
    assert int(printed["samples"]) == int(notes["samples"]) == len(decisions) == len(run["bits"])
    assert int(notes["tone_bin"]) == CLEAN[name][1].get("tone_bin", 19)
    assert int(notes["settle"]) == CLEAN[name][1].get("settle", 256)
    assert float(notes["amplitude_dbfs"]) == CLEAN[name][1].get("amplitude_dbfs", -6.0)


@pytest.mark.parametrize("name", CLEAN)
def test_decisions_agree(folder, name):
    (_, _, decisions), run = clean_case(folder, name)
    agreed = reference.agreement(decisions, run["bits"])
    assert agreed >= min(AGREEING_CLOCKS, len(decisions)), (
        f"the loops part at record clock {agreed} of {len(decisions)}")


@pytest.mark.parametrize("name", CLEAN)
def test_sndr_agrees(folder, name):
    (_, notes, _), run = clean_case(folder, name)
    spectrum = reference.run_tool("spectrum", folder / f"{name}.txt")
    assert spectrum.returncode == 0, spectrum.stderr.strip()
    tool = float(reference.printed_figures(spectrum.stdout)["sndr_db"])
    expected = reference.spectrum(run["bits"], float(notes["osr"]), int(notes["tone_bin"]))["sndr_db"]
    assert abs(tool - expected) <= SNDR_TOLERANCE, f"sndr_db: tool {tool:.3f}, numpy {expected:.3f}"


@pytest.mark.parametrize("name", CLEAN)
@pytest.mark.parametrize("state", [1, 2, 3])
def test_peak_within_one_percent(folder, name, state):
    (printed, _, _), run = clean_case(folder, name)
    tool = float(printed[f"peak_x{state}"])
    expected = run["peaks"][state - 1]
    assert tool == pytest.approx(expected, rel=PEAK_TOLERANCE), f"peak_x{state}: tool {tool}, numpy {expected:.6g}"


@pytest.mark.parametrize("name", EXACT_PEAKS)
def test_peaks_to_printed_precision(folder, name):
    (printed, _, _), run = clean_case(folder, name)
    tool = [float(printed[f"peak_x{state}"]) for state in (1, 2, 3)]
    assert tool == pytest.approx(run["peaks"], rel=PRINTED_TOLERANCE), (
        f"tool {tool}, numpy {np.round(run['peaks'], 6).tolist()}")


@pytest.mark.parametrize("name", CLEAN)
def test_printed_statistics_follow_file(folder, name):
    (printed, _, decisions), _ = clean_case(folder, name)
    assert float(printed["sigma2_dv"]) == pytest.approx(np.mean(np.diff(decisions) ** 2), rel=PRINTED_TOLERANCE)
    assert int(printed["longest_run"]) == reference.longest_run(decisions)


# CLOCK JITTER

def test_reference_jitter_noise_follows_model():
    coefficients = reference.loop_coefficients()
    clean = reference.simulate(coefficients, samples=JITTER_SAMPLES)
    jittered = reference.simulate(coefficients, samples=JITTER_SAMPLES, jitter=JITTER,
                                  rng=np.random.default_rng(JITTER_SEED))
    error = jitter_noise(jittered["bits"], reference.spectrum(clean["bits"], 32, 19),
                         jittered["sigma2_dv"], 32, 19)
    assert abs(error) <= JITTER_TOLERANCE, f"jitter noise {error:+.2f} dB off sigma2_dv sigma^2 / OSR"


def test_tool_jitter_noise_follows_model(tmp_path):
    runs = {}
    for label, options in (("clean", []), ("jittered", ["-jitter", JITTER])):
        path = tmp_path / f"{label}.txt"
        run = reference.run_tool("sim", reference.DESIGN, "-samples", JITTER_SAMPLES, *options, "-out", path)
        assert run.returncode == 0, run.stderr.strip()
        runs[label] = (reference.printed_figures(run.stdout), reference.read_bits(path)[1])
    printed, decisions = runs["jittered"]
    clean = reference.spectrum(runs["clean"][1], 32, 19)
    error = jitter_noise(decisions, clean, float(printed["sigma2_dv"]), 32, 19)
    assert abs(error) <= JITTER_TOLERANCE, f"jitter noise {error:+.2f} dB off sigma2_dv sigma^2 / OSR"


def test_tool_jitter_follows_seed(tmp_path):
    records = []
    for index, seed in enumerate((5, 5, 6)):
        path = tmp_path / f"seed_{index}.txt"
        run = reference.run_tool("sim", reference.DESIGN, "-samples", 1024, "-settle", 64,
                                 "-jitter", JITTER, "-seed", seed, "-out", path)
        assert run.returncode == 0, run.stderr.strip()
        records.append(reference.read_bits(path)[1])
    assert np.array_equal(records[0], records[1])
    assert not np.array_equal(records[0], records[2])
