import re
import sys
from functools import cache
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim_reference as reference  # noqa: E402

LADDER = (-4, -3, -2, -1)
FALLBACK = -5
SAMPLES = 4096
SETTLE = 256
TONE_BIN = 19
LONGEST_RUN = 16
SNDR_FLOOR = 50.0

FILL_TOLERANCE = 0.01
SNDR_TOLERANCE = 0.5


# DESIGN AND TOOL FIGURES

def design_figure(name):
    text = (reference.ROOT / reference.DESIGN).read_text()
    match = re.search(rf"^\s*{name}\s+(\S+)\s*$", text, re.MULTILINE)
    return float(match.group(1))


@cache
def tool_figures(command):
    run = reference.run_tool(command, reference.DESIGN)
    assert run.returncode == 0, f"suksize {command} exited {run.returncode}: {run.stderr.strip()}"
    return reference.printed_figures(run.stdout)


def tool_steps():
    names = (re.fullmatch(r"step_m(\d+)_stable", name) for name in tool_figures("msa"))
    return [-int(match.group(1)) for match in names if match]


def tool_step(amplitude):
    printed = tool_figures("msa")
    prefix = f"step_m{-amplitude}_"
    if prefix + "stable" not in printed:
        pytest.skip(f"the tool's ladder did not reach {amplitude} dBFS")
    return {
        "fill": float(printed[prefix + "fill"]),
        "longest_run": int(printed[prefix + "longest_run"]),
        "sndr_db": float(printed[prefix + "sndr_db"]),
        "stable": bool(int(printed[prefix + "stable"])),
    }


# REFERENCE LADDER

def state_limits():
    printed = tool_figures("scale")
    peaks = np.array([float(printed[f"peak_x{state}"]) for state in (1, 2, 3)])
    return peaks / design_figure("fill")


def step_stable(fill, longest_run, sndr_db):
    return fill <= 1 and longest_run <= LONGEST_RUN and sndr_db >= SNDR_FLOOR


@cache
def reference_step(amplitude):
    run = reference.simulate(reference.loop_coefficients(), samples=SAMPLES, settle=SETTLE,
                             tone_bin=TONE_BIN, amplitude_dbfs=float(amplitude),
                             gain_db=design_figure("gain_min"))
    fill = float(np.max(run["peaks"] / state_limits()))
    sndr_db = reference.spectrum(run["bits"], design_figure("osr"), TONE_BIN)["sndr_db"]
    return {
        "fill": fill,
        "longest_run": run["longest_run"],
        "sndr_db": sndr_db,
        "stable": step_stable(fill, run["longest_run"], sndr_db),
    }


def ladder(stable_at):
    # None when even the fallback step is unstable; the tool then stops with an error
    taken, msa = [], None
    for amplitude in LADDER:
        taken.append(amplitude)
        if not stable_at(amplitude):
            break
        msa = amplitude
    if msa is None:
        taken.append(FALLBACK)
        if stable_at(FALLBACK):
            msa = FALLBACK
    return taken, msa


def reference_ladder():
    return ladder(lambda amplitude: reference_step(amplitude)["stable"])


# REFERENCE SELF-CHECKS

@pytest.mark.parametrize("fill, longest_run, sndr_db, stable", [
    (1 - 1e-9, 16, 50.0, True),
    (1 + 2e-9, 16, 50.0, False),
    (1 - 1e-9, 17, 50.0, False),
    (1 - 1e-9, 16, 49.99, False),
], ids=["inside", "fill", "longest_run", "sndr"])
def test_reference_stability_edges(fill, longest_run, sndr_db, stable):
    assert step_stable(fill, longest_run, sndr_db) is stable


@pytest.mark.parametrize("first_unstable, taken, msa", [
    (None, [-4, -3, -2, -1], -1),
    (-2, [-4, -3, -2], -3),
    (-4, [-4, -5], -5),
    (-5, [-4, -5], None),
], ids=["all_stable", "unstable_minus_2", "fallback", "unstable_minus_5"])
def test_reference_ladder_stops_at_first_unstable(first_unstable, taken, msa):
    def stable_at(amplitude):
        return first_unstable is None or amplitude < first_unstable
    assert ladder(stable_at) == (taken, msa)


# TOOL AGAINST REFERENCE

def test_tool_runs_the_same_steps():
    assert tool_steps() == reference_ladder()[0]


@pytest.mark.parametrize("amplitude", LADDER + (FALLBACK,))
def test_fill_within_one_percent(amplitude):
    tool, expected = tool_step(amplitude)["fill"], reference_step(amplitude)["fill"]
    assert tool == pytest.approx(expected, rel=FILL_TOLERANCE), f"fill: tool {tool}, numpy {expected:.6g}"


@pytest.mark.parametrize("amplitude", LADDER + (FALLBACK,))
def test_longest_run_equal(amplitude):
    assert tool_step(amplitude)["longest_run"] == reference_step(amplitude)["longest_run"]


@pytest.mark.parametrize("amplitude", LADDER + (FALLBACK,))
def test_sndr_within_half_db(amplitude):
    tool, expected = tool_step(amplitude)["sndr_db"], reference_step(amplitude)["sndr_db"]
    assert abs(tool - expected) <= SNDR_TOLERANCE, f"sndr_db: tool {tool:.3f}, numpy {expected:.3f}"


@pytest.mark.parametrize("amplitude", LADDER + (FALLBACK,))
def test_stable_equal(amplitude):
    assert tool_step(amplitude)["stable"] == reference_step(amplitude)["stable"]


def test_msa_equal():
    tool = float(tool_figures("msa")["msa_dbfs"])
    expected = reference_ladder()[1]
    assert tool == expected, f"msa_dbfs: tool {tool}, numpy {expected}"
