"""Deck pieces shared by the line, ctrl and loop benches."""

PHASES = [f"p{k}c" for k in range(1, 17)]
CODE_BITS = 9
TOP_CODE = (1 << CODE_BITS) - 1
REFERENCE_PERIOD = 1e-9
EDGE = 30e-12


def supplies(vtile_source="{vtile}"):
    return "\n".join([
        "vdda vdda 0 {vdd}",
        "vddl vddl 0 {vlogic}",
        f"vtile vtile 0 {vtile_source}",
        "vbench vbench 0 {vlogic}",
        "vrst rst_b 0 pwl(0 0 1n 0 1.03n {vlogic})",
    ])


def clock_pwl(period, stop, delay=0.0, steps=(), duty=0.5):
    """PWL points of a 0..1 clock; steps lists (time, extra delay) for phase steps."""
    points = []
    edge = 0
    while True:
        start = delay + edge * period
        shift = sum(extra for when, extra in steps if start >= when)
        rise = start + shift
        if rise > stop:
            break
        fall = rise + duty * period
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
        edge += 1
    return points


def pwl_source(name, node, points, scale="{vlogic}"):
    if not points or points[0][0] > 0:
        points = [(0.0, 0)] + list(points)
    body = " ".join(f"{time * 1e12:.3f}p {'0' if level == 0 else scale}" for time, level in points)
    return f"{name} {node} 0 pwl({body})"


def driven_clock(name, node, points, stages=2, rail="vbench"):
    """A clock through 200 Ohm into kit inverters, so the block sees real edges and impedance."""
    lines = [pwl_source(f"v{name}", f"{name}_src", points), f"r{name} {name}_src {name}_drive 200"]
    previous = f"{name}_drive"
    for stage in range(stages):
        output = node if stage == stages - 1 else f"{name}_s{stage}"
        lines.append(f"x{name}_inv{stage} {output} {previous} {rail} 0 sg13g2_inv_2")
        previous = output
    return "\n".join(lines)


def phase_sources(stop, offset=0.0, duty=0.5):
    """P1 .. P16 at 1 GHz, 62.5 ps apart, through kit inverters as the converters would drive them."""
    tap = REFERENCE_PERIOD / 16
    return "\n".join(driven_clock(f"ph{k}", f"p{k}c", clock_pwl(REFERENCE_PERIOD, stop, 0.5e-9 + offset + k * tap,
                                                                  duty=duty))
                     for k in range(1, 17))


# the logic's code register after reset (RESET_CODE in rtl/clockgen_logic.sv)
RESET_CODE = 0x108


def code_sources(code, written=None):
    """Code bits held at code, or at the reset code until a register write at time written (s)."""
    if written is None:
        return "\n".join(f"vcode{bit} code{bit} 0 {{vlogic * {(code >> bit) & 1}}}" for bit in range(CODE_BITS))
    lines = []
    for bit in range(CODE_BITS):
        start, end = (RESET_CODE >> bit) & 1, (code >> bit) & 1
        lines.append(pwl_source(f"vcode{bit}", f"code{bit}", [(0.0, start), (written, start), (written + EDGE, end)])
                     if start != end else f"vcode{bit} code{bit} 0 {{vlogic * {start}}}")
    return "\n".join(lines)


def flopped_control(name, node, clock, points):
    """A control level from a bench source through a kit flop clocked by the logic clock."""
    return "\n".join([
        pwl_source(f"v{name}", f"{name}_d", points),
        f"x{name}_ff {node} {name}_qn {clock} {name}_d rst_b vbench 0 sg13g2_dfrbp_1",
    ])


def level_points(changes):
    """PWL points for a 0/1 level that changes at the given (time, level) pairs."""
    points = [(0.0, changes[0][1] if changes and changes[0][0] == 0 else 0)]
    for time, level in changes:
        if time == 0:
            continue
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def save_and_write(name, vectors, step="5p", stop="20n", maxstep="10p", uic=False):
    # KLU and a 10 ps step limit run the full line about twice as fast as Sparse at 4 ps;
    # the line's delay moved by 0.7 ps in 1 ns between the two.
    return "\n".join([
        ".options klu method=trap reltol=2e-3 trtol=10 abstol=1e-10 vntol=1e-5",
        ".control",
        f"save {' '.join(vectors)}",
        f"tran {step} {stop} 0 {maxstep}{' uic' if uic else ''}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
    ])
