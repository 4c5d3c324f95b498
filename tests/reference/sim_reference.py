import math
import subprocess
from functools import cache
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "designs/ctdsm.tcl"
SPECTRUM_FIGURES = ("sndr_db", "sfdr_db", "signal_dbfs", "noise_dbfs")


# RUNNING THE TOOL

def run_tool(*words):
    return subprocess.run(["bin/suksize", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def printed_figures(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = value.strip()
    return values


@cache
def loop_coefficients(design=DESIGN):
    run = run_tool("loop", design)
    if run.returncode:
        raise RuntimeError(f"suksize loop {design} failed: {run.stderr.strip()}")
    values = printed_figures(run.stdout)
    return {name: float(values[name]) for name in ("a1", "a2", "a3", "g", "k0", "tau")}


# BITSTREAM FILES

def read_bits(path):
    notes, decisions = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            name, separator, value = line[1:].partition("=")
            if separator:
                notes[name.strip()] = value.strip()
        elif line.strip() in ("1", "-1"):
            decisions.append(int(line))
        else:
            raise ValueError(f"{path} line {number} is not a decision: {line!r}")
    if not decisions:
        raise ValueError(f"{path} holds no decisions")
    return notes, np.array(decisions, dtype=float)


# SPECTRUM

def periodic_hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def spectrum(decisions, osr, tone_bin, fullscale=None):
    length = len(decisions)
    if length < 16 or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two of at least 16")
    window = periodic_hann(length)
    power = 2 * np.abs(np.fft.rfft(window * decisions)) ** 2 / (length * np.sum(window ** 2))

    edge = math.floor(length / (2 * osr))
    if tone_bin - 1 < 3 or tone_bin + 1 > edge:
        raise ValueError(f"tone bins {tone_bin - 1} to {tone_bin + 1} leave the band 3 to {edge}")
    noise_bins = np.array([k for k in range(3, edge + 1) if abs(k - tone_bin) > 1])
    if len(noise_bins) < 8:
        raise ValueError(f"only {len(noise_bins)} noise bins up to the band edge {edge}")

    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[noise_bins].sum()
    spur = int(noise_bins[np.argmax(power[noise_bins])])
    offset = float(np.sum(window * decisions) / np.sum(window))
    result = {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(power[tone_bin] / power[spur]),
        "signal_dbfs": 10 * math.log10(signal / 0.5),
        "noise_dbfs": 10 * math.log10(noise / 0.5),
        "spur_bin": spur,
        "noise": noise,
        "noise_bins": len(noise_bins),
        "offset_fs": offset,
    }
    if fullscale is not None:
        result["offset_mv"] = 1000 * fullscale * offset
    return result


# LOOP MODEL

def state_space(g, alpha=1.0, gain_db=None):
    a = alpha * np.array([[0.0, 0.0, 0.0], [1.0, 0.0, -g], [0.0, 1.0, 0.0]])
    b = alpha * np.array([1.0, 0.0, 0.0])
    if gain_db is not None:
        leak = (np.abs(a).sum(axis=1) + 2 * np.abs(b)) / 10 ** (gain_db / 20)
        a = a - np.diag(leak)
    return a, b


def propagators(a, b, tones, durations):
    # The input w = offset - d is held as a constant state and each tone as a (sin, cos)
    # oscillator pair, so one exponential integrates x exactly over each duration.
    size = 3 + 2 * len(tones) + 1
    system = np.zeros((size, size))
    system[:3, :3] = a
    system[:3, -1] = b
    for j, (amplitude, omega) in enumerate(tones):
        s, c = 3 + 2 * j, 4 + 2 * j
        system[:3, s] = amplitude * b
        system[s, c] = omega
        system[c, s] = -omega
    flow = expm(np.asarray(durations, dtype=float)[..., None, None] * system)
    return flow[..., :3, :3], flow[..., :3, 3:-1], flow[..., :3, -1]


def tone_phases(bins, samples, clocks, fraction=0.0):
    # Phases are reduced modulo the record before scaling, so a long run keeps its accuracy
    turns = (np.multiply.outer(clocks, bins) % samples + fraction * bins) / samples
    angles = 2 * np.pi * turns
    pairs = np.empty(angles.shape[:-1] + (2 * len(bins),))
    pairs[..., 0::2] = np.sin(angles)
    pairs[..., 1::2] = np.cos(angles)
    return pairs


def simulate(coefficients, samples=4096, settle=256, tone_bin=19, amplitude_dbfs=-6.0,
             offset=0.0, alpha=1.0, spur_dbfs=None, spur_bin=None, gain_db=None,
             jitter=0.0, rng=None):
    a1, a2, a3 = (coefficients[name] for name in ("a1", "a2", "a3"))
    k0, tau = coefficients["k0"], coefficients["tau"]
    a, b = state_space(coefficients["g"], alpha, gain_db)
    total = settle + samples
    clocks = np.arange(total)

    # Input tones
    bins = [tone_bin]
    amplitudes = [10 ** (amplitude_dbfs / 20)]
    if spur_dbfs is not None:
        bins.append(spur_bin)
        amplitudes.append(10 ** (spur_dbfs / 20))
    bins = np.array(bins)
    tones = list(zip(amplitudes, 2 * np.pi * bins / samples))

    # Clock-to-clock maps
    step, tone_drive, level_drive = propagators(a, b, tones, 1.0)
    forcing = tone_phases(bins, samples, clocks) @ tone_drive.T + offset * level_drive
    if jitter:
        edges = tau + jitter * rng.standard_normal(total)
    else:
        edges = np.array([tau])
    _, _, head_level = propagators(a, b, [], edges)
    tail_state, _, tail_level = propagators(a, b, [], 1 - edges)
    early = -np.einsum("nij,nj->ni", tail_state, head_level)
    late = -tail_level
    if not jitter:
        early = np.repeat(early, total, axis=0)
        late = np.repeat(late, total, axis=0)

    # Decisions
    (p11, p12, p13), (p21, p22, p23), (p31, p32, p33) = step.tolist()
    x1 = x2 = x3 = 0.0
    previous = 1.0
    states, decisions = [], []
    for drive, before, after in zip(forcing.tolist(), early.tolist(), late.tolist()):
        states.append((x1, x2, x3))
        v = 1.0 if a1 * x1 + a2 * x2 + a3 * x3 - k0 * previous >= 0 else -1.0
        decisions.append(v)
        x1, x2, x3 = (p11 * x1 + p12 * x2 + p13 * x3 + drive[0] + before[0] * previous + after[0] * v,
                      p21 * x1 + p22 * x2 + p23 * x3 + drive[1] + before[1] * previous + after[1] * v,
                      p31 * x1 + p32 * x2 + p33 * x3 + drive[2] + before[2] * previous + after[2] * v)
        previous = v
    states.append((x1, x2, x3))
    states, decisions = np.array(states), np.array(decisions)

    record = decisions[settle:]
    run = {
        "bits": record,
        "states": states,
        "decisions": decisions,
        "tones": tones,
        "bins": bins,
        "sigma2_dv": float(np.mean(np.diff(record) ** 2)),
        "longest_run": longest_run(record),
    }
    if not jitter:
        run["peaks"] = peaks(a, b, run, settle, samples, offset, tau)
    return run


def peaks(a, b, run, settle, samples, offset, tau):
    # Read before the DAC edge from x(n), after it from x(n + tau)
    tones, bins = run["tones"], run["bins"]
    clocks = np.arange(settle, settle + samples)
    start = run["states"][settle:-1]
    level_before = offset - np.concatenate([[1.0], run["decisions"]])[settle:-1]
    level_after = offset - run["decisions"][settle:]

    def advance(state, clock_fraction, level, duration):
        flow, tone_drive, level_drive = propagators(a, b, tones, duration)
        phases = tone_phases(bins, samples, clocks, clock_fraction)
        return state @ flow.T + phases @ tone_drive.T + np.outer(level, level_drive)

    at_edge = advance(start, 0.0, level_before, tau)
    points = [advance(start, 0.0, level_before, tau / 2), at_edge,
              advance(at_edge, tau, level_after, (1 - tau) / 2),
              advance(at_edge, tau, level_after, 1 - tau)]
    return np.max(np.abs(np.array(points)), axis=(0, 1))


def longest_run(decisions):
    changes = np.flatnonzero(np.diff(decisions)) + 1
    edges = np.concatenate([[0], changes, [len(decisions)]])
    return int(np.max(np.diff(edges)))


def agreement(first, second):
    differ = np.flatnonzero(np.asarray(first) != np.asarray(second))
    return int(differ[0]) if len(differ) else len(first)
