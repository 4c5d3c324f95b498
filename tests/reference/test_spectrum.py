import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim_reference as reference  # noqa: E402

ROOT = reference.ROOT
CASES = ROOT / "tests" / "cases"

GENERATED = ["bits_tone.txt", "bits_offset.txt", "bits_spur.txt", "bits_bin3.txt", "bits_bin4.txt",
             "bits_bin15.txt", "bits_bin16.txt", "bits_samples1000.txt"]
MEASURED = ["bits_tone.txt", "bits_offset.txt", "bits_spur.txt", "bits_bin4.txt", "bits_bin15.txt"]
HAND_EDITED = {  # file: lines that differ from bits_offset.txt
    "bits_bad_zero.txt": [0, 499],
    "bits_bad_word.txt": [0, 499],
    "bits_bad_note.txt": [0, 1],
}

DB_TOLERANCE = 0.1
OFFSET_TOLERANCE = 1e-6
FULLSCALE = 0.8

RUNS = {}


# RUNNING THE TOOL

def run_spectrum(path, *options):
    key = (str(path), *map(str, options))
    if key not in RUNS:
        RUNS[key] = reference.run_tool("spectrum", path, *options)
    return RUNS[key]


def tool_figures(path, *options):
    run = run_spectrum(path, *options)
    assert run.returncode == 0, f"suksize spectrum {path} exited {run.returncode}: {run.stderr.strip()}"
    values = {}
    for name, text in reference.printed_figures(run.stdout).items():
        try:
            values[name] = float(text)
        except ValueError:
            pytest.fail(f"unparsed figure from suksize spectrum {path}: {name} = {text}")
    return values


def assert_refused(path, *options):
    run = run_spectrum(path, *options)
    assert run.returncode == 1, (
        f"suksize spectrum {path} {' '.join(map(str, options))} exited {run.returncode}, not 1: "
        f"{run.stdout.strip()}")
    assert "suksize: error:" in run.stderr, f"no error line on stderr: {run.stderr.strip()!r}"
    assert "sndr_db" not in run.stdout, "figures printed despite the error"


def reference_figures(path, osr=None, tone_bin=None, fullscale=None):
    notes, decisions = reference.read_bits(path)
    osr = float(notes["osr"]) if osr is None else osr
    tone_bin = int(notes["tone_bin"]) if tone_bin is None else tone_bin
    return reference.spectrum(decisions, osr, tone_bin, fullscale)


def stripped_of_osr(source, folder):
    # Every generated record notes osr = 32, and a power-of-two record at a power-of-two
    # OSR never lands on the 7 / 8 noise-bin boundary, so the boundary needs its note removed.
    target = folder / f"{source.stem}_no_osr.txt"
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(line for line in lines if not line.startswith("# osr")))
    return target


# REFERENCE SELF-CHECKS

def test_reference_window_is_periodic():
    window = reference.periodic_hann(16)
    assert window[0] == 0 and window[8] == pytest.approx(1.0, abs=1e-15)
    assert window[1] == pytest.approx(window[15], abs=1e-15)
    assert np.sum(window ** 2) == pytest.approx(16 * 3 / 8, rel=1e-14)


@pytest.mark.parametrize("amplitude_dbfs", [0.0, -6.0, -40.0])
def test_reference_sine_power_is_full_scale_relative(amplitude_dbfs):
    length, tone_bin = 4096, 19
    sine = 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)
    hiss = 1e-9 * np.random.default_rng(5).standard_normal(length)
    result = reference.spectrum(sine + hiss + 1e-6, 32, tone_bin)
    assert result["signal_dbfs"] == pytest.approx(amplitude_dbfs, abs=1e-6)
    assert result["offset_fs"] == pytest.approx(1e-6, abs=1e-10)


def test_reference_white_noise_in_band_share():
    length = 65536
    noise = np.random.default_rng(3).standard_normal(length)
    result = reference.spectrum(noise, 32, 100)
    expected = result["noise_bins"] * 2 / length
    assert 10 * math.log10(result["noise"] / expected) == pytest.approx(0, abs=0.2)


# COMMITTED RECORDS

@pytest.mark.parametrize("name", GENERATED)
def test_record_is_tool_output(name):
    text = (CASES / name).read_text()
    assert text.startswith("# suksize sim\n"), f"{name} does not say that suksize sim wrote it"
    notes, decisions = reference.read_bits(CASES / name)
    assert int(notes["samples"]) == len(decisions) <= 8192


@pytest.mark.parametrize("name, lines", HAND_EDITED.items())
def test_hand_edited_record_has_one_fault(name, lines):
    original = (CASES / "bits_offset.txt").read_text().splitlines()
    edited = (CASES / name).read_text().splitlines()
    assert len(edited) == len(original)
    assert [i for i, (a, b) in enumerate(zip(original, edited)) if a != b] == lines


# TOOL AGAINST NUMPY

@pytest.mark.parametrize("name", MEASURED)
@pytest.mark.parametrize("figure", reference.SPECTRUM_FIGURES)
def test_tool_figure_matches_reference(name, figure):
    tool = tool_figures(CASES / name)[figure]
    expected = reference_figures(CASES / name)[figure]
    assert abs(tool - expected) <= DB_TOLERANCE, f"{figure}: tool {tool:.3f}, numpy {expected:.3f}"


