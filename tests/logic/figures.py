"""Figures taken from the logic bench's event lists (times in ns)."""


class FigureError(ValueError):
    pass


def restore_times(lost, edges):
    """Time from each lost output edge to the next edge of Q."""
    if not lost:
        raise FigureError("no lost pulse was injected")
    times = []
    for moment in lost:
        later = [edge for edge in edges if edge > moment]
        if not later:
            raise FigureError(f"no output edge after the pulse lost at {moment:.3f} ns")
        times.append(min(later) - moment)
    return times


def pulse_widths(rises, falls):
    """High times of a clock from its rising and falling edges."""
    if not rises:
        raise FigureError("the clock never rose")
    widths = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if not after:
            break
        widths.append(min(after) - rise)
    if not widths:
        raise FigureError("the clock never fell after rising")
    return widths


def runts(rises, falls, shortest):
    """High pulses narrower than nine tenths of the shortest legal half period."""
    if shortest <= 0:
        raise FigureError(f"shortest half period {shortest} ns is not positive")
    return [width for width in pulse_widths(rises, falls) if width < 0.9 * shortest]


def periods(edges):
    """Intervals between successive rising edges."""
    if len(edges) < 2:
        raise FigureError(f"{len(edges)} edges give no period")
    return [later - earlier for earlier, later in zip(edges, edges[1:])]
