"""Tests of the match-line race model."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/race"
sys.path.insert(0, str(ROOT / "model"))
import race  # noqa: E402
import race_model  # noqa: E402


def test_curve_interpolates_and_holds_its_ends():
    curve = race.Curve([0.0, 1.0, 2.0], [0.0, 10.0, 30.0])
    assert curve(0.5) == pytest.approx(5.0)
    assert curve(1.5) == pytest.approx(20.0)
    assert curve(-1.0) == 0.0
    assert curve(3.0) == 30.0


def test_curve_refuses_too_few_or_repeated_samples():
    with pytest.raises(ValueError):
        race.Curve([0.0], [1.0])
    with pytest.raises(ValueError):
        race.Curve([0.0, 0.0, 1.0], [1.0, 2.0, 3.0])


def test_threshold_of_a_known_inverter():
    # inv(V) = 1.2 - 4 (V - 0.3), clipped to the rails, meets V at V = 2.4 / 5
    ml = [k * 0.01 for k in range(121)]
    inv = [min(1.2, max(0.0, 1.2 - 4 * (v - 0.3))) for v in ml]
    assert race.threshold(ml, inv) == pytest.approx(0.48, abs=1e-9)


def test_threshold_needs_a_crossing():
    with pytest.raises(ValueError):
        race.threshold([0.0, 0.5, 1.0], [1.2, 1.2, 1.2])


def test_charge_per_volt_removes_the_static_current():
    static = race.Curve([0.0, 1.2], [-40e-6, 0.0])
    ramp_v = [0.1, 0.5, 0.9]
    capacitance = 50e-15
    rate = 0.6e9
    ramp_current = [capacitance * rate + static(v) for v in ramp_v]
    curve = race.charge_per_volt(ramp_v, ramp_current, static, rate)
    assert curve(0.5) == pytest.approx(capacitance)
    with pytest.raises(ValueError):
        race.charge_per_volt(ramp_v, ramp_current, static, -rate)


def test_charge_and_effective_capacitance_of_a_step():
    # 60 fF up to 0.5 V and 30 fF above: Q(0.8 V) = 30 fC + 9 fC
    curve = race.Curve([0.0, 0.4999, 0.5001, 1.2], [60e-15, 60e-15, 30e-15, 30e-15])
    assert race.charge(curve, 0.8) == pytest.approx(39e-15, rel=1e-3)
    assert race.effective_capacitance(curve, 0.8) == pytest.approx(39e-15 / 0.8, rel=1e-3)


def test_line_voltage_of_a_constant_current():
    current = race.Curve([0.0, 2.0], [40e-6, 40e-6])
    capacitance = race.Curve([0.0, 2.0], [50e-15, 50e-15])
    assert race.line_voltage(1e-9, current, capacitance) == pytest.approx(0.8, rel=1e-9)
    assert race.line_voltage(1e-9, current, capacitance, v_start=0.1) == pytest.approx(0.9, rel=1e-9)


def test_line_voltage_of_a_resistive_charger():
    # I = (1.2 - V) / 20 kOhm into 50 fF: V(T) = 1.2 (1 - exp(-T / 1 ns))
    volts = [k * 0.01 for k in range(121)]
    current = race.Curve(volts, [(1.2 - v) / 20e3 for v in volts])
    capacitance = race.Curve(volts, [50e-15] * len(volts))
    expected = 1.2 * (1 - math.exp(-2.0))
    assert race.line_voltage(2e-9, current, capacitance) == pytest.approx(expected, rel=1e-6)


def test_line_voltage_settles_where_the_stack_takes_the_charger_current():
    # I = 30 uA - V / 5 kOhm settles at 0.15 V
    volts = [k * 0.01 for k in range(121)]
    current = race.Curve(volts, [30e-6 - v / 5e3 for v in volts])
    capacitance = race.Curve(volts, [50e-15] * len(volts))
    assert race.line_voltage(5e-9, current, capacitance) == pytest.approx(0.15, abs=1e-6)
    assert race.settled_miss_level(current) == pytest.approx(0.15, abs=1e-9)


def test_crossing_time_of_a_constant_current():
    current = race.Curve([0.0, 1.2], [40e-6, 40e-6])
    capacitance = race.Curve([0.0, 1.2], [50e-15, 50e-15])
    assert race.crossing_time(0.6, current, capacitance) == pytest.approx(0.75e-9, rel=1e-9)
    stopping = race.Curve([0.0, 1.2], [40e-6, -40e-6])
    with pytest.raises(ValueError):
        race.crossing_time(0.9, stopping, capacitance)


def test_sigma_from_terms():
    assert race.sigma_from_terms([3.0, 4.0]) == pytest.approx(5.0)
    assert race.sigma_from_terms([-3.0, 4.0, 12.0]) == pytest.approx(13.0)


def test_failure_probability():
    assert race.failure_probability(0.0, 0.01) == pytest.approx(0.5)
    assert race.failure_probability(0.01, 0.01) == pytest.approx(0.158655, rel=1e-5)
    assert race.failure_probability(-0.01, 0.01) == pytest.approx(0.841345, rel=1e-5)
    assert race.failure_probability(0.0475, 0.01) == pytest.approx(1.02e-6, rel=0.01)
    with pytest.raises(ValueError):
        race.failure_probability(0.1, 0.0)


def test_sense_failure_rate_takes_the_worse_line_in_both_orders():
    worse_miss = race.sense_failure_rate(0.5, 0.01, 0.04, 0.01)
    worse_match = race.sense_failure_rate(0.04, 0.01, 0.5, 0.01)
    assert worse_miss == pytest.approx(race.failure_probability(0.04, 0.01))
    assert worse_match == worse_miss


def test_mismatch_terms_of_the_charger():
    kit = race_model.kit_mismatch((CASES / "mismatch.lib").read_text())
    terms = race.mismatch_terms("pmos", 0.45e-6, 0.3e-6, kit)
    assert terms["delvto"] == pytest.approx(0.0022 / math.sqrt(0.135))
    assert terms["factuo"] == pytest.approx(0.0033 / math.sqrt(0.135))
    assert terms["w"] == 4e-9
    assert terms["l"] == 2e-9
    nmos = race.mismatch_terms("nmos", 0.4e-6, 0.13e-6, kit)
    assert nmos["delvto"] == pytest.approx(0.0039 / math.sqrt(0.052))


def test_kit_mismatch_refuses_a_missing_parameter():
    text = (CASES / "mismatch.lib").read_text().replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dx_mm")
    with pytest.raises(ValueError, match="sg13g2_lv_pmos_dl_mm"):
        race_model.kit_mismatch(text)


def test_race_devices_of_the_drawn_word():
    devices = race_model.race_devices(race_model.extracted_word((CASES / "word.spice").read_text()))
    assert devices["charger"].name == "x110"
    assert devices["charger"].w == pytest.approx(0.45e-6)
    assert devices["charger"].l == pytest.approx(0.3e-6)
    assert devices["inverter_n"].name == "x183"
    assert devices["inverter_p"].name == "x153"
    assert devices["stack_key"].name == "x101"
    assert devices["stack_data"].name == "x3"
    assert devices["charger"].path("xw1") == "n.xw1.x110.nsg13_lv_pmos"


def test_race_devices_refuses_two_chargers():
    with pytest.raises(ValueError, match="charger"):
        race_model.race_devices(race_model.extracted_word((CASES / "two_chargers.spice").read_text()))


def test_extracted_word_must_be_there():
    with pytest.raises(ValueError):
        race_model.extracted_word(".subckt tcam_cell a b\n.ends\n")


def test_wiring_of_the_match_line():
    text = (CASES / "word.spice").read_text()
    assert race_model.wiring(text) == pytest.approx(11.37e-15 + 0.65e-15 + 0.95563e-15)


def test_columns_drop_the_repeated_scale(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(" 0.0 0.0 0.0 -4e-05 0.0 -4e-05\n 0.1 0.1 0.1 -3e-05 0.1 2e-06\n")
    table = race_model.columns(path)
    assert table == [[0.0, 0.1], [0.0, 0.1], [-4e-05, -3e-05], [-4e-05, 2e-06]]


def test_columns_refuse_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(" 0.0 0.0 0.0\n 0.1 0.1\n")
    with pytest.raises(SystemExit):
        race_model.columns(path)
    with pytest.raises(SystemExit):
        race_model.columns(tmp_path / "absent.txt")


def test_command_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model/race_model.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_replica_devices():
    devices = race_model.replica_devices(race_model.extracted_word((CASES / "replica.spice").read_text(), "tcam_replica"))
    assert devices["replica_charger"].name == "x4"
    assert devices["detector_n"].name == "x7"
    assert devices["detector_n"].l == pytest.approx(0.26e-6)
    assert devices["detector_p"].name == "x8"


def test_replica_share_over_a_known_limit():
    # A line 10 sigma from its threshold, moved one sigma nearer for each sigma the replica is early
    share = race.replica_share_over(lambda z: race.failure_probability(10.0 - z, 1.0), 1e-6)
    z = 10.0 - 4.753424
    assert share == pytest.approx(race.failure_probability(z, 1.0), rel=1e-3)


def test_replica_share_over_its_bounds():
    assert race.replica_share_over(lambda z: 1e-30, 1e-6) == pytest.approx(race.failure_probability(8.0, 1.0))
    assert race.replica_share_over(lambda z: 0.5, 1e-6) == pytest.approx(1.0)


def test_crossing_time_of_a_linear_charger():
    # I = 40 uA - V / 20 kOhm into 50 fF crosses 0.5 V at t = RC ln(I0 R / (I0 R - V))
    volts = [k * 0.005 for k in range(241)]
    current = race.Curve(volts, [40e-6 - v / 20e3 for v in volts])
    capacitance = race.Curve(volts, [50e-15] * len(volts))
    expected = 20e3 * 50e-15 * math.log(0.8 / 0.3)
    assert race.crossing_time(0.5, current, capacitance, samples=2000) == pytest.approx(expected, rel=1e-4)


def test_spread_scale_takes_the_larger_spread():
    assert race.spread_scale([(26.0, 13.0), (20.0, 16.0)]) == pytest.approx(2.0)
    assert race.spread_scale([(20.0, 16.0), (26.0, 13.0)]) == pytest.approx(2.0)
    assert race.spread_scale([(12.0, 16.0)]) == 1.0
    with pytest.raises(ValueError):
        race.spread_scale([(12.0, 0.0)])
