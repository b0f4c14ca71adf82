# =============================================================================
# test_post.py   bench figures from synthetic data files
# =============================================================================
import math

import numpy as np
import pytest

from benchdata import figures, write_columns
from ridspa import post

F0 = 24.125e9
RATED = math.sqrt(8 * 50 * 1e-3)                                     # 0 dBm available


# -----------------------------------------------------------------------------
# psat
# -----------------------------------------------------------------------------

def test_psat_figures_of_a_known_stage(run_folder, capsys):
    time = np.linspace(0, 3e-9, 30001)
    output = 1.0 * np.sin(2 * math.pi * F0 * time)                       # 10 dBm into 50 ohm
    source = math.sqrt(8 * 50 * 1e-3) * np.sin(2 * math.pi * F0 * time)  # 0 dBm available
    vddpa = np.full_like(time, 1.4)
    ipa = np.full_like(time, -25e-3)                                     # 35 mW
    vdd = np.full_like(time, 1.2)
    idd = np.full_like(time, -12.5e-3)                                   # 15 mW
    middle = 0.5 * (1 + np.sin(2 * math.pi * F0 * time))                # peak 1.0 V
    drain = middle + 0.6 * (1 + np.sin(2 * math.pi * F0 * time))         # 1.2 V above MID
    write_columns(run_folder / "psat.dat", time, [output, source, vddpa, ipa, vdd, idd, drain, middle])

    assert post.main(["psat"]) == 0
    values = figures(capsys)
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert values["pdc_mw"] == pytest.approx(50.0, rel=1e-3)
    assert values["pae_pct"] == pytest.approx(100 * (10e-3 - 1e-3) / 50e-3, abs=0.1)
    assert values["drain_eff_pct"] == pytest.approx(100 * 10e-3 / 35e-3, abs=0.1)
    assert values["split_ratio"] == pytest.approx(1.2, abs=1e-3)


