import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_reference as reference  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

CASES = {  # path: (order, form)
    "designs/ctdsm.tcl": (3, "ciff"),
    "tests/cases/loop_order1_dc.tcl": (1, "chain"),
    "tests/cases/loop_order2_optimised.tcl": (2, "ciff"),
    "tests/cases/loop_order3_dc.tcl": (3, "chain"),
    "tests/cases/loop_order4_optimised.tcl": (4, "ciff"),
    "tests/cases/loop_order5_optimised.tcl": (5, "ciff"),
    "tests/cases/persian.tcl": (3, "chain"),
    "tests/cases/persian_hs.tcl": (3, "chain"),
}
SYNTHESIS = [case for case in CASES if "persian" not in case]
PAPER = ["tests/cases/persian.tcl", "tests/cases/persian_hs.tcl"]
CHAIN = [case for case, (_, form) in CASES.items() if form == "chain"]
CIFF = [case for case, (_, form) in CASES.items() if form == "ciff"]

PAPER_NUMERATOR = [[1, -1], [1, -1], [1, -1]]
PAPER_DENOMINATOR = [[1, -0.157], [1, -0.0286, 0.0576]]
PAPER_HS = [1.778, 1.88, 0.692]

FILTER_TOLERANCE = 1e-6
ELD_TOLERANCE = 1e-9
ROOT_TOLERANCE = 1e-6
HINF_MARGIN = 0.005

RUNS = {}
FIGURES = {}
REFERENCES = {}


def case_id(case):
    return Path(case).stem


def named(cases, names_of):
    return [pytest.param(case, name, id=f"{case_id(case)}-{name}")
            for case in cases for name in names_of(*CASES[case])]


def k_names(order, form):
    return [f"k{i}" for i in range(1, order + 1)]


def eld_names(order, form):
    return [f"k{i}_eld" for i in range(1, order + 1)] + ["k0_eld"]


