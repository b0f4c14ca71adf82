# =============================================================================
# test_plots.py   reading code of the datasheet curves
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benchdata import write_columns

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots                                                        # noqa: E402
from ridspa.waveform import read_wrdata                             # noqa: E402

F0 = 24.125e9
HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines, header=HEADER):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "".join(line + "\n" for line in lines))
    return path


# -----------------------------------------------------------------------------
# values.csv and sweeps
# -----------------------------------------------------------------------------

SWEEP = ["psat,tt pin_dbm=-6.0,11.61,dBm,schematic",
         "psat,tt pin_dbm=0.0,12.28,dBm,schematic",
         "pae,tt pin_dbm=-6.0,20.68,%,schematic",
         "psat,ss_hot pin_dbm=0.0,10.56,dBm,schematic",
         'trip,"tt, 3sigma of 2 samples",2.16,dBm,schematic']


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_keeps_the_order_of_the_points(tmp_path, order):
    rows = plots.read_values(write_values(tmp_path / "values.csv", SWEEP[::order]))
    values, kinds = plots.sweep(rows, "psat", "tt", "pin_dbm", [0.0, -6.0])
    assert list(values) == [12.28, 11.61]
    assert kinds == {"schematic"}


def test_sweep_reads_one_corner_only(tmp_path):
    rows = plots.read_values(write_values(tmp_path / "values.csv", SWEEP))
    values, _ = plots.sweep(rows, "psat", "ss_hot", "pin_dbm", [0.0])
    assert list(values) == [10.56]


def test_sweep_with_a_missing_point_fails(tmp_path):
    rows = plots.read_values(write_values(tmp_path / "values.csv", SWEEP))
    with pytest.raises(plots.PlotError, match="no value at tt pin_dbm=3"):
        plots.sweep(rows, "psat", "tt", "pin_dbm", [-6.0, 0.0, 3.0])


def test_sweep_with_a_point_twice_fails(tmp_path):
    rows = plots.read_values(write_values(tmp_path / "values.csv", SWEEP + [SWEEP[0]]))
    with pytest.raises(plots.PlotError, match="two values"):
        plots.sweep(rows, "psat", "tt", "pin_dbm", [-6.0, 0.0])


@pytest.mark.parametrize("lines, header", [
    (["psat,tt pin_dbm=0.0,twelve,dBm,schematic"], HEADER),
    (["psat,tt pin_dbm=0.0,nan,dBm,schematic"], HEADER),
    (["psat,tt pin_dbm=0.0,12.28"], HEADER),
    (["psat,tt pin_dbm=0.0,12.28,dBm,schematic"], "row,value\n"),
    ([], ""),
])
def test_garbled_values_fail(tmp_path, lines, header):
    with pytest.raises(plots.PlotError):
        plots.read_values(write_values(tmp_path / "values.csv", lines, header))


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


def test_where_names_the_corner_and_its_settings():
    assert plots.parse_where("tt pin_dbm=-6.0") == ("tt", {"pin_dbm": -6.0})
    assert plots.parse_where("ff_hot vddpa=1.45") == ("ff_hot", {"vddpa": 1.45})
    for text in ("", "tt pin_dbm", "tt pin_dbm=low"):
        with pytest.raises(plots.PlotError):
            plots.parse_where(text)


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_limits_of_the_locked_rows():
    limits = plots.read_limits(plots.ROOT / plots.LIMITS, ["psat", "pae", "trip"])
    assert limits == {"psat": (9, None), "pae": (12, None), "trip": (0, 6)}


@pytest.mark.parametrize("text", ['[[spec]]\nname = "psat"\n', '[[spec]\nname = "psat"\nmin = 9\n',
                                  '[[spec]]\nname = "pae"\nmin = 12\n'])
def test_limits_unbounded_garbled_or_missing_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_limits(path, ["psat"])
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_limits(tmp_path / "elsewhere.toml", ["psat"])


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------

