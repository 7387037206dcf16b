"""Random period jitter from impulse sensitivities and device noise at the crossing bias points."""
import math

# mean tap count from the reference edge to a selected phase, over P1 to P16
MEAN_TAPS = sum(range(1, 17)) / 16


def edge_sigma(sensitivity, spacing, density):
    """rms edge shift (s) of one node.

    sensitivity lists the edge shift per unit of charge kicked in (s/C) at kick times spacing
    apart, and density is the node's one-sided white noise current (A/sqrt(Hz)). White current
    noise of one-sided density S shifts the edge by a variance of S/2 times the integral of h^2."""
    if not sensitivity or spacing <= 0 or density < 0:
        raise ValueError("an edge estimate needs sensitivities, a spacing and a noise density")
    return math.sqrt(density ** 2 / 2 * sum(h * h for h in sensitivity) * spacing)


def period_jitter(sigmas, counts=None):
    """rms period jitter (s) of two independent output edges through a path of stages.

    sigmas maps a stage to its edge sigma and counts to how many times an edge passes it."""
    counts = counts or {}
    variance = sum(counts.get(name, 1) * sigma ** 2 for name, sigma in sigmas.items())
    return math.sqrt(2 * variance)
