# Strays-insensitive design graph of form 2, after "Synthesis of strays-insensitive
# switched-capacitor filters with a biphase clock" (doctoral thesis, Eindhoven University of
# Technology), section 5.1 and equation 5.9. Voltages are about vcm and x stands for z^-1.
# Integrators 1 and 3 take charge in phase 1, integrator 2 in phase 2, and vin is read at the
# end of phase 1 only.

import numpy as np

BRANCHES = ("C0", "C1", "C2", "C3", "C12", "C21", "C23", "C32", "Ca", "CA1", "CA2", "CA3")

# source node, virtual ground, charging phase of each switched branch
ROUTE = {
    "C1": ("vin", 1, 1),
    "C2": ("vin", 2, 2),
    "C3": ("vin", 3, 1),
    "C0": ("vin", 3, 1),
    "C12": ("v1", 2, 2),
    "C21": ("v2", 1, 1),
    "C23": ("v2", 3, 1),
    "C32": ("v3", 2, 2),
    "Ca": ("v3", 3, 1),
}

P = np.array([1.0, -1.0])   # p = 1 - x, ascending powers of x
X = np.array([0.0, 1.0])


def polymul(*factors):
    out = np.array([1.0])
    for factor in factors:
        out = np.polynomial.polynomial.polymul(out, factor)
    return out


def polyadd(*terms):
    out = np.zeros(max(len(t) for t in terms))
    for term in terms:
        out[: len(term)] += term
    return out


def transfer(caps, signs):
    """Numerator and denominator of v3/vin in ascending powers of x.

    signs holds +1 for a non-inverting (delayed) loop branch and -1 for an
    inverting (direct) one.  The input branches have fixed kinds: C1, C3 are
    inverting, C2 is non-inverting and C0 is the floating-node branch.
    """
    c = caps
    s = signs
    row1 = [polymul([c["CA1"]], P), -s["C21"] * c["C21"] * X, np.zeros(1)]
    row2 = [np.array([-s["C12"] * c["C12"]]), polymul([c["CA2"]], P), np.array([-s["C32"] * c["C32"]])]
    row3 = [np.zeros(1), -s["C23"] * c["C23"] * X, polyadd(polymul([c["CA3"]], P), [c["Ca"]])]
    rhs = [np.array([-c["C1"]]), np.array([c["C2"]]), polyadd([-c["C3"]], -c["C0"] * P)]

    def det3(m):
        terms = []
        for j, sign in ((0, 1), (1, -1), (2, 1)):
            cols = [k for k in range(3) if k != j]
            minor = polyadd(polymul(m[1][cols[0]], m[2][cols[1]]), -polymul(m[1][cols[1]], m[2][cols[0]]))
            terms.append(sign * polymul(m[0][j], minor))
        return polyadd(*terms)

    matrix = [row1, row2, row3]
    den = det3(matrix)
    num = det3([[matrix[r][0], matrix[r][1], rhs[r]] for r in range(3)])
    return trim(num, 4), trim(den, 4)


def trim(poly, length):
    out = np.zeros(length)
    out[: min(length, len(poly))] = poly[:length]
    return out


def x_to_p(poly):
    """Coefficients of a cubic in x rewritten as ascending powers of p = 1 - x."""
    out = np.zeros(4)
    one_minus_p = np.array([1.0, -1.0])
    for power, coef in enumerate(poly):
        out = polyadd(out, coef * np.polynomial.polynomial.polypow(one_minus_p, power))
    return trim(out, 4)


