import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import device_tables  # noqa: E402
from device_tables import SimulationError  # noqa: E402

MEASURE_OUTPUT = """\
No. of Data Rows : 4826
t_in_rise           =  1.594894e-10 targ=  4.545785e-10 trig=  2.950891e-10
t_in_fall           =  1.455761e-10 targ=  1.458954e-09 trig=  1.313378e-09
vbe_0 = 7.289573e-01
Note: Simulation executed from .control section
"""

SWEEP = """\
 vgs             ids             gm
 0.00000000e+00  1.00000000e-09  2.00000000e-08
 1.00000000e-01  2.00000000e-09  3.00000000e-08
-2.00000000e-01  3.00000000e-09  4.00000000e-08
"""


# measure lines

def test_measures_are_read_with_trailing_fields():
    values = device_tables.parse_measures(MEASURE_OUTPUT, ["t_in_rise", "t_in_fall", "vbe_0"])
    assert values["t_in_rise"] == pytest.approx(1.594894e-10)
    assert values["t_in_fall"] == pytest.approx(1.455761e-10)
    assert values["vbe_0"] == pytest.approx(0.7289573)


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="t_out"):
        device_tables.parse_measures(MEASURE_OUTPUT, ["t_in_rise", "t_out"])


def test_garbled_measure_fails():
    garbled = "t_in_rise = failed\nt_in_fall = nan\n"
    with pytest.raises(SimulationError):
        device_tables.parse_measures(garbled, ["t_in_rise"])
    with pytest.raises(SimulationError):
        device_tables.parse_measures(garbled, ["t_in_fall"])


# wrdata sweeps

def test_sweep_columns_are_read():
    data = device_tables.read_wrdata(SWEEP, ["vgs", "gm"])
    assert list(data) == ["vgs", "gm"]
    np.testing.assert_allclose(data["vgs"], [0.0, 0.1, -0.2])
    np.testing.assert_allclose(data["gm"], [2e-8, 3e-8, 4e-8])


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace("3.00000000e-08", "3.0000O000e-08"),
    SWEEP + " 3.0e-01 4.0e-09\n",
    " vgs ids gm\n",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(SimulationError):
        device_tables.read_wrdata(text, ["vgs", "ids", "gm"])


def test_sweep_without_column_fails():
    with pytest.raises(SimulationError, match="cgg"):
        device_tables.read_wrdata(SWEEP, ["vgs", "cgg"])


# gm/ID interpolation

def test_square_law_lands_on_known_points():
    # ID = VOV^2 gives gm/ID = 2/VOV, so gm/ID 10 sits at VOV 0.2 with ID 0.04.
    overdrive = np.linspace(0.05, 1.0, 400)
    sweep = {"vgs": overdrive, "ids": overdrive**2, "gm": 2 * overdrive}
    rows = device_tables.at_gm_id(sweep, [5, 10, 25, 50])
    assert [row["gm_id"] for row in rows] == [5, 10, 25]
    middle = rows[1]
    assert middle["vgs"] == pytest.approx(0.2, rel=1e-3)
    assert middle["ids"] == pytest.approx(0.04, rel=1e-3)
    assert middle["gm"] == pytest.approx(0.4, rel=1e-3)


def test_pmos_signs_are_dropped():
    overdrive = np.linspace(0.05, 1.0, 400)
    sweep = {"vgs": -overdrive, "ids": -(overdrive**2), "gm": 2 * overdrive}
    rows = device_tables.at_gm_id(sweep, [10])
    assert rows[0]["vgs"] == pytest.approx(0.2, rel=1e-3)


# whole script against a broken simulator

FAKE_NGSPICE = {
    "garbled": "#!/bin/sh\necho 'Circuit: garbage'\necho 'ft_0 = ###'\nexit 0\n",
    "crashed": "#!/bin/sh\necho 'Error: no such vector' >&2\nexit 1\n",
}


@pytest.mark.parametrize("behaviour", sorted(FAKE_NGSPICE))
def test_script_fails_on_bad_simulator(tmp_path, behaviour):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE[behaviour])
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "tables"

    result = subprocess.run(
        [sys.executable, str(ROOT / "tools/device_tables.py"),
         "--folder", str(tmp_path / "run"), "--out", str(out)],
        env=environment, capture_output=True, text=True, timeout=120)

    assert result.returncode != 0
    assert "device_tables:" in result.stderr
    assert not list(out.glob("*.csv"))


def test_npn_table_fails_on_missing_measure(tmp_path, monkeypatch):
    partial = "\n".join(f"{name}_0 = 1e-3" for name in ("vbe", "ic", "gm", "beta", "unity"))
    monkeypatch.setattr(device_tables, "run_deck", lambda folder, name, deck: partial)
    with pytest.raises(SimulationError, match="ft_0"):
        device_tables.npn_table(tmp_path)
