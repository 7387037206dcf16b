"""Q and its replica path as events: the lost pulse, the relaunch and the single-edge rule."""
import heapq
import math

from .period import Synth


class Output:
    """Q at one code and tile supply, on a phase grid with P0 at time zero.

    The replica's input is Q, so its edges alternate in level. pulse_gen raises tp while the replica
    output equals Q, and a Q toggle drops tp and cancels the pending edge, so of two edges in flight
    only one can go on."""

    def __init__(self, params, code, v_tile=None):
        self.params = params
        self.synth = Synth(params, code, v_tile)
        self.q = 0
        self.replica = 0
        self.run = False
        self.now = 0.0
        self.flight = []
        self.pending = None
        self.edges = []

    def start(self, time):
        self.advance(time)
        self.run = True

    def stop(self, time):
        """run low holds Q low; edges in flight still drain through the replica."""
        self.advance(time)
        self.run = False
        self.pending = None
        if self.q:
            self._toggle(time)

    def relaunch(self, time):
        """The one-shot in clock_ff gives one Q edge for the whole relaunch pulse."""
        self.advance(time)
        if self.run:
            self._toggle(time + self.params.d_o)

    def glitch(self, time):
        """Q out and back within the one-shot's width: two more edges in flight."""
        self.advance(time)
        self._toggle(time)
        self._toggle(time + self.params.relaunch_width)

    def lose(self, time):
        """Every edge in flight dies, as in a deep tile dip."""
        self.advance(time)
        self.flight = []
        self.pending = None

    def advance(self, until):
        while True:
            arrival = self.flight[0][0] if self.flight else math.inf
            fire = self.pending if self.pending is not None else math.inf
            if min(arrival, fire) > until:
                break
            if fire <= arrival:
                self.pending = None
                self._toggle(fire)
                continue
            _, level = heapq.heappop(self.flight)
            self.replica = level
            if level != self.q:
                self.pending = None
            elif self.run and self.pending is None:
                self.pending = self._grid_edge(arrival)
        self.now = max(self.now, until)

    def _grid_edge(self, arrival):
        """Q edge after a sample at arrival: the next phase to rise, L taps on, then D_o."""
        tap = self.params.tap
        index = math.floor(arrival / tap + 1e-9) + 1
        if index * tap - arrival < self.params.aperture:
            index += 1
        return (index + self.params.lead) * tap + self.synth.d_o(1 - self.q)

    def _toggle(self, time):
        self.q ^= 1
        self.pending = None
        self.edges.append((time, self.q))
        heapq.heappush(self.flight, (time + self.synth.d_s(self.q), self.q))

    def rising_edges(self):
        return [time for time, level in self.edges if level]
