import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import jitter as bench  # noqa: E402
import measure  # noqa: E402
from model import jitter  # noqa: E402

T = jitter.PERIOD


# period variance

def test_flat_spectrum_gives_twice_its_band():
    # 4 sin^2(pi f T) averages 2 over whole multiples of 1/T
    band = 40 / T
    assert jitter.period_variance([0.0, band], [3e-30, 3e-30]) == pytest.approx(2 * band * 3e-30, rel=1e-9)


def test_slow_noise_cancels_between_the_two_edges():
    band = 0.01 / T
    slow = jitter.period_variance([0.0, band], [1.0, 1.0])
    assert slow == pytest.approx(4 * math.pi ** 2 * T ** 2 * band ** 3 / 3, rel=1e-3)
    assert slow < 1e-3 * 2 * band


def test_known_sensitivity_and_noise_give_a_known_sigma():
    # h = 2 ps/fC over two 1 ps kicks, under 1 pA/rtHz from 0 to 10 GHz (40 periods)
    band = 40 / T
    frequency = [index * band / 400 for index in range(401)]
    variance = jitter.node_variance([2e3, 2e3], [0.0, 1e-12], frequency, [1e-12] * len(frequency))
    expected = 1e-12 * 2e3 * 2e-12 * math.sqrt(band)
    assert jitter.pass_sigma(variance) == pytest.approx(expected, rel=1e-3)


def test_transfer_power_matches_the_sensitivity_and_falls_off():
    # Parseval: the one-sided power of H is half the integral of h^2, however unevenly sampled
    times = [-300e-12, -200e-12, -60e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12]
    sensitivity = [0.2e3, 0.5e3, 1.5e3, 3e3, 4e3, 2e3, 0.5e3, 0.1e3]
    step = 0.5e9
    power = sum(jitter.transfer(sensitivity, times, (index + 0.5) * step) * step for index in range(4000))
    half = sum(h * h * w for h, w in zip(sensitivity, jitter.sample_weights(times))) / 2
    assert power == pytest.approx(half, rel=0.02)
    assert jitter.transfer(sensitivity, times, 0.0) == pytest.approx(
        sum(h * w for h, w in zip(sensitivity, jitter.sample_weights(times))) ** 2)
    assert jitter.transfer(sensitivity, times, 500e9) < 1e-3 * jitter.transfer(sensitivity, times, 0.0)


def test_first_sample_held_back_adds_its_tail():
    frequency = [index * 1e8 for index in range(401)]
    times = [-20e-12, 0.0, 20e-12]
    short = jitter.node_variance([1e3, 3e3, 0.0], times, frequency, [1e-12] * 401)
    held = jitter.node_variance([1e3, 3e3, 0.0], times, frequency, [1e-12] * 401, start=-130e-12)
    # white noise: the variance grows with h^2 times the added 100 ps
    assert held - short == pytest.approx(1e-24 * 1e6 * 100e-12, rel=0.05)
    with pytest.raises(ValueError):
        jitter.sample_bounds(times, start=0.0)


def test_samples_stand_for_the_time_around_them():
    assert jitter.sample_weights([0.0, 1.0, 3.0, 4.0]) == pytest.approx([1.0, 1.5, 1.5, 1.0])
    assert jitter.sample_weights([0.0, 1.0, 3.0, 4.0], start=-2.0) == pytest.approx([2.5, 1.5, 1.5, 1.0])
    with pytest.raises(ValueError):
        jitter.sample_weights([0.0])
    with pytest.raises(ValueError):
        jitter.sample_weights([0.0, 2.0, 1.0])


def test_doubling_density_or_sensitivity_doubles_the_sigma():
    frequency = [index * 1e8 for index in range(1, 200)]
    density = [1e-12 * (1 + 1e7 / point) for point in frequency]
    sensitivity = [1e3, 3e3, 2e3, 0.5e3]
    times = [-30e-12, -10e-12, -5e-12, 5e-12]
    base = jitter.pass_sigma(jitter.node_variance(sensitivity, times, frequency, density))
    louder = jitter.pass_sigma(jitter.node_variance(sensitivity, times, frequency, [2 * value for value in density]))
    steeper = jitter.pass_sigma(jitter.node_variance([2 * value for value in sensitivity], times, frequency, density))
    assert louder == pytest.approx(2 * base, rel=1e-9)
    assert steeper == pytest.approx(2 * base, rel=1e-9)


