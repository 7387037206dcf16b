"""Period synthesis: n = ceil((D_s + D_o) / tau) + L taps a half period."""
import math

from .params import Params


def half_taps(params: Params, d_s, d_o=None):
    """Taps in one half period for a replica path delay d_s (s) and an output delay d_o (s)."""
    x = (d_s + (params.d_o if d_o is None else d_o)) / params.tap
    n = math.ceil(x - 1e-9)
    # a sample inside the aperture of the next phase edge takes the phase after it
    if n - x < params.aperture / params.tap:
        n += 1
    return n + params.lead


class Synth:
    """Half periods of Q at one code and tile supply, each launched by the previous edge."""

    def __init__(self, params: Params, code, v_tile=None):
        self.params = params
        self.code = code
        self.v_tile = v_tile

    def d_s(self, level):
        """Replica path delay for the edge that Q's new level launches."""
        skew = self.params.skew(self.code) / 2
        base = self.params.d_s(self.code, self.v_tile)
        return base + skew if level else base - skew

    def d_o(self, level):
        """Mux and flip-flop delay of the edge that took Q to level."""
        skew = self.params.d_o_skew / 2
        return self.params.d_o + skew if level else self.params.d_o - skew

    def half_period(self, level):
        """Next half period (s) after Q went to level, a whole number of taps."""
        return half_taps(self.params, self.d_s(level), self.d_o(level)) * self.params.tap


def period(params: Params, code, v_tile=None):
    """Mean output period (s)."""
    synth = Synth(params, code, v_tile)
    return synth.half_period(1) + synth.half_period(0)
