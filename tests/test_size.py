# ============================================================================
# test_size.py   command-line checks of the Class-E sizing
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SIZE = Path(__file__).resolve().parent.parent / "sizing" / "size.py"
sys.path.insert(0, str(SIZE.parent))
import design  # noqa: E402
import size  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "size"


def run(*args):
    return subprocess.run([sys.executable, str(SIZE), *args], capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ("STACK=0", "F0=24.125e9"),
    ("STACK=3", "F0=24.125e9"),
    ("STACK=two", "F0=24.125e9"),
    ("STACK=2", "F0=abc"),
    ("STACK=2", "F0=nan"),
    ("STACK=2", "F0=-24e9"),
    ("STACK=2", "F0=24.125e9", "WIDTH=300"),
    ("STACK=2", "F0"),
    ("STACK=2", "GRID=fine"),
])
def test_bad_argument_is_one_line_and_exit_2(args):
    done = run(*args)
    assert done.returncode == 2
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("size: error: ")


def test_fit_far_from_f0_is_refused():
    done = run("STACK=2", "F0=60e9")
    assert done.returncode == 2
    assert "fitted" in done.stderr


# ----------------------------------------------------------------------------
# Drain current table
# ----------------------------------------------------------------------------

def plane_device():
    vgs = np.arange(0.0, 2.01, 0.1)
    vds = np.arange(0.0, 3.01, 0.1)
    entry = {"cout_ff_per_um": 0.5, "cin_ff_per_um": 1.2, "cgd_off_ff_per_um": 0.3, "cgd_on_ff_per_um": 0.7,
             "k_drive": 0.03, "i_drive_a": 0.02, "well_ff_per_um": 0.9, "nwell_sub_ff_per_um": 0.3,
             "id_a_per_um": {"vgs_v": list(vgs), "vds_v": list(vds),
                             "value": [[g + 2 * d for d in vds] for g in vgs]}}
    data = {"conditions": {"f0_hz": 24.125e9}, "corners": {"tt": entry}}
    return size.Device("tt", data, 24.125e9)


def test_current_is_bilinear_in_gate_then_drain():
    device = plane_device()
    assert device.current(np.array([0.55]), np.array([0.73]))[0] == pytest.approx(2.01)
    assert device.current(np.array([0.73]), np.array([0.55]))[0] == pytest.approx(1.83)


def test_reverse_current_swaps_drain_and_source():
    device = plane_device()
    assert device.current(np.array([1.0]), np.array([-0.3]))[0] == pytest.approx(-1.9)


def test_missing_current_table_is_refused():
    data = {"conditions": {"f0_hz": 24.125e9}, "corners": {"tt": {"cout_ff_per_um": 0.5}}}
    with pytest.raises(size.ArgumentError):
        size.Device("tt", data, 24.125e9)


# ----------------------------------------------------------------------------
# Design read from the netlists
# ----------------------------------------------------------------------------

def test_point_is_read_from_the_netlists():
    point = design.read_design(CASES / "top.spice", CASES, CASES / "extracted.spice")
    assert point["w1_um"] == pytest.approx(480)
    assert point["w2_um"] == pytest.approx(320)
    assert point["c2_wl_um"] == pytest.approx([25, 30])
    assert point["cc_wl_um"] == pytest.approx([40, 40])
    assert point["rg1_wl_um"] == pytest.approx([2, 1.5])
    assert point["divider_bottom_wl_um"] == pytest.approx([2, 30])
    assert point["w_driver_um"] == pytest.approx(90)
    assert point["l_feed"] == pytest.approx(95e-12)
    assert point["l_out"] == pytest.approx(120e-12)
    assert point["l_drive"] == pytest.approx(60e-12)


def test_extracted_wires_map_to_model_nodes():
    point = design.read_design(CASES / "top.spice", CASES, CASES / "extracted.spice")
    assert point["wires"] == pytest.approx({"0-MID": 80e-15, "0-G1": 50e-15, "G2-MID": 20e-15})


def test_missing_device_is_refused(tmp_path):
    for name in ("top.spice", "ridspa_driver.spice", "ridspa_g2bias.spice"):
        (tmp_path / name).write_text((CASES / name).read_text())
    text = (CASES / "ridspa_stack.spice").read_text()
    (tmp_path / "ridspa_stack.spice").write_text(text.replace("XM2 D G2 MID", "XM2 D G2 OTHER"))
    with pytest.raises(design.DesignError):
        design.read_design(tmp_path / "top.spice", tmp_path, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# One good run on the coarse grid
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def coarse():
    done = run("STACK=2", "F0=24.125e9", "GRID=coarse", "PSAT_MIN_DBM=8")
    assert done.returncode == 0, done.stderr
    return done.stdout


def section(text, title):
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith(title))
    end = next((n for n in range(start + 1, len(lines)) if not lines[n].startswith(" ")), len(lines))
    return lines[start:end]


def test_schematic_point_follows_the_netlists(coarse):
    point = design.read_design()
    lines = section(coarse, "Schematic point")
    widths = next(line for line in lines if "W1 / W2" in line).split()
    assert float(widths[3]) == pytest.approx(point["w1_um"], abs=0.5)
    assert float(widths[5]) == pytest.approx(point["w2_um"], abs=0.5)
    feed = next(line for line in lines if line.split()[0] == "L_F")
    assert float(feed.split()[1]) == pytest.approx(point["l_feed"] * 1e12, abs=0.5)


@pytest.mark.parametrize("title", ["Schematic point", "Best swept point"])
def test_power_balance_closes(coarse, title):
    lines = section(coarse, title)
    for start in [n for n, line in enumerate(lines) if "Balance" in line]:
        items = []
        for line in lines[start + 1:]:
            words = line.split()
            if words[0] == "Sum":
                total, pdc = float(words[1]), float(words[-1])
                break
            items.append(float(words[-1]))
        assert sum(items) == pytest.approx(total, abs=0.02 * len(items))
        assert total == pytest.approx(pdc, rel=0.01)


def test_swept_point_meets_the_stress_and_psat(coarse):
    lines = section(coarse, "Best swept point")
    rows = {line.split()[0]: line.split() for line in lines if line.split()[0] in ("tt", "ss_hot", "ff_hot")}
    assert float(rows["ss_hot"][1]) >= 8.0
    assert float(rows["ff_hot"][-1]) < 2.3
    assert float(rows["ff_hot"][-2]) < 2.3