def test_source_counted_twice_adds_in_power():
    once = jitter.period_jitter({"cell": 1e-12, "mux": 0.5e-12})
    twice = jitter.period_jitter({"cell": 1e-12, "mux": 0.5e-12}, {"cell": 2})
    assert twice == pytest.approx(math.sqrt(2 * (2 * 1e-24 + 0.25e-24)), rel=1e-9)
    assert once == pytest.approx(math.sqrt(2 * 1.25e-24), rel=1e-9)


def test_common_tap_noise_adds_in_amplitude_when_slow():
    assert jitter.tap_sum(1e3) == pytest.approx(17 ** 2, rel=1e-6)
    assert jitter.tap_sum(1e3, taps=4) == pytest.approx(16, rel=1e-6)
    # a change with a period of 17 taps averages out along the path
    assert jitter.tap_sum(1 / (17 * 62.5e-12)) == pytest.approx(0.0, abs=1e-9)
    assert 0 < jitter.tap_sum(0.5 / (17 * 62.5e-12)) < 17 ** 2


def test_period_variance_rejects_a_bad_spectrum():
    with pytest.raises(ValueError):
        jitter.period_variance([1e9], [1e-30])
    with pytest.raises(ValueError):
        jitter.period_variance([1e9, 1e8], [1e-30, 1e-30])
    with pytest.raises(ValueError):
        jitter.period_variance([1e8, 1e9], [1e-30, float("nan")])
    with pytest.raises(ValueError):
        jitter.node_variance([1e3], [0.0, 1e-12], [1e8, 1e9], [1e-12, 1e-12])


# kick shifts

def edges_with_shifts(period, phase, shifts, cycles, skip=None):
    return [phase + cycle * period + shifts.get(cycle, 0.0) for cycle in range(cycles) if cycle != skip]


def test_shifts_from_known_kicks():
    kicked, unkicked = bench.schedule(10, lead=2, group=4)
    assert kicked[:3] == [3, 4, 5] and unkicked[:2] == [2, 6] and unkicked[-1] > kicked[-1]
    shifts = {cycle: (-1) ** cycle * (cycle + 1) * 1e-13 for cycle in kicked}
    times = edges_with_shifts(1e-9, 0.3e-9, shifts, unkicked[-1] + 1)
    found = bench.kick_shifts(bench.cycle_edges(times, 0.3e-9, 1e-9), 1e-9, kicked, unkicked)
    for cycle in kicked:
        assert found[cycle] == pytest.approx(shifts[cycle], abs=1e-18)


def test_shifts_follow_a_drift_between_unkicked_cycles():
    kicked, unkicked = bench.schedule(4, lead=0, group=6)
    drift = 2e-14
    times = [0.3e-9 + cycle * (1e-9 + drift) + (1e-12 if cycle == 3 else 0.0) for cycle in range(unkicked[-1] + 1)]
    found = bench.kick_shifts(bench.cycle_edges(times, 0.3e-9, 1e-9), 1e-9, kicked, unkicked)
    assert found[3] == pytest.approx(1e-12, abs=1e-18)
    assert found[2] == pytest.approx(0.0, abs=1e-18)


def test_missing_edge_fails():
    kicked, unkicked = bench.schedule(6, lead=2, group=4)
    times = edges_with_shifts(1e-9, 0.3e-9, {}, unkicked[-1] + 1, skip=kicked[2])
    with pytest.raises(measure.MeasureError):
        bench.kick_shifts(bench.cycle_edges(times, 0.3e-9, 1e-9), 1e-9, kicked, unkicked)


def test_edges_half_a_cycle_off_are_not_taken():
    # ck rises every 1 ns but only every other edge starts a rising Q
    times = [0.3e-9 + index * 1e-9 for index in range(8)]
    found = bench.cycle_edges(times, 0.3e-9, 2e-9)
    assert sorted(found) == [0, 1, 2, 3]
    with pytest.raises(measure.MeasureError):
        bench.cycle_edges([0.3e-9, 0.31e-9], 0.3e-9, 1e-9)


def test_kick_offsets_crowd_the_edge():
    offsets = bench.kick_offsets(30e-12, 9)
    assert offsets[0] == pytest.approx(-120e-12) and offsets[-1] == pytest.approx(45e-12)
    assert offsets[3] == pytest.approx(-36e-12)
    assert all(later > earlier for earlier, later in zip(offsets, offsets[1:]))


