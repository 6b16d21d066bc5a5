import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))
sys.path.insert(0, str(ROOT / "benches"))

import buffer_check  # noqa: E402
import make_tables  # noqa: E402
from medal import spice  # noqa: E402
from medal.measure import MeasureError  # noqa: E402

VDD = 0.7


def trapezoid(t, period, high, rise, fall, delay=0.0):
    """Clock whose rising edge crosses vdd/2 at delay and falling edge at delay + high."""
    phase = np.mod(t - delay + rise / 2, period)
    v = np.zeros_like(t)
    up = phase < rise
    v[up] = phase[up] / rise
    flat = (phase >= rise) & (phase < high + rise / 2 - fall / 2)
    v[flat] = 1.0
    down = (phase >= high + rise / 2 - fall / 2) & (phase < high + rise / 2 + fall / 2)
    v[down] = 1.0 - (phase[down] - (high + rise / 2 - fall / 2)) / fall
    return VDD * v


# tables

def table(name):
    with open(ROOT / "tables" / name) as handle:
        lines = handle.read().splitlines()
    return lines[0], list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_tables_say_they_are_generated():
    for name in ("gmid.csv", "delay.csv"):
        first, rows = table(name)
        assert first == make_tables.GENERATED
        assert {row["corner"] for row in rows} == set(make_tables.CORNERS)


def test_delay_table_orders_corners_and_loads():
    _, rows = table("delay.csv")
    fo4 = {row["corner"]: float(row["mean_ps"]) for row in rows if row["nfin"] == "1" and row["load"] == "fo4"}
    assert fo4["ff_cold"] < fo4["tt"] < fo4["ss_hot"]
    for corner in make_tables.CORNERS:
        mean = {(row["nfin"], row["load"]): float(row["mean_ps"]) for row in rows if row["corner"] == corner}
        assert mean[("1", "fo1")] < mean[("1", "fo4")]
        assert mean[("8", "25f")] < mean[("1", "25f")] / 4


def test_gmid_table_pmos_weaker_and_gm_over_id_falls_with_vgs():
    _, rows = table("gmid.csv")
    for corner in make_tables.CORNERS:
        top = [row for row in rows if row["corner"] == corner and row["l_nm"] == "20"]
        full = max(float(row["vgs_v"]) for row in top)
        current = {row["device"]: float(row["id_ua"]) for row in top if float(row["vgs_v"]) == full}
        assert 0.5 < current["pmos_lvt"] / current["nmos_lvt"] < 1.0
        nmos = [float(row["gm_over_id_per_v"]) for row in top if row["device"] == "nmos_lvt"]
        assert nmos[len(nmos) // 4] > 2 * nmos[-1]


def test_read_columns_parses_and_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" vgs id\n 0.0 1e-9\n 0.7 3e-5\n")
    assert make_tables.read_columns(good)["id"] == [1e-9, 3e-5]
    bad = tmp_path / "bad.txt"
    bad.write_text(" vgs id\n 0.0 1e-9\n 0.7\n")
    with pytest.raises(spice.SimError):
        make_tables.read_columns(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text(" vgs id\n")
    with pytest.raises(spice.SimError):
        make_tables.read_columns(empty)
    with pytest.raises((spice.SimError, OSError)):
        make_tables.read_columns(tmp_path / "absent.txt")


# buffer check measurements

def test_edge_times_keep_rise_and_fall_apart():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = trapezoid(t, 500e-12, 250e-12, rise=10e-12, fall=20e-12, delay=100e-12)
    assert buffer_check.edge_times(t, v, VDD, "rise") == pytest.approx(8e-12, rel=0.02)
    assert buffer_check.edge_times(t, v, VDD, "fall") == pytest.approx(16e-12, rel=0.02)


def test_edge_times_fail_on_a_flat_signal():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        buffer_check.edge_times(t, np.full_like(t, VDD), VDD, "rise")


def test_delays_in_both_orders():
    t = np.arange(0, 3e-9, 0.1e-12)
    period = 1 / buffer_check.DUTY_FREQUENCY
    v_in = trapezoid(t, period, period / 2, 10e-12, 10e-12, delay=50e-12)
    for late_rise, late_fall in ((5e-12, 8e-12), (8e-12, 5e-12)):
        v_out = trapezoid(t, period, period / 2 - late_rise + late_fall, 10e-12, 10e-12, delay=50e-12 + late_rise)
        found = buffer_check.delays(t, v_in, v_out, VDD / 2, period)
        assert found["rise"] == pytest.approx(late_rise, abs=0.05e-12)
        assert found["fall"] == pytest.approx(late_fall, abs=0.05e-12)


def synthetic_record(stretch):
    t = np.arange(0, buffer_check.STOP, 0.2e-12)
    duty_period = 1 / buffer_check.DUTY_FREQUENCY
    power_period = 1 / buffer_check.POWER_FREQUENCY
    return {
        "time": t,
        "v(in_duty)": trapezoid(t, duty_period, duty_period / 2, 10e-12, 10e-12, 20e-12),
        "v(out_duty)": trapezoid(t, duty_period, duty_period / 2 + stretch, 10e-12, 10e-12, 40e-12),
        "v(in_power)": trapezoid(t, power_period, power_period / 2, 10e-12, 10e-12, 20e-12),
        "v(out_power)": trapezoid(t, power_period, power_period / 2, 10e-12, 10e-12, 40e-12),
        "i(vbuffer_power)": np.full_like(t, -1e-4),
        "v(out_logic)": trapezoid(t, 1e-9, 0.5e-9, 12e-12, 15e-12, 30e-12),
    }


@pytest.mark.parametrize("stretch", [3e-12, -2e-12])
def test_figures_sign_of_duty_distortion_and_power(stretch):
    found = buffer_check.figures(synthetic_record(stretch), VDD)
    assert found["buffer_duty_distortion_ps"] == pytest.approx(stretch * 1e12, abs=0.05)
    assert found["buffer_delay_rise_ps"] == pytest.approx(20, abs=0.05)
    assert found["buffer_power_uw"] == pytest.approx(70, rel=1e-3)
    assert found["driver_edge_rise_ps"] < found["driver_edge_fall_ps"]


def test_figures_fail_on_a_missing_trace():
    record = synthetic_record(0.0)
    del record["v(out_duty)"]
    with pytest.raises(KeyError):
        buffer_check.figures(record, VDD)