def gain_names(order):
    if order // 2 == 1:
        return ["g"]
    return [f"g{i}" for i in range(1, order // 2 + 1)]


def ciff_names(order, form):
    return ([f"a{i}" for i in range(1, order + 1)] + gain_names(order) + ["k0"]
            + eld_names(order, form))


# RUNNING THE TOOL

def run_loop(case):
    if case not in RUNS:
        assert (ROOT / case).is_file(), f"{case} is missing"
        RUNS[case] = subprocess.run(["bin/suksize", "loop", case], cwd=ROOT,
                                    capture_output=True, text=True)
    return RUNS[case]


def tool_figures(case):
    if case not in FIGURES:
        run = run_loop(case)
        assert run.returncode == 0, (
            f"suksize loop {case} exited {run.returncode}: {run.stderr.strip()}")
        values = {}
        for line in run.stdout.splitlines():
            if not line.strip():
                continue
            name, separator, text = line.strip().partition(" = ")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            assert separator and name.isidentifier() and math.isfinite(value), (
                f"unparsed line from suksize loop {case}: {line!r}")
            values[name] = value
        FIGURES[case] = values
    return FIGURES[case]


def figure(values, name):
    assert name in values, f"{name} missing from the tool's output"
    return values[name]


def tool_roots(values, kind):
    order = int(figure(values, "order"))
    assert f"ntf_{kind}{order + 1}_re" not in values, f"more NTF {kind}s printed than the order"
    return np.array([complex(figure(values, f"ntf_{kind}{i}_re"), figure(values, f"ntf_{kind}{i}_im"))
                     for i in range(1, order + 1)])


def tool_gains(values):
    order = int(figure(values, "order"))
    return [figure(values, name) for name in gain_names(order)]


def case_reference(case):
    if case not in REFERENCES:
        spec = reference.loop_spec(ROOT / case)
        REFERENCES[case] = (spec, *reference.reference_figures(spec))
    return REFERENCES[case]


def assert_close(name, tool, expected, tolerance, source):
    assert abs(tool - expected) <= tolerance * max(1.0, abs(expected)), (
        f"{name} disagrees with {source}: tool {tool:.12g}, {source} {expected:.12g}")


def assert_same_roots(label, tool, expected, tolerance):
    # A multiple root moves by about eps^(1/m) under rounding, so clustered roots are
    # compared through their polynomial instead of one by one.
    assert len(tool) == len(expected), f"{label}: tool has {len(tool)} roots, reference {len(expected)}"
    if reference.smallest_spacing(expected) > 1e-3:
        distance = reference.root_distance(tool, expected)
        assert distance <= tolerance, (
            f"{label} disagree with the reference by {distance:.3g}: "
            f"tool {np.round(tool, 9)}, reference {np.round(expected, 9)}")
    else:
        tool_poly, expected_poly = np.real(np.poly(tool)), np.real(np.poly(expected))
        distance = float(np.max(np.abs(tool_poly - expected_poly)))
        assert distance <= tolerance, (
            f"{label} polynomial disagrees with the reference by {distance:.3g}: "
            f"tool {tool_poly}, reference {expected_poly}")


def chain_scipy_k(zeros, poles):
    # Each 1/s^k through cont2discrete gives its sampled NRZ pulse response
    count = reference.sample_count(len(zeros))
    columns = []
    for k in range(1, len(zeros) + 1):
        a, b = reference.chain_model(k)
        system = signal.cont2discrete((a, b[:, None], np.eye(k)[-1:], np.zeros((1, 1))), 1.0,
                                      method="zoh")
        _, (response,) = signal.dimpulse(system, n=count + 1)
        columns.append(response[1:, 0])
    return reference.fit(np.array(columns).T, reference.loop_impulse(zeros, poles, count))


# REFERENCE SELF-CHECKS

@pytest.mark.parametrize("hinf", [1.2, 1.5, 1.9])
def test_reference_first_order_pole_by_hand(hinf):
    zeros, poles, _ = reference.synthesize(1, 64, hinf, "dc")
    assert zeros[0] == 1
    assert poles[0] == pytest.approx(2 / hinf - 1, abs=1e-14)


def test_reference_third_order_zero_positions():
    angles = reference.zero_angles(3, 32, "optimised")
    expected = np.array([-1, 0, 1]) * math.sqrt(3 / 5) * math.pi / 32
    assert np.max(np.abs(angles - expected)) < 1e-15


@pytest.mark.parametrize("order, x", [(1, 1.15), (2, 0.33), (3, 0.067), (4, 0.081),
                                      (5, 1e-3), (8, 1e-6), (8, 20.0)])
def test_reference_spectral_factor_two_ways(order, x):
    distance = reference.root_distance(reference.flat_poles(order, x),
                                       reference.flat_poles_closed_form(order, x))
    assert distance < 1e-12


@pytest.mark.parametrize("case", SYNTHESIS, ids=case_id)
def test_reference_denominator_is_maximally_flat(case):
    spec = reference.loop_spec(ROOT / case)
    order = int(spec["order"])
    _, poles, x = reference.synthesize(order, float(spec["osr"]), float(spec["hinf"]), spec["zeros"])
    w = np.linspace(0.01, np.pi, 500)
    power = np.abs(np.prod(np.exp(1j * w)[:, None] - poles, axis=1)) ** 2
    ratio = power / (np.sin(w / 2) ** (2 * order) + (x / 2 ** order) ** 2)
    assert np.ptp(ratio) / np.mean(ratio) < 1e-9


@pytest.mark.parametrize("case", SYNTHESIS, ids=case_id)
def test_reference_meets_hinf(case):
    spec = reference.loop_spec(ROOT / case)
    zeros, poles = reference.spec_ntf(spec)
    assert reference.ntf_hinf(zeros, poles) == pytest.approx(float(spec["hinf"]), rel=1e-9)
    assert abs(reference.ntf_value(zeros, poles, -1.0)) == pytest.approx(float(spec["hinf"]), rel=1e-12)
    assert np.all(np.abs(poles) < 1)


@pytest.mark.parametrize("case", SYNTHESIS, ids=case_id)
def test_reference_realisation_is_exact(case):
    spec = reference.loop_spec(ROOT / case)
    zeros, poles = reference.spec_ntf(spec)
    tau = float(spec["eld"])
    if spec["form"] == "ciff":
        result = reference.ciff_filter(zeros, poles, tau)
    else:
        result = reference.chain_filter(zeros, poles, tau)
    assert result["misfit"] < 1e-12


def test_reference_delayed_pulse_against_ode():
    zeros, poles, _ = reference.synthesize(3, 32, 1.5, "optimised")
    result = reference.ciff_filter(zeros, poles, 0.5)
    state, drive = reference.ciff_model(3, result["gains"])
    count = 12

    # Integrate piecewise so that the solver never steps across a pulse edge
    times = [0.0, 0.5, 1.0, 1.5] + list(np.arange(2.0, count + 1))
    x, outputs = np.zeros(3), []
    for start, stop in zip(times[:-1], times[1:]):
        level = 1.0 if 0.5 <= start < 1.5 else 0.0
        solution = integrate.solve_ivp(lambda t, y, u=level: state @ y + drive * u, (start, stop), x,
                                       method="DOP853", rtol=1e-12, atol=1e-14)
        x = solution.y[:, -1]
        if stop == round(stop):
            direct = result["k0"] if 0.5 <= stop < 1.5 else 0.0
            outputs.append(result["a"] @ x + direct)

    target = reference.loop_impulse(zeros, poles, count)
    assert np.max(np.abs(np.array(outputs) - target)) < 1e-9


def test_reference_paper_ntf_gives_planning_filter():
    zeros = np.concatenate([np.roots(factor) for factor in PAPER_NUMERATOR])
    poles = np.concatenate([np.roots(factor) for factor in PAPER_DENOMINATOR])
    result = reference.chain_filter(zeros, poles, 0.5)
    assert np.round(result["k"], 4).tolist() == [1.7581, 1.8234, 0.8674]
    assert np.round(result["k_eld"], 4).tolist() == [2.7783, 2.2572, 0.8674]
    assert round(result["k0"], 4) == 1.1251

    scipy_k, misfit = chain_scipy_k(zeros, poles)
    assert misfit < 1e-12
    assert np.max(np.abs(scipy_k - result["k"])) < 1e-12

    shifted, direct = reference.eld_closed_form(result["k"], 0.5)
    assert np.max(np.abs(shifted - result["k_eld"])) < 1e-12
    assert abs(direct - result["k0"]) < 1e-12


def test_reference_paper_eld_arithmetic():
    shifted, direct = reference.eld_closed_form(PAPER_HS, 0.5)
    fitted, fitted_direct, misfit = reference.chain_eld(PAPER_HS, 0.5)
    assert misfit < 1e-12
    for values, extra in ((shifted, direct), (fitted, fitted_direct)):
        assert np.round(values, 4).tolist() == [2.8045, 2.226, 0.692]
        assert round(extra, 4) == 1.1384


def test_reference_ciff_third_order_numerator():
    rng = np.random.default_rng(7)
    for _ in range(5):
        a1, a2, a3, g = rng.uniform(0.01, 1.0, 4)
        state, drive = reference.ciff_model(3, [g])
        k = reference.numerator(state, drive, [a1, a2, a3])
        assert np.max(np.abs(k - [a1, a2, a3 + a1 * g])) < 1e-12


def test_reference_hs_round_trip():
    zeros, poles = reference.hs_ntf(PAPER_HS)
    result = reference.chain_filter(zeros, poles, 0.5)
    assert np.max(np.abs(result["k"] - PAPER_HS)) < 1e-9


# TOOL: LOOP FILES

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_case_table_matches_file(case):
    spec = reference.loop_spec(ROOT / case)
    order, form = CASES[case]
    assert spec.get("form", "chain") == form
    _, zeros, _, _ = case_reference(case)
    assert len(zeros) == order


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_tool_header(case):
    values = tool_figures(case)
    spec, zeros, _, _ = case_reference(case)
    assert figure(values, "order") == len(zeros), "order disagrees with the loop file"
    assert_close("tau", figure(values, "tau"), float(spec["eld"]), 1e-12, "the loop file")
    if case in SYNTHESIS:
        assert_close("osr", figure(values, "osr"), float(spec["osr"]), 1e-12, "the loop file")
        assert_close("hinf_target", figure(values, "hinf_target"), float(spec["hinf"]), 1e-12,
                     "the loop file")


# TOOL: NTF

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_tool_ntf_matches_reference(case):
    values = tool_figures(case)
    _, zeros, poles, _ = case_reference(case)
    assert_same_roots("NTF zeros", tool_roots(values, "zero"), zeros, ROOT_TOLERANCE)
    assert_same_roots("NTF poles", tool_roots(values, "pole"), poles, ROOT_TOLERANCE)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_tool_ntf_hinf(case):
    values = tool_figures(case)
    zeros, poles = tool_roots(values, "zero"), tool_roots(values, "pole")
    printed = figure(values, "ntf_hinf")
    measured = reference.ntf_hinf(zeros, poles)
    assert abs(printed / measured - 1) <= HINF_MARGIN, (
        f"ntf_hinf disagrees with the maximum over frequency: tool {printed:.9g}, "
        f"reference {measured:.9g}")
    if case in SYNTHESIS:
        target = figure(values, "hinf_target")
        assert abs(printed / target - 1) <= HINF_MARGIN, (
            f"ntf_hinf misses hinf_target: tool {printed:.9g}, target {target:.9g}")


@pytest.mark.parametrize("case", SYNTHESIS, ids=case_id)
def test_tool_ntf_zeros_at_optimal_positions(case):
    values = tool_figures(case)
    spec = reference.loop_spec(ROOT / case)
    order = int(spec["order"])
    zeros = tool_roots(values, "zero")
    radius = np.max(np.abs(np.abs(zeros) - 1))
    assert radius <= 1e-9, f"NTF zeros leave the unit circle by {radius:.3g}"
    angles = np.sort(np.angle(zeros))
    expected = reference.zero_angles(order, float(spec["osr"]), spec["zeros"])
    distance = np.max(np.abs(angles - expected))
    assert distance <= 1e-9, f"NTF zero angles {angles} disagree with {expected} by {distance:.3g}"


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_tool_ntf_is_stable_and_monic(case):
    values = tool_figures(case)
    zeros, poles = tool_roots(values, "zero"), tool_roots(values, "pole")
    largest = np.max(np.abs(poles))
    assert largest < 1, f"NTF pole radius {largest:.9g} is not inside the unit circle"
    far = abs(reference.ntf_value(zeros, poles, 1e6))
    assert abs(far - 1) < 1e-4, f"|NTF| at z = 1e6 is {far:.9g}, not 1"


# TOOL: LOOP FILTER

@pytest.mark.parametrize("case, name", named(CASES, k_names))
def test_tool_loop_filter_matches_scipy(case, name):
    values = tool_figures(case)
    zeros, poles = tool_roots(values, "zero"), tool_roots(values, "pole")
    if case in CHAIN:
        k, misfit = chain_scipy_k(zeros, poles)
    else:
        gains = order_like(reference.resonator_gains(zeros, len(zeros)), tool_gains(values))
        result = reference.ciff_filter(zeros, poles, 0.0, gains)
        k, misfit = result["k"], result["misfit"]
    assert misfit < 1e-9, f"the tool's NTF has no exact {CASES[case][1]} realisation (misfit {misfit:.3g})"
    index = int(name[1:]) - 1
    assert_close(name, figure(values, name), k[index], FILTER_TOLERANCE, "scipy")


def test_tool_passes_hs_numerator_through():
    case = "tests/cases/persian_hs.tcl"
    values = tool_figures(case)
    spec, *_ = case_reference(case)
    numerator = [float(word) for word in reference.tcl_words(spec["hs_numerator"])]
    for i, value in enumerate(numerator, 1):
        assert_close(f"k{i}", figure(values, f"k{i}"), value, ELD_TOLERANCE, "hs_numerator")


def test_persian_hs_reproduces_paper_eld_arithmetic():
    case = "tests/cases/persian_hs.tcl"
    _, _, _, expected = case_reference(case)
    paper = {"k2_eld": 2.226, "k1_eld": 2.8045, "k0_eld": 1.1384}
    for name, value in paper.items():
        assert round(expected[name], 4) == value, f"reference {name} {expected[name]:.9g}, paper {value}"
    values = tool_figures(case)
    for name, value in paper.items():
        assert round(figure(values, name), 4) == value, (
            f"{name} disagrees with the paper's arithmetic: tool {figure(values, name):.9g}, paper {value}")


# TOOL: EXCESS LOOP DELAY

@pytest.mark.parametrize("case, name", named(CHAIN, eld_names))
def test_tool_eld_matches_closed_form(case, name):
    values = tool_figures(case)
    order = int(figure(values, "order"))
    k = [figure(values, f"k{i}") for i in range(1, order + 1)]
    shifted, direct = reference.eld_closed_form(k, figure(values, "tau"))
    expected = direct if name == "k0_eld" else shifted[int(name[1:-4]) - 1]
    assert_close(name, figure(values, name), expected, ELD_TOLERANCE, "the closed form")


@pytest.mark.parametrize("case, name", named(CHAIN, eld_names))
def test_tool_eld_matches_scipy(case, name):
    values = tool_figures(case)
    order = int(figure(values, "order"))
    k = [figure(values, f"k{i}") for i in range(1, order + 1)]
    shifted, direct, misfit = reference.chain_eld(k, figure(values, "tau"))
    assert misfit < 1e-12, f"delayed pulse fit left a misfit of {misfit:.3g}"
    expected = direct if name == "k0_eld" else shifted[int(name[1:-4]) - 1]
    assert_close(name, figure(values, name), expected, ELD_TOLERANCE, "scipy")


# TOOL: CIFF COEFFICIENTS

def order_like(gains, printed):
    # The order of several resonators is the tool's choice, so ours follow its printed order
    rows, columns, _ = reference.nearest_pairs(printed, gains)
    ordered = [0.0] * len(gains)
    for row, column in zip(rows, columns):
        ordered[row] = gains[column]
    return ordered


@pytest.mark.parametrize("case, name", named(CIFF, ciff_names))
def test_tool_ciff_matches_scipy(case, name):
    values = tool_figures(case)
    zeros, poles = tool_roots(values, "zero"), tool_roots(values, "pole")
    order = len(zeros)
    gains = order_like(reference.resonator_gains(zeros, order), tool_gains(values))
    result = reference.ciff_filter(zeros, poles, figure(values, "tau"), gains)
    assert result["misfit"] < 1e-9, f"the tool's NTF has no exact CIFF realisation (misfit {result['misfit']:.3g})"

    expected = {"k0": result["k0"], "k0_eld": result["k0"]}
    expected.update(zip(gain_names(order), gains))
    expected.update((f"a{i}", value) for i, value in enumerate(result["a"], 1))
    expected.update((f"k{i}_eld", value) for i, value in enumerate(result["k_eld"], 1))
    assert_close(name, figure(values, name), expected[name], FILTER_TOLERANCE, "scipy")
