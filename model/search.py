"""Replica-code search, the same steps as the RTL's calibration."""
from .params import REFERENCE_PERIOD

LOGIC_PERIOD = 8 * REFERENCE_PERIOD
WINDOW_CYCLES = 1024
PRESCALE = 4
# windows a trial may take before the search gives up on its code
TRIAL_WINDOWS = 4


def count_for_period(period, window=WINDOW_CYCLES * LOGIC_PERIOD, prescale=PRESCALE):
    """clk_pre edges in a window of the logic clock for an output period (s)."""
    return int(window // (prescale * period))


class _GiveUp(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def search(count_at, target, coarse_bits=5, fine_bits=4):
    """(code, count, ok) for the code whose clk_pre count is nearest target.

    The count falls as the code rises. Each pass keeps a bit when the count is still at or above
    the target. From that code we step up to the first code whose count is not above the target
    and keep the nearer of the two, the longer period on a tie. A count equal to the target ends
    the search at once.

    count_at(code) gives None for a window in which the watchdog relaunched the output, and the
    code is measured again. After TRIAL_WINDOWS such windows the search ends at that code with
    count 0 and ok False."""
    top = (1 << (coarse_bits + fine_bits)) - 1
    fine_mid = 1 << (fine_bits - 1)

    def measure(code):
        for _ in range(TRIAL_WINDOWS):
            count = count_at(code)
            if count is None:
                continue
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise ValueError(f"count {count!r} at code {code} is no edge count")
            return count
        raise _GiveUp(code)

    try:
        # coarse taps, fine bank at mid-range
        coarse = 0
        for bit in reversed(range(coarse_bits)):
            trial = coarse | (1 << bit)
            if measure((trial << fine_bits) | fine_mid) >= target:
                coarse = trial

        # fine bank
        fine = 0
        for bit in reversed(range(fine_bits)):
            trial = fine | (1 << bit)
            if measure((coarse << fine_bits) | trial) >= target:
                fine = trial

        code = (coarse << fine_bits) | fine
        count = measure(code)
        if count <= target or code == top:
            return code, count, count == target

        # Neighbouring codes often share a count, so walk up to the first one not above the target
        while True:
            above = measure(code + 1)
            if above > target and code + 1 < top:
                code, count = code + 1, above
                continue
            if above >= target:
                return code + 1, above, above == target
            if target - above < count - target:
                return code + 1, above, True
            return code, count, True
    except _GiveUp as stop:
        return stop.code, 0, False