@pytest.mark.parametrize("name", MEASURED)
def test_tool_spur_bin_matches_reference(name):
    assert tool_figures(CASES / name)["spur_bin"] == reference_figures(CASES / name)["spur_bin"]


@pytest.mark.parametrize("name", MEASURED)
def test_tool_offset_matches_reference(name):
    tool = tool_figures(CASES / name)["offset_fs"]
    expected = reference_figures(CASES / name)["offset_fs"]
    assert abs(tool - expected) <= OFFSET_TOLERANCE, f"offset_fs: tool {tool:.6g}, numpy {expected:.6g}"


@pytest.mark.parametrize("name", MEASURED)
def test_tone_level_follows_note(name):
    notes, _ = reference.read_bits(CASES / name)
    measured = reference_figures(CASES / name)["signal_dbfs"]
    assert measured == pytest.approx(float(notes["amplitude_dbfs"]), abs=0.1)


# KNOWN OFFSET

def test_tool_offset_in_millivolts():
    path = CASES / "bits_offset.txt"
    values = tool_figures(path, "-fullscale", FULLSCALE)
    assert "offset_fs" not in values, "offset_fs printed beside offset_mv"
    assert values["offset_mv"] == pytest.approx(8.0, rel=0.02)
    expected = reference_figures(path, fullscale=FULLSCALE)["offset_mv"]
    assert abs(values["offset_mv"] - expected) <= 1000 * FULLSCALE * OFFSET_TOLERANCE


def test_offset_record_keeps_its_figures_with_fullscale():
    path = CASES / "bits_offset.txt"
    plain, scaled = tool_figures(path), tool_figures(path, "-fullscale", FULLSCALE)
    for figure in reference.SPECTRUM_FIGURES:
        assert scaled[figure] == plain[figure]


# KNOWN SPUR

def test_tool_finds_spur():
    path = CASES / "bits_spur.txt"
    notes, _ = reference.read_bits(path)
    values = tool_figures(path)
    assert values["spur_bin"] == int(notes["spur_bin"])
    expected = float(notes["amplitude_dbfs"]) - float(notes["spur_dbfs"])
    assert values["sfdr_db"] == pytest.approx(expected, abs=0.5)


# TONE AT THE BAND EDGES

@pytest.mark.parametrize("name", ["bits_bin4.txt", "bits_bin15.txt"])
def test_tone_just_inside_band(name):
    notes, decisions = reference.read_bits(CASES / name)
    edge = math.floor(len(decisions) / (2 * float(notes["osr"])))
    tone_bin = int(notes["tone_bin"])
    assert tone_bin - 1 == 3 or tone_bin + 1 == edge
    tool = tool_figures(CASES / name)
    assert tool["sndr_db"] == pytest.approx(reference_figures(CASES / name)["sndr_db"], abs=DB_TOLERANCE)


@pytest.mark.parametrize("name", ["bits_bin3.txt", "bits_bin16.txt"])
def test_tone_outside_band_refused(name):
    notes, decisions = reference.read_bits(CASES / name)
    edge = math.floor(len(decisions) / (2 * float(notes["osr"])))
    tone_bin = int(notes["tone_bin"])
    assert tone_bin - 1 == 2 or tone_bin + 1 == edge + 1
    assert_refused(CASES / name)
    with pytest.raises(ValueError, match="band"):
        reference_figures(CASES / name)


# RECORD LENGTH

def test_eight_noise_bins_pass(tmp_path):
    path = stripped_of_osr(CASES / "bits_offset.txt", tmp_path)
    expected = reference_figures(path, osr=39)
    assert expected["noise_bins"] == 8
    tool = tool_figures(path, "-osr", 39)
    for figure in reference.SPECTRUM_FIGURES:
        assert abs(tool[figure] - expected[figure]) <= DB_TOLERANCE, figure


def test_seven_noise_bins_refused(tmp_path):
    path = stripped_of_osr(CASES / "bits_offset.txt", tmp_path)
    assert_refused(path, "-osr", 42)
    with pytest.raises(ValueError, match="noise bins"):
        reference_figures(path, osr=42)


def test_length_not_power_of_two_refused():
    assert_refused(CASES / "bits_samples1000.txt")
    with pytest.raises(ValueError, match="power of two"):
        reference_figures(CASES / "bits_samples1000.txt")


# BAD FILES

def test_missing_file_refused():
    path = CASES / "bits_absent.txt"
    assert not path.exists()
    assert_refused(path)


@pytest.mark.parametrize("name", ["bits_bad_zero.txt", "bits_bad_word.txt", "bits_bad_note.txt",
                                  "bits_bad_empty.txt", "bits_bad_notes_only.txt"])
def test_bad_file_refused(name):
    assert_refused(CASES / name)
    with pytest.raises(ValueError):
        reference_figures(CASES / name)


def test_osr_against_note_refused():
    assert_refused(CASES / "bits_tone.txt", "-osr", 64)


def test_osr_matching_note_accepted():
    assert tool_figures(CASES / "bits_tone.txt", "-osr", 32) == tool_figures(CASES / "bits_tone.txt")