def test_cpu_seconds_of_a_run(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 4011\ncpu_s = 23.4\nNote: done\n")
    assert plots.cpu_seconds(tmp_path) == 23.4


@pytest.mark.parametrize("text", ["", "cpu_s = 1.0\ncpu_s = 2.0\n", "cpu_s = fast\n"])
def test_cpu_seconds_garbled_or_missing_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.cpu_seconds(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.cpu_seconds(tmp_path / "elsewhere")


def test_run_folder_of_a_sweep_point(tmp_path):
    folder = tmp_path / "spec" / "psat" / "tt_pin_dbm_-6.0"
    folder.mkdir(parents=True)
    assert plots.run_folder(tmp_path, "psat", "tt", "pin_dbm", -6) == folder
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.run_folder(tmp_path, "psat", "tt", "pin_dbm", 6)


# -----------------------------------------------------------------------------
# Trip samples of a whole run
# -----------------------------------------------------------------------------

def trip_log(spec, corner, number, text):
    folder = spec / "trip" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_trip_samples_by_corner(tmp_path):
    trip_log(tmp_path, "tt", 2, "read: ...\ntrip_dbm = 2.448\ntrip_steps = 5\ncpu_s = 187\n")
    trip_log(tmp_path, "tt", 10, "trip_dbm = 3.1\n")
    trip_log(tmp_path, "ss_hot", 1, "trip_dbm = 1.9\n")
    trip_log(tmp_path, "ss_hot", 9, "read: the flag reads low at 11.2 dBm\n")
    samples = plots.trip_samples(tmp_path, ["tt", "ss_hot"])
    assert samples == {"tt": {2: 2.448, 10: 3.1}, "ss_hot": {1: 1.9, 9: None}}


@pytest.mark.parametrize("text", ["trip_dbm = 2.4\ntrip_dbm = 2.5\n", "trip_dbm = high\n", "trip_dbm = inf\n"])
def test_garbled_trip_sample_fails(tmp_path, text):
    trip_log(tmp_path, "tt", 1, text)
    with pytest.raises(plots.PlotError):
        plots.trip_samples(tmp_path, ["tt"])


def test_trip_corner_without_samples_fails(tmp_path):
    trip_log(tmp_path, "tt", 1, "trip_dbm = 2.4\n")
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.trip_samples(tmp_path, ["tt", "ff_hot"])


def test_trip_sample_without_its_log_fails(tmp_path):
    (tmp_path / "trip" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.trip_samples(tmp_path, ["tt"])


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no report of a whole signoff run"):
        plots.read_report(tmp_path / "report.json")
    for text in ("{verdict", "[]", "{}"):
        (tmp_path / "report.json").write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_report(tmp_path / "report.json")


def test_trip_plot_without_a_report_fails_and_draws_nothing(tmp_path, capsys):
    assert plots.main(["--reuse", "--runs", str(tmp_path), "--doc", str(tmp_path),
                       "--report", str(tmp_path / "report.json"), "trip"]) == 1
    assert "no report of a whole signoff run" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# -----------------------------------------------------------------------------
# Wake-up envelope
# -----------------------------------------------------------------------------

FIRST_ON, FIRST_OFF, SECOND_ON, STOP = 2e-9, 17e-9, 23e-9, 38e-9


def wakeup_record(path, first_tau, second_tau, inverted=False):
    time = np.linspace(0, STOP, 380001)
    on = ((time > FIRST_ON) & (time < FIRST_OFF)) | (time > SECOND_ON)
    enable = np.where(on != inverted, 1.2, 0.0)
    first = 1 - np.exp(-(time - FIRST_ON) / first_tau)
    second = 1 - np.exp(-(time - SECOND_ON) / second_tau)
    amplitude = np.where(time < FIRST_ON, 0.0, np.where(time < FIRST_OFF, first,
                         np.where(time < SECOND_ON, 0.0, second)))
    write_columns(path, time, [amplitude * np.sin(2 * math.pi * F0 * time), enable])
    return read_wrdata(path, ["rfout", "en"])


def one_db_time(tau, length):
    final = 1 - math.exp(-length / tau)
    return tau * math.log(1 / (1 - 10 ** (-1 / 20) * final))


@pytest.mark.parametrize("taus", [(2.5e-9, 1e-9), (1e-9, 2.5e-9)])
def test_wakeup_curve_of_a_known_envelope(tmp_path, taus):
    time, v = wakeup_record(tmp_path / "wakeup.dat", *taus)
    centres, dbm, rises, wakeups = plots.wakeup_curve(time, v["rfout"], v["en"])
    assert rises == pytest.approx([FIRST_ON, SECOND_ON], abs=1e-12)
    assert wakeups[0] == pytest.approx(one_db_time(taus[0], FIRST_OFF - FIRST_ON), abs=0.05e-9)
    assert wakeups[1] == pytest.approx(one_db_time(taus[1], STOP - SECOND_ON), abs=0.05e-9)
    settled = dbm[(centres > FIRST_OFF - 1e-9) & (centres < FIRST_OFF - 0.2e-9)]
    assert settled == pytest.approx(10.0, abs=0.05)                    # 1 V peak into 50 ohm
    assert np.all(dbm[centres < FIRST_ON - 0.1e-9] == plots.FLOOR_DBM)


def test_wakeup_curve_with_inverted_enable_fails(tmp_path):
    time, v = wakeup_record(tmp_path / "wakeup.dat", 1e-9, 1e-9, inverted=True)
    with pytest.raises(plots.PlotError):
        plots.wakeup_curve(time, v["rfout"], v["en"])


def test_trip_plot_from_a_whole_run(tmp_path, capsys):
    spec = tmp_path / "signoff" / "spec"
    for corner in plots.CORNERS:
        for number, value in ((1, 2.1), (2, 2.9), (3, None)):
            trip_log(spec, corner, number, "read: ...\n" if value is None else f"trip_dbm = {value}\n")
    (tmp_path / "signoff" / "report.json").write_text('{"verdict": "SIGNOFF OPEN"}')
    assert plots.main(["--reuse", "--runs", str(tmp_path), "--doc", str(tmp_path),
                       "--report", str(tmp_path / "signoff" / "report.json"), "trip"]) == 0
    assert "2 of 3 samples with a value, 2.10 to 2.90 dBm" in capsys.readouterr().out
    assert (tmp_path / "trip.png").stat().st_size > 0
