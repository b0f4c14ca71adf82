# =============================================================================
# test_measurements.py   known answers for drive, wake-up, stress and mu
# =============================================================================
import math

import numpy as np
import pytest

from benchdata import figures, write_columns
from ridspa import MeasurementError, post
from ridspa.stability import mu_factor, mu_min
from ridspa.waveform import read_wrdata

F0 = 24.125e9


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# -----------------------------------------------------------------------------
# Rated drive
# -----------------------------------------------------------------------------

def psat_record(folder, source_peak):
    time = np.linspace(0, 3e-9, 30001)
    output = 1.0 * np.sin(2 * math.pi * F0 * time)
    source = source_peak * np.sin(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    middle = 0.5 * (1 + np.sin(2 * math.pi * F0 * time))
    write_columns(folder / "psat.dat", time, [output, source, 1.4 * flat, -25e-3 * flat,
                                              1.2 * flat, -12.5e-3 * flat, 2 * middle, middle])


def test_psat_reads_the_rated_drive(run_folder, capsys):
    psat_record(run_folder, math.sqrt(8 * 50 * 1e-3))
    assert post.main(["psat"]) == 0
    assert figures(capsys)["pin_avail_dbm"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("error_db", [-3.0, 3.0])
def test_psat_refuses_a_drive_off_by_3_db(run_folder, capsys, error_db):
    psat_record(run_folder, math.sqrt(8 * 50 * 1e-3 * 10 ** (error_db / 10)))
    assert post.main(["psat"]) == 1
    assert "pout_dbm" not in figures(capsys)


def test_psat_reads_the_drive_of_a_sweep(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-6.0")
    psat_record(run_folder, math.sqrt(8 * 50 * 1e-3 * 10 ** (-0.6)))
    assert post.main(["psat"]) == 0
    values = figures(capsys)
    assert values["pin_avail_dbm"] == pytest.approx(-6.0, abs=0.01)
    assert values["pae_pct"] == pytest.approx(100 * (10e-3 - 10 ** -0.6 * 1e-3) / 50e-3, abs=0.05)


@pytest.mark.parametrize("setting", ["-6.0", "3.0"])
def test_psat_refuses_the_rated_drive_in_a_sweep_point(run_folder, capsys, monkeypatch, setting):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", setting)
    psat_record(run_folder, math.sqrt(8 * 50 * 1e-3))
    assert post.main(["psat"]) == 1
    assert "pout_dbm" not in figures(capsys)


@pytest.mark.parametrize("setting", ["", "minus six", "nan"])
def test_psat_refuses_a_garbled_sweep_drive(run_folder, capsys, monkeypatch, setting):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", setting)
    psat_record(run_folder, math.sqrt(8 * 50 * 1e-3))
    assert post.main(["psat"]) == 1
    assert "pout_dbm" not in figures(capsys)


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

FIRST_ON, FIRST_OFF, SECOND_ON, STOP = 2e-9, 17e-9, 23e-9, 38e-9


def wakeup_record(folder, first_tau, second_tau, droop_per_ns=0.0):
    time = np.linspace(0, STOP, 380001)
    enable = np.where(((time > FIRST_ON) & (time < FIRST_OFF)) | (time > SECOND_ON), 1.2, 0.0)
    first = 1 - np.exp(-(time - FIRST_ON) / first_tau)
    second = (1 - np.exp(-(time - SECOND_ON) / second_tau)) * (1 - droop_per_ns * 1e9 * (time - SECOND_ON))
    amplitude = np.where(time < FIRST_ON, 0.0, np.where(time < FIRST_OFF, first,
                         np.where(time < SECOND_ON, 0.0, second)))
    write_columns(folder / "wakeup.dat", time, [amplitude * np.sin(2 * math.pi * F0 * time), enable])


def one_db_time(tau, length):
    final = 1 - math.exp(-length / tau)
    return tau * math.log(1 / (1 - 10 ** (-1 / 20) * final))


@pytest.mark.parametrize("taus", [(2.5e-9, 1e-9), (1e-9, 2.5e-9)])
def test_wakeup_names_each_burst(run_folder, capsys, taus):
    wakeup_record(run_folder, *taus)
    assert post.main(["wakeup"]) == 0
    values = figures(capsys)
    first = one_db_time(taus[0], FIRST_OFF - FIRST_ON)
    second = one_db_time(taus[1], STOP - SECOND_ON)
    assert values["wakeup_first_ns"] == pytest.approx(1e9 * first, abs=0.05)
    assert values["wakeup_measured_ns"] == pytest.approx(1e9 * second, abs=0.05)
    assert values["wakeup_ns"] == pytest.approx(1e9 * max(first, second), abs=0.05)


def test_wakeup_refuses_a_drooping_burst(run_folder, capsys):
    wakeup_record(run_folder, 1e-9, 1e-9, droop_per_ns=0.01)
    assert post.main(["wakeup"]) == 1
    assert "wakeup_ns" not in figures(capsys)


# -----------------------------------------------------------------------------
# Stress
# -----------------------------------------------------------------------------

def stress_record(folder):
    time = np.linspace(0, 46.5e-9, 18601)
    burst = ((time > 2e-9) & (time < 17e-9)) | ((time > 27e-9) & (time < 42e-9))
    enable = np.where(burst, 1.2, 0.0)
    wave = np.sin(2 * math.pi * 1e9 * time)
    on = burst.astype(float)
    nodes = {
        "d": np.where((time > 17e-9) & (time < 27e-9), 1.40 + 0.08e9 * (time - 17e-9), 1.40) + 1.90 * wave * on,
        "mid": 0.70 + 0.60 * np.sin(2 * math.pi * 1e9 * time + 0.4) * on,
        "g1": 0.45 + 0.35 * np.sin(2 * math.pi * 1e9 * time + 2.0) * on,
        "g2": np.where(burst, 1.55, 0.95) + 0.25 * wave * on,
    }
    driver = {
        "drv": 1.2 + 0.9 * wave * on, "gm": 0.9 - 0.4 * wave * on, "sf": 0.05 * on,
        "pdrv": 1.2 + 0.5 * wave * on, "gp": 0.9 - 0.2 * wave * on, "sp": 0.03 * on,
    }
    detector = {"tap": 0.55 + 0.70 * np.sin(2 * math.pi * 1e9 * time + 1.0) * on,
                "vdet": 0.05 + 0.35 * on, "vdd": 1.2 + 0.02 * wave}
    write_columns(folder / "stress.dat", time,
                  [nodes["d"], nodes["mid"], nodes["g1"], nodes["g2"], enable]
                  + list(driver.values()) + list(detector.values()))
    nodes.update(driver)
    nodes.update(detector)
    nodes["vss"] = np.zeros_like(time)
    return time, nodes


# Terminal pairs of M1 (drain MID, gate G1, source and body VSS) and M2 (drain
# D, gate G2, source and body MID), typed here apart from the bench's own table.
PAIRS = {"m1_dg": ("mid", "g1"), "m1_ds": ("mid", "vss"), "m1_gs": ("g1", "vss"),
         "m2_dg": ("d", "g2"), "m2_ds": ("d", "mid"), "m2_gs": ("g2", "mid")}


def test_stress_measures_each_pair_across_its_own_nodes(run_folder, capsys):
    time, nodes = stress_record(run_folder)
    assert post.main(["stress"]) == 0
    values = figures(capsys)
    for pair, (high, low) in PAIRS.items():
        expected = np.max(np.abs(nodes[high] - nodes[low]))
        assert values[f"peak_{pair}_v"] == pytest.approx(expected, rel=1e-3), pair


def test_stress_reads_the_driver_devices_apart(run_folder, capsys):
    time, nodes = stress_record(run_folder)
    assert post.main(["stress"]) == 0
    values = figures(capsys)
    pairs = [("drv", "gm"), ("drv", "sf"), ("gm", "sf"), ("pdrv", "gp"), ("pdrv", "sp"), ("gp", "sp")]
    expected = max(np.max(np.abs(nodes[high] - nodes[low])) for high, low in pairs)
    assert values["driver_vpeak_v"] == pytest.approx(expected, rel=1e-3)
    stacked = max(np.max(np.abs(nodes[high] - nodes[low])) for high, low in PAIRS.values())
    assert values["vpeak_v"] == pytest.approx(stacked, rel=1e-3)


def test_stress_reads_the_detector_follower_apart(run_folder, capsys):
    time, nodes = stress_record(run_folder)
    assert post.main(["stress"]) == 0
    values = figures(capsys)
    pairs = [("vdd", "tap"), ("vdd", "vdet"), ("tap", "vdet"), ("tap", "vss"), ("vdet", "vss")]
    expected = max(np.max(np.abs(nodes[high] - nodes[low])) for high, low in pairs)
    assert expected == pytest.approx(np.max(np.abs(nodes["vdd"] - nodes["tap"])), rel=1e-6)
    assert values["detector_vpeak_v"] == pytest.approx(expected, rel=1e-3)


def test_stress_reads_the_dc_held_in_the_gap(run_folder, capsys):
    time, nodes = stress_record(run_folder)
    assert post.main(["stress"]) == 0
    gap = (time > 25e-9) & (time < 27e-9)
    expected = max(abs(np.mean(nodes[high][gap] - nodes[low][gap])) for high, low in PAIRS.values())
    assert figures(capsys)["gap_dc_v"] == pytest.approx(expected, rel=1e-3)


# -----------------------------------------------------------------------------
# Edwards-Sinsky mu against the distance to the load stability circle
# -----------------------------------------------------------------------------

def distance_to_instability(s11, s12, s21, s22):
    """Least |load reflection| at which |input reflection| reaches 1, by search."""
    angles = np.linspace(0, 2 * math.pi, 1441)[:-1]
    radii = np.linspace(0, 6, 12001)
    load = radii[None, :] * np.exp(1j * angles[:, None])
    reflection = np.abs(s11 + s12 * s21 * load / (1 - s22 * load))
    return float(np.where(reflection >= 1, radii[None, :], np.inf).min())


@pytest.mark.parametrize("s11, s12, s21, s22", [
    (polar(0.3, 30), polar(0.1, 10), polar(2.0, 90), polar(0.5, -60)),
    (polar(0.6, -120), polar(0.05, 40), polar(3.0, 150), polar(0.2, 70)),
    (polar(0.4, 100), polar(0.15, -20), polar(1.5, 60), polar(0.7, 10)),
])
def test_mu_of_an_asymmetric_two_port(s11, s12, s21, s22):
    expected = distance_to_instability(s11, s12, s21, s22)
    assert mu_factor([s11], [s12], [s21], [s22])[0] == pytest.approx(expected, abs=2e-3)


def band_sweep(frequency):
    count = len(frequency)
    return frequency, [0.1] * count, [0.5] * count, [0.5] * count, [0.1] * count


@pytest.mark.parametrize("frequency", [
    np.linspace(1e9, 30e9, 59),
    np.linspace(2e9, 60e9, 117),
    np.concatenate([np.linspace(1e9, 20e9, 39), np.linspace(40e9, 60e9, 41)]),
])
def test_mu_min_refuses_a_sweep_that_misses_the_band(frequency):
    with pytest.raises(MeasurementError):
        mu_min(*band_sweep(frequency), low=1e9, high=60e9, max_step=0.5e9)


def test_mu_min_takes_the_full_sweep():
    value, _ = mu_min(*band_sweep(np.linspace(1e9, 60e9, 119)), low=1e9, high=60e9, max_step=0.5e9)
    assert value == pytest.approx(mu_factor([0.1], [0.5], [0.5], [0.1])[0])


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def test_one_sample_file_fails(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text("1.0e-12 0.5 1.0e-12 0.25\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_truncated_line_among_good_ones_fails(tmp_path):
    lines = [f"{step}e-12 0.5 {step}e-12 0.25" for step in range(1, 9)]
    lines[4] = "5e-12 0.5 5e-12"
    path = tmp_path / "cut.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def stability_record(folder, frequency):
    s11 = np.where(np.isclose(frequency, 30e9), 0.3, 0.0) + 0j
    s22 = np.where(np.isclose(frequency, 80e9), 0.6, 0.0) + 0j
    s12 = np.full_like(frequency, 0.5, dtype=complex)
    s21 = np.full_like(frequency, 0.5, dtype=complex)
    columns = []
    for value in (s11, s12, s21, s22):
        columns += [value.real, value.imag]
    write_columns(folder / "stability.dat", frequency, columns)
    return s11, s12, s21, s22


def test_stability_reads_the_band_and_beyond(run_folder, capsys):
    frequency = np.linspace(1e9, 120e9, 239)
    s11, s12, s21, s22 = stability_record(run_folder, frequency)
    assert post.main(["stability"]) == 0
    values = figures(capsys)
    in_band = mu_factor([0.3], [0.5], [0.5], [0.0])[0]
    beyond = mu_factor([0.0], [0.5], [0.5], [0.6])[0]
    assert values["mu_min"] == pytest.approx(in_band, rel=1e-3)
    assert values["mu_min_freq_ghz"] == pytest.approx(30.0)
    assert values["mu_min_wide"] == pytest.approx(min(in_band, beyond), rel=1e-3)
    assert values["mu_min_wide_freq_ghz"] == pytest.approx(80.0)


def test_stability_refuses_a_sweep_that_stops_at_60_ghz(run_folder, capsys):
    stability_record(run_folder, np.linspace(1e9, 60e9, 119))
    assert post.main(["stability"]) == 1