def map_sdg2(num, den):
    """Branch values (C12 = C23 = 1, unit feedback capacitors) for v3/vin = num/den.

    Returns caps, signs and the overall sign: the input branches have fixed
    signs, so a target whose x^0 term has the wrong sign is realised inverted.
    """
    num = np.asarray(num, float)
    den = np.asarray(den, float)
    dp = x_to_p(den)
    scale = dp[3]
    dp = dp / scale
    np_ = x_to_p(num) / scale

    # denominator p^3 + (Ca+S) p^2 + (L12 Ca - S) p - L12 Ca, S = L12 + L23
    a0, a1, a2 = dp[0], dp[1], dp[2]
    loop_sum = -(a1 + a0)
    ca = a2 - loop_sum
    l12 = -a0 / ca
    l23 = loop_sum - l12

    # numerator, linear in C0, C3, C2' = s23 C23 C2, C1' = s12 s23 C12 C23 C1
    # p^3: -C0   p^2: -C3 - C2' - L12 C0   p^1: C2' + L12 C0 - L12 C3 + C1'   p^0: L12 C3 - C1'
    matrix = np.array([
        [0.0, l12, 0.0, -1.0],
        [l12, -l12, 1.0, 1.0],
        [-l12, -1.0, -1.0, 0.0],
        [-1.0, 0.0, 0.0, 0.0],
    ])
    c0, c3, c2p, c1p = np.linalg.solve(matrix, np_)
    overall = 1.0
    if c0 < 0:
        overall = -1.0
        c0, c3, c2p, c1p = -c0, -c3, -c2p, -c1p

    signs = {}
    signs["C23"] = 1.0 if c2p > 0 else -1.0
    signs["C12"] = (1.0 if c1p > 0 else -1.0) * signs["C23"]
    signs["C21"] = np.sign(l12) * signs["C12"]
    signs["C32"] = np.sign(l23) * signs["C23"]
    caps = {
        "C0": c0, "C1": abs(c1p), "C2": abs(c2p), "C3": c3,
        "C12": 1.0, "C21": abs(l12), "C23": 1.0, "C32": abs(l23),
        "Ca": ca, "CA1": 1.0, "CA2": 1.0, "CA3": 1.0,
    }
    return caps, signs, overall


def freq_response(num, den, freqs, fs):
    x = np.exp(-2j * np.pi * np.asarray(freqs) / fs)
    return np.polynomial.polynomial.polyval(x, num) / np.polynomial.polynomial.polyval(x, den)


def system_matrix(caps, signs, freqs, fs):
    """Charge equations of the three virtual grounds at each frequency, and p = 1 - x."""
    x = np.exp(-2j * np.pi * np.asarray(freqs) / fs)
    p = 1 - x
    c, s = caps, signs
    m = np.zeros((len(x), 3, 3), complex)
    m[:, 0, 0] = c["CA1"] * p
    m[:, 0, 1] = -s["C21"] * c["C21"] * x
    m[:, 1, 0] = -s["C12"] * c["C12"]
    m[:, 1, 1] = c["CA2"] * p
    m[:, 1, 2] = -s["C32"] * c["C32"]
    m[:, 2, 1] = -s["C23"] * c["C23"] * x
    m[:, 2, 2] = c["CA3"] * p + c["Ca"]
    return m, p


def node_responses(caps, signs, freqs, fs):
    """Complex responses of v1, v2, v3 (each at its own sampling instant) to vin."""
    m, p = system_matrix(caps, signs, freqs, fs)
    c = caps
    b = np.stack([np.full(len(p), -c["C1"]), np.full(len(p), c["C2"]), -c["C3"] - c["C0"] * p], axis=1)
    return np.linalg.solve(m, b[..., None])[..., 0].T


def scale_outputs(caps, factors):
    """Scale v1 and v2 by factors[0], factors[1] without changing v3/vin."""
    c = dict(caps)
    k1, k2 = factors
    c["C1"] *= k1
    c["C21"] *= k1 / k2
    c["C12"] *= k2 / k1
    c["C2"] *= k2
    c["C32"] *= k2
    c["C23"] /= k2
    return c


VIRTUAL_GROUND = {1: ("CA1", "C1", "C21"), 2: ("CA2", "C2", "C12", "C32"), 3: ("CA3", "C3", "C0", "C23", "Ca")}


def branch_kind(name, signs):
    if name == "C0":
        return "floating"
    if name in ("C1", "C3", "Ca"):
        return "direct"
    if name == "C2":
        return "delayed"
    return "delayed" if signs[name] > 0 else "direct"


