"""Edge, interval, period and power measurements on simulated waveforms."""
import bisect
import math

TAP_PS = 62.5


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names in the first line")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if not columns[header[0]]:
        raise MeasureError(f"{path}: no data rows")
    return columns


def crossings(time, value, level, edge="rise", start=0.0):
    """Times at which value crosses level, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    found = []
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = value[index - 1] - level, value[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def time_mean(time, value, start, stop):
    """Mean of value over [start, stop], weighted by time, with the ends interpolated.

    ngspice crowds its time points into the edges, so a plain mean of the samples weights the
    pulses far above their share of the window."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if not stop > start:
        raise MeasureError(f"empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)

    def at(moment, index):
        index = min(max(index, 1), len(time) - 1)
        span = time[index] - time[index - 1]
        if span <= 0:
            return value[index]
        return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span

    points = [(start, at(start, first))]
    points += list(zip(time[first:last], value[first:last]))
    points.append((stop, at(stop, last)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def difference(first, second):
    if len(first) != len(second):
        raise MeasureError("differential legs have different lengths")
    return [a - b for a, b in zip(first, second)]


def periods(edges):
    if len(edges) < 2:
        raise MeasureError("a period needs two edges or more")
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def pair_after(reference, other, window):
    """For each reference edge, the first edge of other within window after it (or None)."""
    pairs = []
    position = 0
    for edge in reference:
        while position < len(other) and other[position] < edge - 1e-15:
            position += 1
        if position < len(other) and other[position] - edge <= window:
            pairs.append((edge, other[position]))
        else:
            pairs.append((edge, None))
    return pairs


def phase_errors(p0_edges, p16_edges, period):
    """Static phase error samples: P16(k) against P0(k+1), in seconds; positive when P16 is late."""
    errors = []
    for index, late_edge in enumerate(p16_edges):
        candidates = [edge for edge in p0_edges if abs(edge - late_edge) < period / 2]
        if not candidates:
            continue
        nearest = min(candidates, key=lambda edge: abs(edge - late_edge))
        errors.append((nearest, late_edge - nearest))
    if not errors:
        raise MeasureError("no P16 edge lies within half a period of a P0 edge")
    return errors


def held_run(errors, limit, release, before, period):
    """Samples of the run of reference cycles held within limit that ends at the last cycle before 'before'.

    Only samples after the release count. The first of them must lie outside the window and the
    error must then move toward zero, so a preset that starts inside the window or a loop that
    corrects the wrong way shows no lock. A reference cycle with no sample (a missing P0 or P16
    edge) or a jump of a quarter period (a slipped pairing) starts the count again."""
    samples = sorted((time, error) for time, error in errors if release <= time < before)
    if not samples:
        raise MeasureError("no phase error sample lies between the release and the end of the count")
    first = samples[0][1]
    if abs(first) <= limit:
        raise MeasureError(f"the first error after the release is {first * 1e12:.1f} ps, already inside "
                           f"the {limit * 1e12:g} ps window, so the run shows no acquisition")

    # first correction
    # A step away from zero smaller than half the window (the preset switch's charge, for one) is
    # not taken as the direction of the correction.
    moved = next((index for index, (_, error) in enumerate(samples)
                  if abs(error) <= limit or abs(error - first) > limit / 2), None)
    if moved is None:
        return []
    if (samples[moved][1] - first) * first > 0:
        raise MeasureError(f"the first correction after the release moved the error away from zero "
                           f"({first * 1e12:.1f} ps to {samples[moved][1] * 1e12:.1f} ps)")

    run = []
    previous = samples[moved - 1]
    for time, error in samples[moved:]:
        spacing = time - previous[0]
        if not 0.5 * period < spacing < 1.5 * period or abs(error - previous[1]) > period / 4:
            run = []
        run = run + [(time, error)] if abs(error) <= limit else []
        previous = (time, error)
    if before - samples[-1][0] > 1.5 * period:
        return []
    return run


def held_cycles(errors, limit, release, before, period):
    """Reference cycles held within limit before 'before', counted as held_run does."""
    return len(held_run(errors, limit, release, before, period))


def interval_errors(phase_edges, period, start, stop):
    """Worst |interval - period/16| over every single tap interval in the window, the wrap included.

    phase_edges lists the rising-edge times of P1 .. P16 in order. Each cycle k gives the intervals
    P1->P2 ... P15->P16 and the wrap P16(k) -> P1(k+1). Returns the worst single interval, the worst
    of the intervals' means over the window (for printing) and those sixteen means."""
    if len(phase_edges) != 16:
        raise MeasureError(f"expected 16 phases, got {len(phase_edges)}")
    tap = period / 16
    launches = [edge for edge in phase_edges[0] if start <= edge <= stop]
    if not launches:
        raise MeasureError("no P1 edge lies in the interval window")
    if launches[0] - start > period or stop - launches[-1] > period:
        raise MeasureError("a P1 edge is missing at an end of the interval window")

    intervals = [[] for _ in range(16)]
    for launch in launches:
        chain = [launch]
        for step, edges in enumerate(phase_edges[1:] + phase_edges[:1], start=2):
            following = [edge for edge in edges if chain[-1] < edge <= chain[-1] + 3 * tap]
            if not following:
                raise MeasureError(f"no P{step if step <= 16 else 1} edge within three taps of "
                                   f"P{step - 1} in the cycle from {launch * 1e9:.3f} ns")
            chain.append(following[0])
        for index in range(16):
            intervals[index].append(chain[index + 1] - chain[index])

    worst = max(abs(value - tap) for values in intervals for value in values)
    means = [sum(values) / len(values) for values in intervals]
    return worst, max(abs(value - tap) for value in means), means


def quantised(period_value, tap=TAP_PS * 1e-12, tolerance=6e-12):
    """True when a period is a whole number of taps within tolerance."""
    steps = period_value / tap
    return abs(steps - round(steps)) * tap <= tolerance


def glitches(edges, expected, tap=TAP_PS * 1e-12, tolerance=6e-12):
    """Periods lost, doubled or off the tap grid, against the expected settled period."""
    bad = 0
    for value in periods(edges):
        if not quantised(value, tap, tolerance) or abs(value - expected) > 1.5 * tap:
            bad += 1
    return bad


def mean(values):
    if not values:
        raise MeasureError("mean of nothing")
    return sum(values) / len(values)


def average_power(time, currents_by_rail, volts_by_rail, start, stop):
    """Mean power drawn from every rail over [start, stop], by trapezoidal integration.

    Currents are the ngspice source branch currents, negative when the source delivers."""
    if stop <= start:
        raise MeasureError("power window is empty")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError("the power window is not inside the run")
    for rail in set(currents_by_rail) | set(volts_by_rail):
        current = currents_by_rail.get(rail)
        if rail not in volts_by_rail:
            raise MeasureError(f"no voltage for rail {rail}")
        if current is None or len(current) != len(time):
            raise MeasureError(f"rail {rail} has no current vector of the run's length")
        if not any(current):
            raise MeasureError(f"rail {rail} carries no current at all, so its source was not saved")

    total = 0.0
    for rail, current in currents_by_rail.items():
        energy = 0.0
        for index in range(1, len(time)):
            left, right = max(time[index - 1], start), min(time[index], stop)
            if right <= left:
                continue
            average = 0.5 * (current[index - 1] + current[index])
            energy += -average * volts_by_rail[rail] * (right - left)
        total += energy
    if math.isnan(total):
        raise MeasureError("power is not a number")
    return total / (stop - start)


def chain_delay(tap_edges, start, stop, step_limit):
    """Mean delay from the first to the last tap of a line, following each wavefront through the taps.

    tap_edges lists the edge times of taps spaced along the line, each step shorter than step_limit,
    so a wavefront is never confused with the one a period later."""
    if len(tap_edges) < 2:
        raise MeasureError("a chain needs two taps or more")
    delays = []
    for launch in (edge for edge in tap_edges[0] if start <= edge <= stop):
        current = launch
        for edges in tap_edges[1:]:
            following = [edge for edge in edges if current < edge <= current + step_limit]
            if not following:
                break
            current = following[0]
        else:
            delays.append(current - launch)
    if not delays:
        raise MeasureError("no wavefront crossed the whole chain in the window")
    return sum(delays) / len(delays)