def test_psat_split_from_the_settled_window_only(run_folder, capsys):
    time = np.linspace(0, 3e-9, 30001)
    carrier = np.sin(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    middle = 1.0 + 0.5 * carrier                                         # peak 1.5 V
    drain = middle + 0.6 * (1 + carrier)                                 # 1.2 V above MID
    early = time < 1e-9
    drain[early] = middle[early] + 3.0 * (1 + carrier[early])
    write_columns(run_folder / "psat.dat", time,
                  [carrier, RATED * carrier, 1.4 * flat, -0.02 * flat, 1.2 * flat, -0.01 * flat, drain, middle])
    assert post.main(["psat"]) == 0
    assert figures(capsys)["split_ratio"] == pytest.approx(0.8, abs=1e-3)


def test_psat_split_swapped_nodes_differ(run_folder, capsys):
    time = np.linspace(0, 3e-9, 30001)
    carrier = np.sin(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    middle = 0.5 * (1 + carrier)
    drain = middle + 0.6 * (1 + carrier)
    write_columns(run_folder / "psat.dat", time,
                  [carrier, RATED * carrier, 1.4 * flat, -0.02 * flat, 1.2 * flat, -0.01 * flat, middle, drain])
    assert post.main(["psat"]) == 0
    assert figures(capsys)["split_ratio"] == pytest.approx(1.2 / 2.2, abs=1e-3)


def test_psat_split_with_still_mid_fails(run_folder, capsys):
    time = np.linspace(0, 3e-9, 30001)
    carrier = np.sin(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    write_columns(run_folder / "psat.dat", time,
                  [carrier, RATED * carrier, 1.4 * flat, -0.02 * flat, 1.2 * flat, -0.01 * flat, 1 + carrier, 0 * flat])
    assert post.main(["psat"]) == 1
    assert "split_ratio" not in figures(capsys)


def test_psat_without_settling_has_no_value(run_folder, capsys):
    time = np.linspace(0, 3e-9, 30001)
    output = (1 - np.exp(-time / 2e-9)) * np.sin(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    write_columns(run_folder / "psat.dat", time, [output, output, flat, -flat, flat, -flat, flat, flat])
    assert post.main(["psat"]) == 1
    assert "pout_dbm" not in figures(capsys)


def test_missing_data_fails(run_folder, capsys):
    for bench in ("psat", "wakeup", "offstate", "stress", "stability", "chain", "settled"):
        assert post.main([bench]) == 1
    assert post.main(["nonsense"]) == 2


# -----------------------------------------------------------------------------
# stress
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_stress_picks_the_worst_pair_in_both_orders(run_folder, capsys, swap):
    time = np.linspace(0, 45e-9, 9001)
    wave = np.sin(2 * math.pi * 1e9 * time)
    low, high = 1.0 + 1.0 * wave, 2.2 + 2.2 * wave
    mid = high if swap else low
    drain = mid + (low if swap else high)
    g1 = np.full_like(time, 0.4)
    g2 = mid * 0.5 + 1.0
    enable = np.where(((time > 0.5e-9) & (time < 15.5e-9)) | ((time > 25.5e-9) & (time < 40.5e-9)), 1.2, 0.0)
    quiet = np.full_like(time, 0.5)
    write_columns(run_folder / "stress.dat", time, [drain, mid, g1, g2, enable] + [quiet] * 9)

    assert post.main(["stress"]) == 0
    values = figures(capsys)
    expected = max(np.max(np.abs(drain - mid)), np.max(np.abs(mid - g1)), np.max(np.abs(mid)),
                   np.max(np.abs(drain - g2)), np.max(np.abs(g2 - mid)))
    assert values["vpeak_v"] == pytest.approx(expected, rel=1e-3)
    assert values["split_ratio"] == pytest.approx(2.0 / 4.4 if swap else 4.4 / 2.0, rel=1e-3)


# -----------------------------------------------------------------------------
# wakeup
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_wakeup_reports_the_slower_burst(run_folder, capsys, taus):
    first_tau, second_tau = taus
    time = np.linspace(0, 40.5e-9, 400001)
    enable = np.where(((time > 0.5e-9) & (time < 15.5e-9)) | (time > 25.5e-9), 1.2, 0.0)
    envelope = np.where(time < 0.5e-9, 0.0,
               np.where(time < 15.5e-9, 1 - np.exp(-(time - 0.5e-9) / first_tau),
               np.where(time < 25.5e-9, 0.0, 1 - np.exp(-(time - 25.5e-9) / second_tau))))
    output = envelope * np.sin(2 * math.pi * F0 * time)
    write_columns(run_folder / "wakeup.dat", time, [output, enable])

    assert post.main(["wakeup"]) == 0
    values = figures(capsys)
    tau = max(taus)
    final = 1 - math.exp(-15e-9 / tau)
    slow = tau * math.log(1 / (1 - 10 ** (-1 / 20) * final))
    assert values["wakeup_ns"] == pytest.approx(1e9 * slow, abs=0.1)


# -----------------------------------------------------------------------------
# chain
# -----------------------------------------------------------------------------

def chain_record(folder, passed, at_strobe=-0.012, strobe_at=25.7e-9, end=68e-9):
    time = np.linspace(0, end, int(round(end / 0.5e-12)) + 1)
    pa_on = np.where((time > 5.7e-9) & (time < 35.8e-9), 1.2, 0.0)
    output = np.where(pa_on > 0, 0.9, 0.0) * np.sin(2 * math.pi * F0 * time)
    done = np.where(time > 65.1e-9, 1.2, 0.0)
    result = done * passed
    supply = np.full_like(time, 1.2)
    test = np.where((time > 4.3e-9) & (time < 14e-9), 1.2, 0.0)
    strobe = np.where(((time > strobe_at) & (time < strobe_at + 10e-9))
                      | ((time > 55.7e-9) & (time < 65.7e-9)), 1.2, 0.0)
    # The difference steps 0.2 ns after the first strobe, so a window on the
    # wrong side of its edge reads another value
    difference = np.where(time < strobe_at + 0.2e-9, at_strobe, 0.3)
    write_columns(folder / "chain.dat", time,
                  [output, done, result, pa_on, supply, test, strobe, difference])


@pytest.mark.parametrize("passed", [1, 0])
def test_chain_reads_done_and_pass(run_folder, capsys, passed):
    chain_record(run_folder, passed)
    assert post.main(["chain"]) == 0
    values = figures(capsys)
    assert values["selftest_pass"] == passed
    assert values["selftest_done"] == 1
    assert values["pout_dbm"] == pytest.approx(power_dbm_of(0.9), abs=0.02)
    assert values["vdiff_strobe_mv"] == pytest.approx(-12.0, abs=1e-3)
    assert values["strobe_after_pa_on_ns"] == pytest.approx(20.0, abs=0.01)


def test_chain_reads_a_done_that_never_rises_as_a_failed_test(run_folder, capsys):
    chain_record(run_folder, 1)
    data = np.loadtxt(run_folder / "chain.dat")
    data[:, 3] = 0.0
    np.savetxt(run_folder / "chain.dat", data)
    assert post.main(["chain"]) == 0
    values = figures(capsys)
    assert values["selftest_done"] == 0
    assert values["selftest_pass"] == 0


def test_chain_without_done_in_the_record_fails(run_folder, capsys):
    chain_record(run_folder, 1, end=66e-9)
    assert post.main(["chain"]) == 1


def test_chain_refuses_a_first_strobe_off_its_cycle(run_folder, capsys):
    # The settled bench reads where the first strobe comes, so a strobe a
    # cycle late must not pass
    chain_record(run_folder, 1, strobe_at=35.7e-9)
    assert post.main(["chain"]) == 1


def settled_record(folder, at_first=-0.012, settled=-0.010, strobe_at=45.7e-9, pa_off=None):
    time = np.linspace(0, 48e-9, 96001)
    pa_on = np.where(time > 5.7e-9, 1.2, 0.0)
    if pa_off is not None:
        pa_on = np.where(time > pa_off, 0.0, pa_on)
    output = np.where(pa_on > 0, 0.9, 0.0) * np.sin(2 * math.pi * F0 * time)
    supply = np.full_like(time, 1.2)
    strobe = np.where(time > strobe_at, 1.2, 0.0)
    # The difference holds one value in the window before 25.7 ns, another
    # in the window before the strobe, and a third elsewhere, so a window in
    # the wrong place reads another value
    difference = np.full_like(time, 0.3)
    difference = np.where((time > 25.0e-9) & (time <= 25.8e-9), at_first, difference)
    difference = np.where((time > strobe_at - 0.7e-9) & (time <= strobe_at + 0.1e-9), settled, difference)
    write_columns(folder / "settled.dat", time, [output, pa_on, supply, strobe, difference])


@pytest.mark.parametrize("pair", [(-0.012, -0.010), (-0.010, -0.012)])
def test_settled_compares_the_first_strobe_with_the_settled_one(run_folder, capsys, pair):
    settled_record(run_folder, *pair)
    assert post.main(["settled"]) == 0
    values = figures(capsys)
    assert values["vdiff_first_mv"] == pytest.approx(1e3 * pair[0], abs=1e-3)
    assert values["vdiff_settled_mv"] == pytest.approx(1e3 * pair[1], abs=1e-3)
    assert values["vdiff_change_mv"] == pytest.approx(2.0, abs=1e-3)
    assert values["settled_after_pa_on_ns"] == pytest.approx(40.0, abs=0.01)


def test_settled_refuses_a_strobe_at_the_first_cycle(run_folder, capsys):
    settled_record(run_folder, strobe_at=25.7e-9)
    assert post.main(["settled"]) == 1


def test_settled_refuses_a_pa_that_turns_off(run_folder, capsys):
    settled_record(run_folder, pa_off=40e-9)
    assert post.main(["settled"]) == 1


def power_dbm_of(peak):
    return 10 * math.log10(peak ** 2 / 100 / 1e-3)


# -----------------------------------------------------------------------------
# offstate
# -----------------------------------------------------------------------------

def test_offstate_sums_both_supplies_over_a_clock_period(run_folder, capsys):
    time = np.linspace(0, 13e-9, 13001)
    clock = np.where((time % 10e-9) > 1e-9, 0.0, 0.0) + np.where(((time - 1e-9) % 10e-9) < 5e-9, 1.32, 0.0)
    clock[time < 1e-9] = 0.0
    pulse = np.where(np.abs(time - 6e-9) < 0.5e-9, -10e-6, 0.0)          # 10 uA for 1 ns in the period
    write_columns(run_folder / "offstate.dat", time,
                  [np.full_like(time, 1.5), np.full_like(time, -0.2e-6), np.full_like(time, 1.32),
                   -0.3e-6 + pulse, clock])
    assert post.main(["offstate"]) == 0
    values = figures(capsys)
    assert values["ioff_ua"] == pytest.approx(0.2 + 0.3 + 1.0, abs=0.02)
    assert values["ioff_window_ns"] == pytest.approx(10.0, abs=0.05)


def test_offstate_without_two_clock_edges_fails(run_folder, capsys):
    time = np.linspace(0, 13e-9, 1301)
    flat = np.ones_like(time)
    write_columns(run_folder / "offstate.dat", time, [flat, -flat * 1e-6, flat, -flat * 1e-6, 0 * flat])
    assert post.main(["offstate"]) == 1
