import math
from pathlib import Path

import numpy as np
from scipy import optimize, signal
from scipy.optimize import linear_sum_assignment


# TCL READING

def tcl_words(text, commands=False):
    # Braced and quoted words only: the loop files use no substitution.
    result, words, word = [], [], None
    i = 0
    while i < len(text):
        char = text[i]
        if char == "{" and word is None:
            depth, start = 1, i + 1
            while depth:
                i += 1
                if i >= len(text):
                    raise ValueError("unbalanced braces")
                depth += {"{": 1, "}": -1}.get(text[i], 0)
            words.append(text[start:i])
        elif char == '"' and word is None:
            end = text.index('"', i + 1)
            words.append(text[i + 1:end])
            i = end
        elif char == "#" and commands and word is None and not words:
            while i < len(text) and text[i] != "\n":
                i += 1
            continue
        elif char in " \t\r":
            if word is not None:
                words.append(word)
                word = None
        elif char in "\n;":
            if word is not None:
                words.append(word)
                word = None
            if commands:
                if words:
                    result.append(words)
                words = []
        else:
            word = (word or "") + char
        i += 1
    if word is not None:
        words.append(word)
    if not commands:
        return words
    if words:
        result.append(words)
    return result


def loop_spec(path):
    for words in tcl_words(Path(path).read_text(), commands=True):
        if words[0] == "loop":
            items = tcl_words(words[1])
            return dict(zip(items[0::2], items[1::2]))
    raise ValueError(f"{path} has no loop section")


def spec_roots(value):
    roots = []
    for entry in tcl_words(value):
        parts = [float(part) for part in tcl_words(entry)]
        roots.append(complex(parts[0], parts[1] if len(parts) > 1 else 0.0))
    return np.array(roots)


def spec_product(value):
    product = np.array([1.0])
    for factor in tcl_words(value):
        product = np.polymul(product, [float(part) for part in tcl_words(factor)])
    return product


# NTF SYNTHESIS

def zero_angles(order, osr, placement):
    if placement == "dc":
        return np.zeros(order)
    if placement != "optimised":
        raise ValueError(f"unknown zero placement {placement}")
    nodes, _ = np.polynomial.legendre.leggauss(order)
    return np.sort(nodes) * np.pi / osr


def unit_zeros(angles):
    return np.array([1.0 + 0j if angle == 0 else np.exp(1j * angle) for angle in angles])


def flat_poles(order, x):
    # |D|^2 is proportional to sin(w/2)^2N + (x/2^N)^2. Multiplying by 4^N z^N on the unit
    # circle gives (-1)^N (z-1)^2N + x^2 z^N, whose roots pair as p and 1/p. The roots sit
    # about x^(1/N) from z = 1, so they are found in v = (z-1)/x^(1/N) to avoid cancellation.
    scale = x ** (1 / order)
    mirror = np.zeros(2 * order + 1)
    mirror[0] = (-1) ** order
    mirror[order:] += np.polynomial.polynomial.polypow([1.0, scale], order)[::-1]
    roots = np.roots(mirror)
    slope = np.polyder(mirror)

    # Newton polish
    for _ in range(3):
        roots = roots - np.polyval(mirror, roots) / np.polyval(slope, roots)

    roots = 1 + scale * roots
    poles = roots[np.abs(roots) < 1]
    if len(poles) != order:
        raise ValueError(f"spectral factor split failed at x = {x}")
    return tidy_roots(poles)


def flat_poles_closed_form(order, x):
    k = np.arange(1, order + 1)
    c = -0.5 * x ** (2 / order) * np.exp(1j * (2 * k - 1) * np.pi / order)
    middle = 1 + c
    poles = []
    for m in middle:
        pair = np.roots([1, -2 * m, 1])
        poles.append(pair[np.argmin(np.abs(pair))])
    return tidy_roots(np.array(poles))


def tidy_roots(roots, tolerance=1e-12):
    roots = np.array(roots, dtype=complex)
    roots[np.abs(roots.imag) < tolerance] = roots[np.abs(roots.imag) < tolerance].real
    return roots[np.lexsort((roots.imag, roots.real))]


def ntf_value(zeros, poles, z):
    return np.prod(z - zeros) / np.prod(z - poles)


