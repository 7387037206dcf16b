"""Random period jitter from impulse sensitivities and device noise spectra."""
import cmath
import math

# At 250 MHz the period is 64 taps, so both rising edges of a period leave through the same phase,
# four reference cycles apart.
PERIOD = 4e-9
# P16 is reached through the input dummy and sixteen cells, the longest path a period can take.
CELLS_TO_P16 = 17


def edge_sigma(sensitivity, spacing, density):
    """rms edge shift (s) of one node.

    sensitivity lists the edge shift per unit of charge kicked in (s/C) at kick times spacing
    apart, and density is the node's one-sided white noise current (A/sqrt(Hz)). White current
    noise of one-sided density S shifts the edge by a variance of S/2 times the integral of h^2."""
    if not sensitivity or spacing <= 0 or density < 0:
        raise ValueError("an edge estimate needs sensitivities, a spacing and a noise density")
    return math.sqrt(density ** 2 / 2 * sum(h * h for h in sensitivity) * spacing)


def sample_bounds(times, start=None):
    """Bounds of the time each sample of an impulse sensitivity stands for: the midpoints between
    samples, and at either end as far out as in, or from start for the first."""
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("a sensitivity needs two or more kick times, rising")
    middles = [(earlier + later) / 2 for earlier, later in zip(times, times[1:])]
    first = 2 * times[0] - middles[0]
    if start is not None:
        if start > times[0]:
            raise ValueError("the first sample cannot start after its kick")
        first = min(first, start)
    return [first] + middles + [2 * times[-1] - middles[-1]]


def sample_weights(times, start=None):
    bounds = sample_bounds(times, start)
    return [later - earlier for earlier, later in zip(bounds, bounds[1:])]


def transfer(sensitivity, times, frequency, start=None):
    """|H(f)|^2 (s^2/C^2) of an impulse sensitivity sampled at the kick times.

    Each sample holds over the time it stands for, so H falls off above the sampling rate and its
    power integrates to half the integral of h^2, as for the continuous sensitivity."""
    if len(sensitivity) != len(times):
        raise ValueError("one sensitivity for each kick time")
    bounds = sample_bounds(times, start)
    if frequency == 0:
        return sum(h * (end - start) for h, start, end in zip(sensitivity, bounds, bounds[1:])) ** 2
    turn = -2j * math.pi * frequency
    return abs(sum(h * (cmath.exp(turn * start) - cmath.exp(turn * end))
                   for h, start, end in zip(sensitivity, bounds, bounds[1:])) / (2j * math.pi * frequency)) ** 2


def period_weight(low, high, period=PERIOD):
    """Integral of 4 sin^2(pi f T) from low to high (Hz): the power gain of the difference of an
    edge and the same edge one period later."""
    return 2 * (high - low) - (math.sin(2 * math.pi * high * period)
                               - math.sin(2 * math.pi * low * period)) / (math.pi * period)


def period_variance(frequency, spectrum, period=PERIOD):
    """Variance (s^2) of the difference of two edges one period apart.

    spectrum is one edge's one-sided spectral density (s^2/Hz) at the rising frequencies, taken
    as linear between them and as zero outside them. The weight is integrated exactly, because it
    swings between 0 and 4 every 1/T."""
    if len(frequency) < 2 or len(frequency) != len(spectrum):
        raise ValueError("a spectrum needs two points or more, one value at each frequency")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise ValueError("frequencies must rise")
    if any(not math.isfinite(value) or value < 0 for value in spectrum):
        raise ValueError("a spectral density is a finite value of zero or more")
    return sum((first + second) / 2 * period_weight(low, high, period)
               for low, high, first, second in zip(frequency, frequency[1:], spectrum, spectrum[1:]))


def node_variance(sensitivity, times, frequency, density, period=PERIOD, start=None):
    """Period variance (s^2) from one node passed once by both edges.

    sensitivity (s/C) is sampled at the kick times, the first held back to start when given, and
    density is the node's one-sided noise current (A/sqrt(Hz)) at each frequency."""
    spectrum = [value ** 2 * transfer(sensitivity, times, point, start)
                for point, value in zip(frequency, density)]
    return period_variance(frequency, spectrum, period)


def tap_sum(frequency, taps=CELLS_TO_P16, tap=PERIOD / 64):
    """Power gain from a delay change common to every tap to the delay of a path through taps
    cells: taps^2 for slow changes, less once the change moves while the edge runs down the line."""
    if taps < 1 or tap <= 0:
        raise ValueError("a path needs one tap or more of a positive delay")
    angle = math.pi * frequency * tap
    if abs(math.sin(angle)) < 1e-12:
        return float(taps ** 2)
    return (math.sin(taps * angle) / math.sin(angle)) ** 2


def pass_sigma(variance):
    """Edge sigma (s) of one pass: the rms edge shift that gives this period variance when the two
    edges are independent, as white noise makes them."""
    if variance < 0:
        raise ValueError("a variance is zero or more")
    return math.sqrt(variance / 2)


def period_jitter(sigmas, counts=None):
    """rms period jitter (s) of two independent output edges through a path of stages.

    sigmas maps a stage to its edge sigma and counts to how many times an edge passes it."""
    counts = counts or {}
    variance = sum(counts.get(name, 1) * sigma ** 2 for name, sigma in sigmas.items())
    return math.sqrt(2 * variance)
