"""Model parameters, at typical or fitted to the block benches at one corner."""
import bisect
import cmath
import dataclasses
import math

import numpy

TAP = 62.5e-12
REFERENCE_PERIOD = 1e-9
COARSE_BITS = 5
FINE_BITS = 4
TOP_CODE = (1 << (COARSE_BITS + FINE_BITS)) - 1


def split(code, fine_bits=FINE_BITS):
    """(coarse, fine) of a replica code: code[3:0] is the load bank, code[8:4] the taps."""
    return code >> fine_bits, code & ((1 << fine_bits) - 1)


def interpolate(points, x):
    """Piecewise-linear value of sorted (x, y) points, held flat past either end."""
    xs = [point[0] for point in points]
    if x <= xs[0]:
        return points[0][1]
    if x >= xs[-1]:
        return points[-1][1]
    index = bisect.bisect_right(xs, x)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def linear_replica(base, coarse_step, fine_step):
    """D_s at 1.2 V for every code, from a delay at code 0 and two steps."""
    return tuple(base + split(code)[0] * coarse_step + split(code)[1] * fine_step
                 for code in range(TOP_CODE + 1))


@dataclasses.dataclass(frozen=True)
class Params:
    # grid
    tap: float = TAP
    f_ref: float = 1 / REFERENCE_PERIOD
    lead: int = 6

    # DLL loop: beta at the settled control, and what it is made of
    beta: float = 0.118
    k_line: float = 0.0
    icp: float = 0.0
    c_f: float = 0.0
    vctl_lock: float = 0.0
    # line delay (s) against vctl (V); sets how beta moves with the control
    line: tuple = ()
    pump_offset: float = 0.0
    # line delay after a control step, as a fraction of the step's settled change, one value a
    # reference cycle; empty for a line that follows at once
    line_response: tuple = ()
    preset_error: float = -0.1e-9
    clamp_min: float = 0.55e-9
    clamp_max: float = 1.45e-9
    enable_open: float = 0.35e-9

    # period synthesis
    d_o: float = 0.2e-9
    # D_o after Q rises less D_o after Q falls (s)
    d_o_skew: float = 0.0
    # D_s (replica, level shifter, pulse generator) at 1.2 V, indexed by code
    replica: tuple = ()
    # rising edge of the replica output minus falling edge (s), one value or one a code
    replica_skew: object = 0.0
    # alpha-power law for the tile supply, delay ~ v / (v - v_th)**alpha, not fitted by the bench
    v_nominal: float = 1.2
    v_th: float = 0.4
    alpha: float = 1.3
    # The samplers decide 20 to 30 ps after tp rises, so a phase edge due within this time after
    # the sample already counts as risen and the half period takes one tap more.
    aperture: float = 25e-12
    relaunch_width: float = 125e-12

    @property
    def period(self):
        return 1 / self.f_ref

    def d_s(self, code, v_tile=None):
        """Replica path delay (s) at a code and tile supply."""
        if not 0 <= code < len(self.replica):
            raise ValueError(f"code {code} outside the replica table")
        delay = self.replica[code]
        if v_tile is None or v_tile == self.v_nominal:
            return delay
        if v_tile <= self.v_th:
            raise ValueError(f"tile supply {v_tile} V is below the threshold")
        law = lambda v: v / (v - self.v_th) ** self.alpha
        return delay * law(v_tile) / law(self.v_nominal)

    def skew(self, code):
        if isinstance(self.replica_skew, (tuple, list)):
            return self.replica_skew[code]
        return self.replica_skew

    def slope(self, delay):
        """-d(delay)/d(vctl) (s/V) of the line at a delay, from the measured curve."""
        if len(self.line) < 2:
            return self.k_line
        points = sorted((d, v) for v, d in self.line)
        index = min(max(bisect.bisect_left([p[0] for p in points], delay), 1), len(points) - 1)
        (d0, v0), (d1, v1) = points[index - 1], points[index]
        return -(d1 - d0) / (v1 - v0) if v1 != v0 else self.k_line

    def beta_at(self, delay):
        """beta(vctl) = K_line(vctl) * Icp / C_F, scaled to beta at the settled control."""
        if len(self.line) < 2 or not self.k_line:
            return self.beta
        return self.beta * self.slope(delay) / self.slope(self.period)

    def bandwidth(self):
        return closed_loop(self.beta, self.line_response, self.f_ref)[0]


def first_order_bandwidth(beta, f_ref=1 / REFERENCE_PERIOD):
    """-ln(1 - beta) f_ref / 2 pi (Hz), the bandwidth of e[k+1] = (1 - beta) e[k]."""
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} gives no stable first-order loop")
    return -math.log(1 - beta) * f_ref / (2 * math.pi)


def line_impulse(line_response):
    """Line delay per cycle after a unit correction pulse, from the step response; ends where the step settles."""
    steps = list(line_response) + [1.0]
    return [steps[0]] + [later - earlier for earlier, later in zip(steps, steps[1:])]


def transfer(beta, line_response, omega):
    """H(e^jw) from a change of the reference period to the line's delay.

    The PFD sees the line less the reference, the pump makes -beta times that, and the filter
    holds it, so the line's delay moves by z^-1 G(z) / (1 - z^-1) of each correction, where G is
    the line's impulse response."""
    back = cmath.exp(-1j * omega)  # z^-1
    line = sum(value * back ** index for index, value in enumerate(line_impulse(line_response)))
    loop = beta * back * line / (1 - back)
    return loop / (1 + loop)


def closed_loop(beta, line_response=(), f_ref=1 / REFERENCE_PERIOD, points=4000):
    """(-3 dB frequency (Hz), peaking (dB)) of the closed loop with the line's step response.

    The -3 dB point is the lowest frequency at which |H| falls below 1/sqrt(2), found on a grid
    up to the Nyquist frequency and refined by bisection."""
    if not 0 < beta < 2:
        raise ValueError(f"beta {beta} is outside the loop's range")
    impulse = line_impulse(line_response)
    # characteristic polynomial z^(n+1) - z^n + beta * sum g[m] z^(n-m)
    coefficients = [1.0, -1.0 + beta * impulse[0]] + [beta * value for value in impulse[1:]]
    poles = numpy.roots(coefficients)
    if max(abs(pole) for pole in poles) >= 1:
        raise ValueError(f"beta {beta} with this line response gives an unstable loop")

    limit = 1 / math.sqrt(2)
    grid = [math.pi * index / points for index in range(1, points + 1)]
    gains = [abs(transfer(beta, line_response, omega)) for omega in grid]
    peak = max(gains + [1.0])
    below = next((index for index, gain in enumerate(gains) if gain < limit), None)
    if below is None:
        raise ValueError(f"beta {beta}: |H| stays above -3 dB up to the Nyquist frequency")
    low, high = (grid[below - 1] if below else 0.0), grid[below]
    for _ in range(50):
        middle = (low + high) / 2
        if abs(transfer(beta, line_response, middle)) < limit:
            high = middle
        else:
            low = middle
    return (low + high) / 2 * f_ref / (2 * math.pi), 20 * math.log10(peak)


def typical():
    """Typical corner, from the plan's budgets and the block figures of the design notes."""
    # K_line = T * Gm / I_tail with Gm = 268 uA/V at I_tail = 154 uA
    k_line = REFERENCE_PERIOD * 268e-6 / 154e-6
    icp = 113e-6
    c_f = 1.68e-12
    return Params(
        beta=k_line * icp / c_f,
        k_line=k_line,
        icp=icp,
        c_f=c_f,
        vctl_lock=0.6,
        replica=linear_replica(0.55e-9, 62e-12, 6.2e-12),
    )