def synthesize(order, osr, hinf, placement):
    if not 1 < hinf < 2 ** order:
        raise ValueError(f"hinf {hinf} outside (1, 2^{order})")
    zeros = unit_zeros(zero_angles(order, osr, placement))

    def excess(log_x):
        return abs(ntf_value(zeros, flat_poles(order, math.exp(log_x)), -1.0)) - hinf

    low, high = -1.0, 0.0
    while excess(high) < 0:
        high += 1.0
        if high > 40:
            raise ValueError("no cut-off reaches hinf")
    while excess(low) > 0:
        low -= 1.0
        if low < -80:
            raise ValueError("no cut-off falls below hinf")
    log_x = optimize.brentq(excess, low, high, xtol=1e-15, rtol=1e-15, maxiter=500)
    return zeros, flat_poles(order, math.exp(log_x)), math.exp(log_x)


def ntf_hinf(zeros, poles, points=16385):
    def magnitude(w):
        return abs(ntf_value(zeros, poles, np.exp(1j * w)))

    grid = np.linspace(0, np.pi, points)
    values = np.abs(np.prod(np.exp(1j * grid)[:, None] - zeros, axis=1)
                    / np.prod(np.exp(1j * grid)[:, None] - poles, axis=1))
    best = int(np.argmax(values))
    step = grid[1] - grid[0]
    left, right = max(0.0, grid[best] - step), min(np.pi, grid[best] + step)
    refined = optimize.minimize_scalar(lambda w: -magnitude(w), bounds=(left, right),
                                       method="bounded", options={"xatol": 1e-12})
    return max(values[best], -refined.fun, magnitude(left), magnitude(right))


# CONTINUOUS-TIME MODELS

def chain_model(order):
    a = np.eye(order, k=-1)
    b = np.zeros(order)
    b[0] = 1.0
    return a, b


def ciff_model(order, gains):
    if len(gains) != order // 2:
        raise ValueError(f"order {order} needs {order // 2} resonator gains, got {len(gains)}")
    a, b = chain_model(order)
    first = order % 2
    for index, gain in enumerate(gains):
        i = first + 2 * index
        a[i, i + 1] = -gain
    return a, b


