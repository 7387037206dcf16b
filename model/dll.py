"""DLL recursion per reference cycle: e[k+1] = (1 - beta) e[k] + offset.

With a measured line step response h, a correction made in cycle j reaches the line as
h[k - j] of itself in cycle k, so e[k+1] = e_0 + sum_j (-beta e[j] + offset) h[k - j], and h is 1
past its last measured cycle."""
from .params import Params


class Dll:
    def __init__(self, params: Params):
        self.params = params
        self.delay = params.period + params.preset_error
        self.enabled = False
        self.wrong_pairing = False
        # corrections still moving the line: [size (s), cycles since made]
        self.moving = []
        self.settled_delay = self.delay

    @property
    def error(self):
        """Phase error (s): P16 after the next P0 is positive, a slow line."""
        return self.delay - self.params.period

    def preset(self):
        """Filter held at vpre and the PFD off."""
        self.force_delay(self.params.period + self.params.preset_error)
        self.enabled = False
        self.wrong_pairing = False
        return self.error

    def force_delay(self, seconds):
        self.delay = seconds
        self.settled_delay = seconds
        self.moving = []
        return self.error

    def correct(self, step):
        """Moves the line by step (s), at once or along the measured step response."""
        p = self.params
        response = p.line_response
        if not response:
            self.delay = min(max(self.delay + step, p.clamp_min), p.clamp_max)
            return
        self.moving.append([step, 0])
        for change in self.moving:
            change[1] += 1
        done = [change for change in self.moving if change[1] > len(response)]
        self.settled_delay += sum(size for size, _ in done)
        self.moving = [change for change in self.moving if change[1] <= len(response)]
        delay = self.settled_delay + sum(size * response[age - 1] for size, age in self.moving)
        if not p.clamp_min <= delay <= p.clamp_max:
            self.force_delay(min(max(delay, p.clamp_min), p.clamp_max))
        else:
            self.delay = delay

    def seen_error(self, shift=0.0):
        """Error as the PFD sees it, within its +-1 period range, with the next reference edge late by shift."""
        period = self.params.period
        if self.wrong_pairing:
            # P16(k) came before the PFD opened, so P0(k+1) pairs with P16(k+1)
            return min(self.delay, period)
        return max(-period, min(period, self.error - shift))

    def cycle(self, enabled=True, shift=0.0):
        """One 1 ns reference cycle; returns the phase error after it.

        A reference phase step of shift (s) lengthens this cycle's reference interval, so the PFD
        sees the error less shift once; the step is then part of every later edge."""
        p = self.params
        if enabled and not self.enabled:
            self.wrong_pairing = self.delay < p.enable_open
        self.enabled = enabled
        if not enabled:
            self.wrong_pairing = False
            return self.error

        self.correct(-p.beta_at(self.delay) * self.seen_error(shift) + p.pump_offset)
        return self.error

    @property
    def slow(self):
        return self.error > 2 * self.params.tap

    @property
    def fast(self):
        return self.error < -2 * self.params.tap


def response(params: Params, first_error, cycles, steps=None):
    """Errors the PFD sees, cycle by cycle, from first_error with the PFD running; steps maps a cycle's
    index to a reference phase step (s) taken in that cycle."""
    steps = steps or {}
    dll = Dll(params)
    dll.enabled = True
    dll.force_delay(params.period + first_error)
    seen = []
    for index in range(cycles):
        shift = steps.get(index, 0.0)
        seen.append(dll.seen_error(shift))
        dll.cycle(True, shift)
    return seen