def test_shares_split_the_kicked_cycles():
    cycles = [3, 4, 5, 7, 8, 9]
    assert bench.node_cycles(cycles, (0, 3)) == [3, 7]
    assert bench.node_cycles(cycles, (2, 3)) == [5, 9]


# sensitivity checks

def test_peak_sensitivity_is_the_largest_in_either_order():
    spectra = {"a": ([1e8, 1e9, 2e9, 1e10], [1e-12] * 4)}
    for sensitivity in ([1e3, -3e3], [-3e3, 1e3]):
        rows = bench.source_rows({"a": {"sensitivity": sensitivity, "times": [0.0, 5e-12], "start": None}}, spectra)
        assert rows["a"]["peak"] == pytest.approx(-3.0)


def test_kick_that_moves_nothing_fails():
    with pytest.raises(measure.MeasureError):
        bench.check_sensitivity("dead", {"sensitivity": [1.0, 2.0, 1.0], "width": 30e-12}, 1e-15)


def test_open_late_end_fails_and_an_open_early_end_is_reported():
    closed = {"sensitivity": [0.1e3, 2e3, 0.2e3], "width": 30e-12}
    assert bench.check_sensitivity("closed", closed, 1e-15) == pytest.approx(0.05)
    early = {"sensitivity": [1.5e3, 2e3, 0.1e3], "width": 30e-12}
    assert bench.check_sensitivity("early", early, 1e-15) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        bench.check_sensitivity("open", {"sensitivity": [0.1e3, 2e3, 1.5e3], "width": 30e-12}, 1e-15)
    with pytest.raises(measure.MeasureError):
        bench.check_sensitivity("large", {"sensitivity": [0.1e3, 2e4, 0.2e3], "width": 30e-12}, 1e-15)


# noise spectra

class Folder:
    def __init__(self, path, write=None):
        self.folder = path
        self.write = write

    def run(self, name, body):
        if self.write:
            self.write(self.folder)
        return ""


def one_node_deck():
    node = bench.Kicked("cell", "p2p", "p2", "p4", "p1", 1e-15, ("p2p", "p2n"))
    return bench.KickDeck("line", 1e-9, 6, lambda noise: "", {}, ("p2", 0.0), [node], ["p2p", "p2n"])


def test_missing_spectrum_fails(tmp_path):
    deck = one_node_deck()
    results = {"cell": {"held": {"p2p": 1.6, "p2n": 1.6}}}
    with pytest.raises(measure.MeasureError):
        bench.node_noise(Folder(tmp_path), deck, results)

    def garbled(folder):
        (folder / "line_noise0.txt").write_text("frequency inoise_spectrum\n1e9 1e-12\n")
    with pytest.raises(measure.MeasureError):
        bench.node_noise(Folder(tmp_path, garbled), deck, results)

    def good(folder):
        (folder / "line_noise0.txt").write_text("frequency onoise_spectrum\n1e8 2e-12\n1e9 1e-12\n")
    frequency, density = bench.node_noise(Folder(tmp_path, good), deck, results)["cell"]
    assert frequency == [1e8, 1e9] and density == [2e-12, 1e-12]


def test_noise_deck_holds_both_sides_and_reads_their_difference():
    deck = one_node_deck()
    text = bench.noise_deck(deck, {"cell": {"held": {"p2p": 1.61, "p2n": 1.59}}})
    assert "vhold0 p2p 0 dc 0" in text and "vhold1 p2n 0 dc 0" in text
    assert "alter vhold0 dc=1.610000" in text and "alter vhold1 dc=1.590000" in text
    assert "hread0b read0 half0 vhold1 -1" in text