def resonator_gains(zeros, order):
    angles = np.angle(zeros)
    gains = sorted(float(angle) ** 2 for angle in angles if angle > 1e-9)
    return [0.0] * (order // 2 - len(gains)) + gains


def hold(a, b, length):
    n = len(b)
    ad, bd, *_ = signal.cont2discrete((a, b[:, None], np.eye(n), np.zeros((n, 1))),
                                      length, method="zoh")
    return ad, bd[:, 0]


def pulse_states(a, b, count, delay=0.0):
    # Rows are the states at t = 1 .. count for an NRZ pulse on [delay, 1 + delay).
    ad, bd = hold(a, b, 1.0)
    if delay == 0:
        rows = [bd]
    else:
        ad_early, bd_early = hold(a, b, 1.0 - delay)
        ad_late, bd_late = hold(a, b, delay)
        rows = [bd_early, ad_early @ (ad_late @ bd_early + bd_late)]
    while len(rows) < count:
        rows.append(ad @ rows[-1])
    return np.array(rows[:count])


def loop_impulse(zeros, poles, count):
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    impulse = np.zeros(count + 1)
    impulse[0] = 1.0
    response = signal.lfilter(denominator - numerator, numerator, impulse)
    return response[1:]


def fit(columns, target):
    solution, _, rank, _ = np.linalg.lstsq(columns, target, rcond=None)
    if rank < columns.shape[1]:
        raise ValueError("pulse responses are not independent")
    misfit = float(np.max(np.abs(columns @ solution - target)) / max(1.0, np.max(np.abs(target))))
    return solution, misfit


def numerator(a, b, c):
    top, bottom = signal.ss2tf(a, b[:, None], np.asarray(c)[None, :], np.zeros((1, 1)))
    return np.real(top[0][1:]) / bottom[0]


def match_undelayed(a, b, target):
    count = len(target)
    return fit(pulse_states(a, b, count), target)


def match_delayed(a, b, target, delay):
    count = len(target)
    columns = pulse_states(a, b, count, delay)
    if delay == 0:
        solution, misfit = fit(columns, target)
        return solution, 0.0, misfit
    direct = np.zeros((count, 1))
    direct[0, 0] = 1.0
    solution, misfit = fit(np.hstack([columns, direct]), target)
    return solution[:-1], float(solution[-1]), misfit


def sample_count(order):
    return 2 * order + 6


# EXCESS LOOP DELAY

def eld_closed_form(k, tau):
    n = len(k)
    shifted = [sum(k[i] * tau ** (i - j) / math.factorial(i - j) for i in range(j, n))
               for j in range(n)]
    direct = sum(k[i] * tau ** (i + 1) / math.factorial(i + 1) for i in range(n))
    return np.array(shifted), direct


def chain_response(k, count):
    a, b = chain_model(len(k))
    return pulse_states(a, b, count) @ np.asarray(k)


def chain_eld(k, tau):
    a, b = chain_model(len(k))
    target = chain_response(k, sample_count(len(k)))
    return match_delayed(a, b, target, tau)


def hs_ntf(k):
    # NTF = 1/(1 + L) with L(z) = C (zI - Ad)^-1 Bd, so its poles are the eigenvalues of Ad - Bd C
    a, b = chain_model(len(k))
    ad, bd = hold(a, b, 1.0)
    zeros = np.ones(len(k), dtype=complex)
    poles = tidy_roots(np.linalg.eigvals(ad - np.outer(bd, k)))
    return zeros, poles


# FILTER FROM AN NTF

def chain_filter(zeros, poles, tau):
    order = len(zeros)
    a, b = chain_model(order)
    target = loop_impulse(zeros, poles, sample_count(order))
    k, misfit = match_undelayed(a, b, target)
    k_eld, k0, misfit_eld = match_delayed(a, b, target, tau)
    return {"k": k, "k_eld": k_eld, "k0": k0, "misfit": max(misfit, misfit_eld)}


def ciff_filter(zeros, poles, tau, gains=None):
    order = len(zeros)
    if gains is None:
        gains = resonator_gains(zeros, order)
    a, b = ciff_model(order, gains)
    target = loop_impulse(zeros, poles, sample_count(order))
    undelayed, misfit = match_undelayed(a, b, target)
    feedforward, k0, misfit_eld = match_delayed(a, b, target, tau)
    return {
        "gains": list(gains),
        "k": numerator(a, b, undelayed),
        "a": feedforward,
        "k_eld": numerator(a, b, feedforward),
        "k0": k0,
        "misfit": max(misfit, misfit_eld),
    }


# WHOLE LOOP DESCRIPTION

def spec_ntf(spec):
    if "ntf_zeros" in spec:
        return tidy_roots(spec_roots(spec["ntf_zeros"])), tidy_roots(spec_roots(spec["ntf_poles"]))
    if "ntf_numerator" in spec:
        zeros = np.concatenate([np.roots([float(c) for c in tcl_words(f)])
                                for f in tcl_words(spec["ntf_numerator"])])
        poles = np.concatenate([np.roots([float(c) for c in tcl_words(f)])
                                for f in tcl_words(spec["ntf_denominator"])])
        return tidy_roots(zeros), tidy_roots(poles)
    if "hs_numerator" in spec:
        return hs_ntf([float(c) for c in tcl_words(spec["hs_numerator"])])
    order = int(spec["order"])
    zeros, poles, _ = synthesize(order, float(spec["osr"]), float(spec["hinf"]), spec["zeros"])
    return zeros, poles


def reference_figures(spec):
    zeros, poles = spec_ntf(spec)
    tau = float(spec.get("eld", 0))
    figures = {"order": len(zeros), "tau": tau, "ntf_hinf": ntf_hinf(zeros, poles)}
    if spec.get("form", "chain") == "ciff":
        result = ciff_filter(zeros, poles, tau)
        for i, value in enumerate(result["a"], 1):
            figures[f"a{i}"] = value
        figures["k0"] = result["k0"]
    else:
        result = chain_filter(zeros, poles, tau)
    if "hs_numerator" in spec:
        k = np.array([float(c) for c in tcl_words(spec["hs_numerator"])])
        k_eld, k0, _ = chain_eld(k, tau)
        result.update(k=k, k_eld=k_eld, k0=k0)
    for i, value in enumerate(result["k"], 1):
        figures[f"k{i}"] = value
    for i, value in enumerate(result["k_eld"], 1):
        figures[f"k{i}_eld"] = value
    figures["k0_eld"] = result["k0"]
    return zeros, poles, figures


# COMPARISON HELPERS

def nearest_pairs(first, second):
    first, second = np.asarray(first), np.asarray(second)
    distance = np.abs(first[:, None] - second[None, :])
    rows, columns = linear_sum_assignment(distance)
    return rows, columns, distance[rows, columns]


def root_distance(first, second):
    if len(first) != len(second):
        return math.inf
    return float(np.max(nearest_pairs(first, second)[2], initial=0.0))


def smallest_spacing(roots):
    roots = np.asarray(roots)
    if len(roots) < 2:
        return math.inf
    distance = np.abs(roots[:, None] - roots[None, :]) + np.diag(np.full(len(roots), math.inf))
    return float(np.min(distance))
