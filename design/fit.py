import numpy as np
from scipy.optimize import minimize

import sdg2

FS = 1.0e6
PASS_EDGE = 40.0e3
RIPPLE_DB = 0.5
STOP_EDGE = 200.0e3
STOP_DB = 40.0
UNIT_PF = {1: 0.5, 2: 0.25, 3: 0.1}     # per virtual ground, from each integrator's noise share

PASS_GRID = np.linspace(0.0, PASS_EDGE, 161)
STOP_GRID = np.linspace(STOP_EDGE, FS / 2, 121)
WIDE_GRID = np.linspace(0.0, FS / 2, 501)


def coefficients(params):
    """Numerator and denominator in x = z^-1 from zero and pole positions."""
    zero, notch, pole, radius, angle = params
    num = sdg2.polymul([1.0, -zero], [1.0, -2.0 * np.cos(notch), 1.0])
    den = sdg2.polymul([1.0, -pole], [1.0, -2.0 * radius * np.cos(angle), radius**2])
    gain = np.max(np.abs(sdg2.freq_response(num, den, PASS_GRID, FS)))
    return num / gain, den


def response_margins(num, den):
    passband = 20 * np.log10(np.abs(sdg2.freq_response(num, den, PASS_GRID, FS)))
    stopband = 20 * np.log10(np.abs(sdg2.freq_response(num, den, STOP_GRID, FS)))
    ripple = passband.max() - passband.min()
    return ripple, passband.max() - stopband.max(), passband


def f3db(num, den, reference=None):
    """-3 dB frequency against the DC gain (or a given reference gain)."""
    grid = np.linspace(0.0, 200.0e3, 20001)
    mag = np.abs(sdg2.freq_response(num, den, grid, FS))
    ref = mag[0] if reference is None else reference
    below = np.nonzero(mag < ref / np.sqrt(2))[0]
    k = below[0]
    f0, f1 = grid[k - 1], grid[k]
    m0, m1 = 20 * np.log10(mag[k - 1] / ref), 20 * np.log10(mag[k] / ref)
    return f0 + (f1 - f0) * (-3.0103 - m0) / (m1 - m0)


def scaled_network(num, den):
    """SDG2 branches with every OTA output at the peak of v3, each virtual ground in units."""
    caps, signs, overall = sdg2.map_sdg2(num, den)
    nodes = np.abs(sdg2.node_responses(caps, signs, WIDE_GRID, FS))
    peaks = nodes.max(axis=1)
    caps = sdg2.scale_outputs(caps, (peaks[2] / peaks[0], peaks[2] / peaks[1]))
    units = {}
    for ground, names in sdg2.VIRTUAL_GROUND.items():
        smallest = min(caps[n] for n in names)
        for n in names:
            units[n] = caps[n] / smallest
    return units, signs, overall


def total_pf(units):
    return sum(UNIT_PF[g] * units[n] for g, names in sdg2.VIRTUAL_GROUND.items() for n in names)


def continuous_cost(params, weight):
    zero, notch, pole, radius, angle = params
    if not (0.02 < zero < 0.98 and 0 < notch < np.pi and 0 < pole < 0.999 and 0 < radius < 0.999 and 0 < angle < 0.5):
        return 1e9
    num, den = coefficients(params)
    ripple, atten, passband = response_margins(num, den)
    try:
        units, _, _ = scaled_network(num, den)
    except np.linalg.LinAlgError:
        return 1e9
    if min(units.values()) <= 0 or not np.isfinite(total_pf(units)):
        return 1e9
    edge = passband[-1] - passband.max()
    penalty = 1e4 * max(0.0, ripple - RIPPLE_DB) ** 2 + 1e2 * max(0.0, STOP_DB + 1.0 - atten) ** 2
    penalty += 1e3 * (edge + RIPPLE_DB) ** 2
    return penalty + 1e3 * (ripple - RIPPLE_DB) ** 2 + weight * total_pf(units)


def fit_continuous(start, weight=0.01):
    result = minimize(continuous_cost, start, args=(weight,), method="Nelder-Mead",
                      options={"maxiter": 20000, "maxfev": 20000, "xatol": 1e-7, "fatol": 1e-9})
    return result.x


def counts_cost(counts, signs):
    caps = {n: float(v) for n, v in counts.items()}
    num, den = sdg2.transfer(caps, signs)
    if np.any(np.abs(np.roots(den[::-1])) < 1.0):      # poles of z are reciprocals of roots in x
        return 1e9, None
    ripple, atten, passband = response_margins(num, den)
    edge = passband[-1] - passband.max()
    penalty = 1e6 * max(0.0, ripple - RIPPLE_DB) ** 2 + 1e4 * max(0.0, STOP_DB - atten) ** 2
    dc = abs(np.polyval(num[::-1], 1.0) / np.polyval(den[::-1], 1.0))
    return penalty + 1e2 * (edge + RIPPLE_DB) ** 2 + 10.0 * (dc - 1.0) ** 2, (num, den)


def greedy(counts, signs, steps=400):
    best, _ = counts_cost(counts, signs)
    for _ in range(steps):
        improved = False
        for name in sdg2.BRANCHES:
            for delta in (-1, 1):
                trial = dict(counts)
                trial[name] = max(1, trial[name] + delta)
                cost, _ = counts_cost(trial, signs)
                if cost < best - 1e-12:
                    best, counts, improved = cost, trial, True
        if not improved:
            break
    return counts, best


def round_counts(units, signs, area_weight=0.05):
    """Whole-unit counts: each virtual ground's smallest capacitor at one or two units, then a greedy search."""
    best = None
    for multiple in ((1, 1, 1), (2, 1, 1), (2, 2, 1), (2, 2, 2), (1, 2, 1), (1, 1, 2), (2, 1, 2), (1, 2, 2)):
        counts = {}
        for ground, names in sdg2.VIRTUAL_GROUND.items():
            for n in names:
                counts[n] = max(1, int(round(units[n] * multiple[ground - 1])))
        counts, cost = greedy(counts, signs)
        cost += area_weight * total_pf(counts)
        if best is None or cost < best[1]:
            best = (counts, cost)
    return best
