"""DLL recursion per reference cycle: e[k+1] = (1 - beta) e[k] + offset."""
from .params import Params


class Dll:
    def __init__(self, params: Params):
        self.params = params
        self.delay = params.period + params.preset_error
        self.enabled = False
        self.wrong_pairing = False

    @property
    def error(self):
        """Phase error (s): P16 after the next P0 is positive, a slow line."""
        return self.delay - self.params.period

    def preset(self):
        """Filter held at vpre and the PFD off."""
        self.delay = self.params.period + self.params.preset_error
        self.enabled = False
        self.wrong_pairing = False
        return self.error

    def force_delay(self, seconds):
        self.delay = seconds
        return self.error

    def seen_error(self):
        """Error as the PFD sees it, within its +-1 period range."""
        period = self.params.period
        if self.wrong_pairing:
            # P16(k) came before the PFD opened, so P0(k+1) pairs with P16(k+1)
            return min(self.delay, period)
        return max(-period, min(period, self.error))

    def cycle(self, enabled=True):
        """One 1 ns reference cycle; returns the phase error after it."""
        p = self.params
        if enabled and not self.enabled:
            self.wrong_pairing = self.delay < p.enable_open
        self.enabled = enabled
        if not enabled:
            self.wrong_pairing = False
            return self.error

        self.delay += -p.beta_at(self.delay) * self.seen_error() + p.pump_offset
        self.delay = min(max(self.delay, p.clamp_min), p.clamp_max)
        return self.error

    @property
    def slow(self):
        return self.error > 2 * self.params.tap

    @property
    def fast(self):
        return self.error < -2 * self.params.tap
