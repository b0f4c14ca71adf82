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
import size  # noqa: E402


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
# One good run on the coarse grid
# ----------------------------------------------------------------------------

def field(text, name):
    for line in text.splitlines():
        if line.startswith(name + " "):
            return float(line[len(name):].split()[0])
    raise AssertionError(f"{name} not printed")


def test_coarse_run_prints_sizes_within_constraints():
    done = run("STACK=2", "F0=24.125e9", "GRID=coarse", "PSAT_MIN_DBM=8")
    assert done.returncode == 0, done.stderr
    out = done.stdout
    assert field(out, "W1") in (400.0, 550.0)
    assert field(out, "W2") == pytest.approx(0.64 * field(out, "W1"), abs=1)
    assert 50 <= field(out, "L_F") <= 500
    assert field(out, "C2") > 0
    assert field(out, "Drain peak ff_hot") <= 4.5
    assert 0.95 <= field(out, "Split ff_hot") <= 1.05
    assert field(out, "Vdg1 ff_hot") < 2.3
    assert field(out, "Psat ss_hot") >= 8.0