class ChargeNetwork:
    """Phase-by-phase charge conservation of the ideal switched-capacitor network.

    Every plate is tied in each phase to a driven node (vin, vcm or an OTA
    output), to a virtual ground, or left floating.  The OTAs are ideal unless
    an error voltage is put on a virtual ground.
    """

    def __init__(self, caps, signs):
        self.caps = caps
        self.signs = signs
        self.plates = {}
        for name, (source, ground, phase) in ROUTE.items():
            kind = branch_kind(name, signs)
            other = 2 if phase == 1 else 1
            g = f"g{ground}"
            if kind == "direct":
                self.plates[name] = {phase: (source, g), other: ("vcm", "vcm")}
            elif kind == "delayed":
                self.plates[name] = {other: (source, "vcm"), phase: ("vcm", g)}
            else:
                self.plates[name] = {phase: (source, g), other: (None, g)}
        for i in (1, 2, 3):
            self.plates[f"CA{i}"] = {1: (f"g{i}", f"v{i}"), 2: (f"g{i}", f"v{i}")}
        self.reset()

    def reset(self):
        self.v = {"v1": 0.0, "v2": 0.0, "v3": 0.0}
        self.q = {name: 0.0 for name in self.plates}      # charge on the left plate

    def phase(self, number, vin, ground_error=(0.0, 0.0, 0.0)):
        """Advance through one phase; vin is None where no branch may read it."""
        known = {"vcm": 0.0, "g1": ground_error[0], "g2": ground_error[1], "g3": ground_error[2]}
        if vin is not None:
            known["vin"] = vin
        unknown = ["v1", "v2", "v3"]
        floating = [name for name, ph in self.plates.items() if ph[number][0] is None]
        index = {n: i for i, n in enumerate(unknown + floating)}
        rows, rhs = [], []
        previous = dict(self.q)

        def terminal(name, side):
            node = self.plates[name][number][side]
            return name if node is None else node

        def coeffs(node):
            vec = np.zeros(len(index))
            if node in index:
                vec[index[node]] = 1.0
                return vec, 0.0
            if node not in known:
                raise ValueError(f"node {node} is read in phase {number} but has no value")
            return vec, known[node]

        # virtual grounds: charge on the plates tied to g is conserved
        for g in ("g1", "g2", "g3"):
            vec = np.zeros(len(index))
            const = 0.0
            charge = 0.0
            for name in self.plates:
                for side in (0, 1):
                    if terminal(name, side) != g:
                        continue
                    sign = 1.0 if side == 0 else -1.0
                    a_vec, a_const = coeffs(g)
                    b_vec, b_const = coeffs(terminal(name, 1 - side))
                    c = self.caps[name]
                    vec += c * (a_vec - b_vec)
                    const += c * (a_const - b_const)
                    charge += sign * previous[name]
            rows.append(vec)
            rhs.append(charge - const)

        # floating plates keep their charge
        for name in floating:
            a_vec, a_const = coeffs(name)
            b_vec, b_const = coeffs(terminal(name, 1))
            c = self.caps[name]
            rows.append(c * (a_vec - b_vec))
            rhs.append(previous[name] - c * (a_const - b_const))

        solution = np.linalg.solve(np.array(rows), np.array(rhs))
        for node, i in index.items():
            if node in self.v:
                self.v[node] = solution[i]
        floating_v = {n: solution[index[n]] for n in floating}
        for name in self.plates:
            left, right = self.plates[name][number]
            va = floating_v[name] if left is None else self.value(left, known)
            vb = self.value(right, known)
            self.q[name] = self.caps[name] * (va - vb)

    def value(self, node, known):
        return self.v[node] if node in self.v else known[node]

    def run(self, vin_samples, ground_error=None, vin_phase2=None):
        """Sampled v3 at the end of each period (it holds through phase 2).

        vin is given to phase 2 only when vin_phase2 is passed, so that a branch reading it
        there fails unless a test means it to.
        """
        out = []
        for n, u in enumerate(vin_samples):
            for number in (1, 2):
                error = (0.0, 0.0, 0.0) if ground_error is None else ground_error(n, number)
                level = u if number == 1 else (None if vin_phase2 is None else vin_phase2[n])
                self.phase(number, level, error)
            out.append(self.v["v3"])
        return np.array(out)
