"""Replica-code search, the same steps as the RTL's calibration."""
from .params import REFERENCE_PERIOD

LOGIC_PERIOD = 8 * REFERENCE_PERIOD
WINDOW_CYCLES = 1024
PRESCALE = 4


def count_for_period(period, window=WINDOW_CYCLES * LOGIC_PERIOD, prescale=PRESCALE):
    """clk_pre edges in a window of the logic clock for an output period (s)."""
    return int(window // (prescale * period))


def search(count_at, target, coarse_bits=5, fine_bits=4):
    """(code, count, ok) for the code whose clk_pre count is nearest target.

    The count falls as the code rises. Each pass keeps a bit when the count is still at or above
    the target, so the search ends at the longest period that is not longer than the target's."""
    top = (1 << (coarse_bits + fine_bits)) - 1
    fine_mid = 1 << (fine_bits - 1)

    # coarse taps, fine bank at mid-range
    coarse = 0
    for bit in reversed(range(coarse_bits)):
        trial = coarse | (1 << bit)
        if count_at((trial << fine_bits) | fine_mid) >= target:
            coarse = trial

    # fine bank
    fine = 0
    for bit in reversed(range(fine_bits)):
        trial = fine | (1 << bit)
        if count_at((coarse << fine_bits) | trial) >= target:
            fine = trial

    code = (coarse << fine_bits) | fine
    count = count_at(code)
    if count < target:
        return code, count, False
    if code == top:
        return code, count, count == target

    # nearest of the two codes around the target
    above = count_at(code + 1)
    if target - above < count - target:
        return code + 1, above, True
    return code, count, True
