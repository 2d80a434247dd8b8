# ------------------------------------------------------------------------------
# test_sizing_tables.py  arithmetic and readers of the sizing tables
# ------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sizing_tables", ROOT / "scripts" / "sizing_tables.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------
def test_transit_frequency_known_value():
    ft = sizing.transit_frequency(2 * math.pi * 1e-4, 1e-14)
    assert ft == pytest.approx(1e10, rel=1e-9)


def test_transit_frequency_rejects_zero_capacitance():
    with pytest.raises(sizing.SizingError):
        sizing.transit_frequency([1e-4, 1e-4], [1e-15, 0.0])


def test_total_gate_cap_adds_overlaps():
    assert sizing.total_gate_cap(0.36e-15, 0.63e-15, 0.61e-15) == pytest.approx(1.60e-15)


def test_device_rows_per_micrometre():
    # W = 2 um: 10 uA gives 5 uA/um, 1 fF gives 0.5 fF/um
    rows = sizing.device_rows(0.3, 2.0, np.array([0.5]), np.array([1e-5]), np.array([2e-4]),
                              np.array([1e-5]), np.array([1e-15]), np.array([0.42]))
    length, vgs, id_per_um, gm_id, gm_gds, cgg_per_um, ft_ghz, vth = rows[0]
    assert (length, vgs, vth) == (0.3, 0.5, 0.42)
    assert id_per_um == pytest.approx(5.0)
    assert gm_id == pytest.approx(20.0)
    assert gm_gds == pytest.approx(20.0)
    assert cgg_per_um == pytest.approx(0.5)
    assert ft_ghz == pytest.approx(2e-4 / (2 * math.pi * 1e-15) * 1e-9)


def test_device_rows_pmos_magnitudes():
    rows = sizing.device_rows(1.0, 1.0, np.array([-0.6]), np.array([-4e-6]), np.array([8e-5]),
                              np.array([2e-7]), np.array([2e-15]), np.array([-0.35]))
    assert rows[0][1] == pytest.approx(0.6)
    assert rows[0][2] == pytest.approx(4.0)
    assert rows[0][7] == pytest.approx(0.35)


def test_switch_resistance_either_current_sign():
    assert sizing.switch_resistance(0.01, 1e-5) == pytest.approx(1000.0)
    assert sizing.switch_resistance(0.01, -2e-5) == pytest.approx(500.0)
    with pytest.raises(sizing.SizingError):
        sizing.switch_resistance(0.01, 0.0)


# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------
def test_read_sweep_good():
    data = sizing.read_sweep(CASES / "sizing_sweep_good.dat",
                             ["v-sweep", "@n.xm0.nsg13_lv_nmos[gm]"])
    assert list(data["v-sweep"]) == [0.4, 0.5, 0.6]
    assert data["@n.xm0.nsg13_lv_nmos[gm]"][2] == pytest.approx(1e-3)


def test_read_sweep_garbled_fails():
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_sweep(CASES / "sizing_sweep_garbled.dat", ["v-sweep"])


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sweep data"):
        sizing.read_sweep(tmp_path / "absent.dat", ["v-sweep"])


def test_read_sweep_missing_column_fails():
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_sweep(CASES / "sizing_sweep_good.dat", ["@n.xm0.nsg13_lv_nmos[cgg]"])


def test_read_figures_unexpanded_value_fails():
    log = CASES / "sizing_delay_partial.log"
    assert sizing.read_figures(log, ["tplh0"]) == {"tplh0": pytest.approx(5.012e-11)}
    with pytest.raises(sizing.SizingError, match="tphl0"):
        sizing.read_figures(log, ["tplh0", "tphl0"])


def test_read_figures_missing_log_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no ngspice log"):
        sizing.read_figures(tmp_path / "absent.log", ["tplh0"])


def test_missing_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="PDK_ROOT"):
        sizing.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
