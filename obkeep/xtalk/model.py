# Crosstalk model of the dynamic node

import math
from dataclasses import dataclass

# below this k the small-x expansion behind eq. 7 to 10 has no real root
EXPANSION_FLOOR = 5 / 8
BISECTION_STEPS = 200


@dataclass(frozen=True)
class SafeEdge:
    """The least safe aggressor edge of one grid point, in seconds."""
    edge: float
    how: str  # "none fails", "expansion", "exact" or "every edge fails"

    @property
    def flagged(self):
        return self.how == "exact"


def edge_factor(x):
    """(1 - e^-x) / x of eq. 1, which is 1 for a step."""
    if x < 0:
        raise ValueError("a negative edge time")
    if x < 1e-9:
        return 1 - x / 2
    return -math.expm1(-x) / x


def coupled_step(dv1, c12, c2, r, edge):
    """Eq. 1: the change on the dynamic node for an aggressor swing dv1 over an edge."""
    total = c12 + c2
    return dv1 * c12 / total * edge_factor(edge / (r * total))


def k_value(limit, dv1, c12, c2, reading="c12"):
    """The ratio that eq. 6 holds f(x) under, with C over C12 (eq. 6) or over C2 (eq. 7 to 10 as printed)."""
    total = c12 + c2
    under = {"c12": c12, "c2": c2}[reading]
    return total / under * limit / dv1


def solve_exact(k):
    """x at which (1 - e^-x) / x falls to k, for 0 < k < 1, by bisection."""
    low, high = 0.0, 1.0
    while edge_factor(high) > k:
        high *= 2
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if edge_factor(middle) > k:
            low = middle
        else:
            high = middle
    return high


def safe_edge(limit, dv1, c12, c2, r, reading="c12"):
    """The least edge that keeps the coupled step within limit: eq. 9 and 10, or eq. 7 with its limit."""
    if limit <= 0:
        return SafeEdge(math.inf, "every edge fails")
    k = k_value(limit, dv1, c12, c2, reading)
    if k >= 1:
        return SafeEdge(0.0, "none fails")
    rc = r * (c12 + c2)
    if k >= EXPANSION_FLOOR:
        return SafeEdge(1.5 * rc * (1 - math.sqrt(8 * k / 3 - 5 / 3)), "expansion")
    return SafeEdge(solve_exact(k) * rc, "exact")


def minimum_width(c_out, beta, vtp, vdd, vih, dv2):
    """Eq. 3: the width W_MIN that a drop dv2 at the inverter input needs to switch it; vtp is signed."""
    overdrive = dv2 + vtp
    if overdrive <= 0:
        return math.inf
    return c_out / (beta * overdrive ** 2) * (vdd + vih - dv2 - vtp)


def width_term(vil, vdd, w_min, r, c2, c12):
    """Eq. 4: V_W, a fraction of VDD."""
    if math.isinf(w_min):
        return vil / vdd - 1
    return vil / vdd - (1 - math.exp(-w_min / (r * (c2 + c12))))


def falling_limits(vdd, vil, vih, c_out, beta, vtp, r, c2, c12):
    """The drops that eq. 9 and eq. 7 allow for a falling aggressor, with eq. 7 read as VDD(1 - V_W)."""
    w_min = minimum_width(c_out, beta, vtp, vdd, vih, vdd - vil)
    v_w = width_term(vil, vdd, w_min, r, c2, c12)
    return vdd - vil, vdd * (1 - v_w), w_min, v_w


def on_safe_side(model_edge, simulated, low):
    """The model asks for an edge at least as slow as the simulated boundary, both taken within the swept range."""
    if simulated is None:
        return False
    return max(model_edge, low) >= simulated


def least_safe_edge(boundaries):
    """The edge that is safe in every mode: the greatest boundary, or None where one is undecided."""
    if not boundaries or any(value is None for value in boundaries.values()):
        return None
    mode = max(boundaries, key=lambda name: boundaries[name])
    return mode, boundaries[mode]
