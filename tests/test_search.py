import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import params, period, search  # noqa: E402


def model_counts(v_tile):
    model = params.typical()
    return [search.count_for_period(period.period(model, code, v_tile)) for code in range(params.TOP_CODE + 1)]


def asked(counts):
    """count_at over a table that also lists the codes it was asked for."""
    codes = []

    def count_at(code):
        codes.append(code)
        return counts[code]
    return count_at, codes


# nearest code against brute force

@pytest.mark.parametrize("v_tile", [1.2, 0.9])
def test_every_target_ends_at_a_best_code(v_tile):
    counts = model_counts(v_tile)
    misses = []
    for target in range(min(counts), max(counts) + 1):
        code, count, ok = search.search(lambda trial: counts[trial], target)
        best = min(abs(target - value) for value in counts)
        assert ok and count == counts[code]
        if abs(target - count) != best:
            misses.append((target, code, count))
    assert not misses, f"{len(misses)} searches miss the best code, first {misses[:3]}"


def test_off_grid_target_walks_past_a_shared_count():
    counts = model_counts(1.2)
    # codes 376 to 391 all count 381, code 392 counts 372
    assert counts[383] == counts[384] == counts[391] == 381 and counts[392] == 372
    count_at, codes = asked(counts)
    assert search.search(count_at, 373) == (392, 372, True)
    assert codes[-10:] == list(range(383, 393))

    count_at, codes = asked(counts)
    assert search.search(count_at, 380) == (391, 381, True)


def second_look_higher(counts):
    """count_at whose second and later looks at a code count one edge more, as a window's phase allows."""
    seen = set()
    codes = []

    def count_at(code):
        codes.append(code)
        extra = code in seen
        seen.add(code)
        return counts[code] + extra
    return count_at, codes


def test_walk_stops_on_an_exact_count():
    counts = model_counts(1.2)
    count_at, codes = second_look_higher(counts)
    # code 392 counts 372 in the coarse pass and 373 in the walk
    assert search.search(count_at, 373) == (392, 373, True)
    assert codes[1] == codes[-1] == 392 and codes.count(392) == 2


def test_tie_keeps_the_longer_period():
    counts = [2000 - 4 * code for code in range(512)]
    assert search.search(lambda code: counts[code], counts[300] - 2) == (300, counts[300], True)
    assert search.search(lambda code: counts[code], counts[300] - 3) == (301, counts[301], True)
    assert search.search(lambda code: counts[code], counts[300] - 1) == (300, counts[300], True)


def test_walk_that_reaches_the_top_code():
    # After the ten looks of the binary search every code counts one above the target, as if the
    # output had drifted, so the walk runs to the top code and fails there.
    counts = model_counts(1.2)
    looks = []

    def count_at(code):
        looks.append(code)
        return counts[code] if len(looks) <= 10 else 374
    assert search.search(count_at, 373) == (params.TOP_CODE, 374, False)
    assert looks[10:] == list(range(384, params.TOP_CODE + 1))


# windows spoiled by a watchdog relaunch

def spoiled(counts, code, times):
    """count_at that gives None for the first `times` windows at code."""
    left = {"n": times}
    codes = []

    def count_at(trial):
        codes.append(trial)
        if trial == code and left["n"]:
            left["n"] -= 1
            return None
        return counts[trial]
    return count_at, codes


def test_spoiled_window_is_measured_again():
    counts = model_counts(1.2)
    clean = search.search(lambda code: counts[code], 512)
    # code 264 is the first trial
    count_at, codes = spoiled(counts, 264, search.TRIAL_WINDOWS - 1)
    assert search.search(count_at, 512) == clean
    assert codes[:search.TRIAL_WINDOWS + 1] == [264] * search.TRIAL_WINDOWS + [136]


def test_search_gives_up_on_a_code_that_keeps_failing():
    counts = model_counts(1.2)
    count_at, codes = spoiled(counts, 264, search.TRIAL_WINDOWS)
    assert search.search(count_at, 512) == (264, 0, False)
    assert codes == [264] * search.TRIAL_WINDOWS


def test_garbled_count_fails():
    for bad in (-1, 3.5, "512", True):
        with pytest.raises(ValueError):
            search.search(lambda code: bad, 512)
    with pytest.raises(KeyError):
        search.search(lambda code: {}[code], 512)