def test_device_groups_sum_totals_only():
    vectors = {
        "frequency": [1e6, 1e9],
        "onoise_spectrum": [math.sqrt(6e-18), math.sqrt(3e-18)],
        "onoise_n.xvtoi.xmin.nsg13_lv_nmos": [math.sqrt(4e-18), math.sqrt(2e-18)],
        "onoise_n.xvtoi.xmin.nsg13_lv_nmos_flicker": [math.sqrt(3e-18), math.sqrt(0.5e-18)],
        "onoise_q.xline.xswing.xqrep.qnpn13g2": [1e-9, math.sqrt(0.5e-18)],
        "onoise_n.xline.xc1.xload1.nsg13_hv_pmos": [1e-9, math.sqrt(0.5e-18)],
    }
    groups = bench.device_groups(vectors, {"V-to-I": ["xvtoi"], "swing replica": ["xline.xswing"]})
    assert groups["V-to-I"] == pytest.approx([4e-18, 2e-18])
    assert groups["swing replica"] == pytest.approx([1e-18, 0.5e-18])
    assert groups["other"] == pytest.approx([1e-18, 0.5e-18])
    vectors["onoise_spectrum"] = [math.sqrt(12e-18), math.sqrt(3e-18)]
    with pytest.raises(measure.MeasureError):
        bench.device_groups(vectors, {"V-to-I": ["xvtoi"]})


def test_flicker_is_held_at_its_edge_level():
    frequency = [1e5, 1e6, 1e7, 1e8]
    assert bench.without_flicker(frequency, [9.0, 5.0, 2.0, 1.0]) == [2.0, 2.0, 2.0, 1.0]
    with pytest.raises(measure.MeasureError):
        bench.without_flicker([1e5, 1e6], [9.0, 5.0])


# bias ramps

def bias_step_waves(tail, load, period=1e-9, cycles=26, quasi=True):
    """s1 and s2 as differential ramps; each cycle's tap delay follows that cycle's vtail2 and vpl2."""
    step = 1e-12
    time, s1p, s2p, vtail, vpl = [], [], [], [], []
    for cycle in range(cycles):
        level_tail = 1.0 + (0.01 if 7 <= cycle < 13 else 0.0) + 0.002 * (cycle % 3)
        level_load = 0.8 + (0.02 if 15 <= cycle < 21 else 0.0) - 0.004 * (cycle % 2)
        delay = 62.5e-12 + tail * (level_tail - 1.0) + load * (level_load - 0.8)
        if not quasi:
            delay += 0.5e-12 * math.sin(cycle * 1.7)
        first = cycle * period + 0.3e-9
        for index in range(int(period / step)):
            moment = cycle * period + index * step
            time.append(moment)
            s1p.append(max(-0.3, min(0.3, (moment - first) * 0.3 / 20e-12)))
            s2p.append(max(-0.3, min(0.3, (moment - first - delay) * 0.3 / 20e-12)))
            vtail.append(level_tail)
            vpl.append(level_load)
    zero = [0.0] * len(time)
    return {"time": time, "v(s1p)": s1p, "v(s1n)": zero, "v(s2p)": s2p, "v(s2n)": zero,
            "v(vtail2)": vtail, "v(vpl2)": vpl}


def test_tap_sensitivity_from_known_slopes():
    tail, load = bench.tap_sensitivity(bias_step_waves(-400e-12, 900e-12), 1e-9)
    assert tail == pytest.approx(-400e-12, rel=0.02)
    assert load == pytest.approx(900e-12, rel=0.02)
    tail, load = bench.tap_sensitivity(bias_step_waves(900e-12, -400e-12), 1e-9)
    assert tail == pytest.approx(900e-12, rel=0.02)
    assert load == pytest.approx(-400e-12, rel=0.02)


def test_tap_delay_that_does_not_follow_the_bias_fails():
    with pytest.raises(measure.MeasureError):
        bench.tap_sensitivity(bias_step_waves(-10e-12, 20e-12, quasi=False), 1e-9)
    with pytest.raises(measure.MeasureError):
        bench.tap_sensitivity(bias_step_waves(0.0, 0.0), 1e-9)


def test_bias_noise_run_that_fails_stops_the_bench(tmp_path):
    import spice
    decks = []

    class Lost:
        folder = tmp_path
        vdd = 1.8

        def run(self, name, body):
            decks.append(body)
            raise spice.SimulationError(f"{name}: the operating point could not be simulated")
    state = {"vtail": 1.0, "vpl": 0.78}
    with pytest.raises(spice.SimulationError):
        bench.bias_noise(Lost(), 0.6, state, 0.7, (0.17e-9, 0.25e-9), 1.2)
    assert len(decks) == 1 and ".options rshunt=1e12" in decks[0]
    # the shunt is the only one, a TOhm on each node
    assert "gshunt" not in decks[0] and "gmin" not in decks[0]
