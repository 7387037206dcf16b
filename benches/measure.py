"""Edge, interval, period and power measurements on simulated waveforms."""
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


def held_cycles(errors, limit, before):
    """Consecutive cycles, ending at the last one before time 'before', whose |error| <= limit."""
    count = 0
    for time, error in errors:
        if time >= before:
            break
        count = count + 1 if abs(error) <= limit else 0
    return count


def interval_errors(phase_edges, period, start, stop):
    """Worst |interval - period/16| over every tap interval, the wrap included.

    phase_edges lists the rising-edge times of P1 .. P16 in order. Each cycle k contributes
    the intervals P1->P2 ... P15->P16 and the wrap P16(k) -> P1(k+1)."""
    if len(phase_edges) != 16:
        raise MeasureError(f"expected 16 phases, got {len(phase_edges)}")
    tap = period / 16
    intervals = [[] for _ in range(16)]
    first = [edge for edge in phase_edges[0] if start <= edge <= stop]
    for launch in first:
        chain = [launch]
        for edges in phase_edges[1:]:
            later = [edge for edge in edges if chain[-1] < edge <= chain[-1] + 3 * tap]
            if not later:
                break
            chain.append(later[0])
        if len(chain) != 16:
            continue
        following = [edge for edge in phase_edges[0] if chain[-1] < edge <= chain[-1] + 3 * tap]
        for index in range(15):
            intervals[index].append(chain[index + 1] - chain[index])
        if following:
            intervals[15].append(following[0] - chain[-1])
    if any(not values for values in intervals):
        raise MeasureError("some tap interval was never seen in the window")
    means = [sum(values) / len(values) for values in intervals]
    return max(abs(mean - tap) for mean in means), means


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
    total = 0.0
    for rail, current in currents_by_rail.items():
        if rail not in volts_by_rail:
            raise MeasureError(f"no voltage for rail {rail}")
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
