#!/usr/bin/env python3
# ============================================================================
# fit.py   sg13_lv switch parameters for the Class-E sizing
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from design import ANALOG_TOP, LEAVES, read_cell, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "fit"
BUILD = ROOT / "build" / "fit"
OUTPUT = Path(__file__).resolve().parent / "fitted.json"

F0 = 24.125e9

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":     {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 1.20, "vddpa": 1.40},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 85, "vdd": 1.08, "vddpa": 1.30},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85, "vdd": 1.32, "vddpa": 1.50},
}

# ----------------------------------------------------------------------------
# Fit conditions
# ----------------------------------------------------------------------------

# Reference device: 100 um in 2 um fingers. Gate resistance of 150 ohm um
# covers the double-contacted fingers and the gate bus of a drawn switch.
WIDTH_UM = 100.0
FINGERS = 50
VDS_SMALL = 0.05
VON = 1.0
VDRAIN = 0.7
VWELL = 1.4
RG_W = 150.0

# On-phase gate drives: G1 peak, and G2 minimum with MID near VSS, both taken
# from the chain transient with VG2 at 0.95 VSW.
VGS_M1_ON = {"tt": 0.99, "ss_hot": 0.95, "ff_hot": 0.99}
VGS_M2_ON = {"tt": 0.98, "ss_hot": 0.94, "ff_hot": 1.01}

# Isolated well around a 250 um top device
WELL_REF_UM = 250.0
WELL_L = 66e-6
WELL_W = 6e-6

PERIODS_SETTLE = 8
PERIODS_MEASURE = 4

# Driver chain at the rated drive with DRV held at VDD and VSW loaded by a
# DC sink near the stack's feed current
DRIVE_DBM = 0.0
CHAIN_STOP = 4e-9
CHAIN_WINDOW = 1e-9
CHAIN_SINK = 30e-3
CHAIN_LOAD = 20.0            # resistive DRV load of the second run, ohm
SUPPLY_FEED = "200p", 0.3


def corner_header(corner):
    """Corner header text, or the file named by $FIT_HEADER_DIR/<corner>.spi."""
    header_dir = os.environ.get("FIT_HEADER_DIR")
    if header_dir:
        return f".include {Path(header_dir) / (corner + '.spi')}\n"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    spec = CORNERS[corner]
    return (
        f".lib {models / 'cornerMOSlv.lib'} {spec['mos']}\n"
        f".lib {models / 'cornerMOShv.lib'} {spec['mos']}\n"
        f".lib {models / 'cornerRES.lib'} {spec['res']}\n"
        f".lib {models / 'cornerCAP.lib'} {spec['cap']}\n"
        f".lib {models / 'cornerHBT.lib'} {spec['cap'].replace('cap_', 'hbt_')}\n"
        f".lib {models / 'cornerDIO.lib'} dio_{spec['mos'][4:]}\n"
        f".temp {spec['temp']}\n"
        f".param vdd={spec['vdd']} vddpa={spec['vddpa']}\n"
    )


def wrapper(corner, deck):
    params = {
        "wfit": f"{WIDTH_UM}u",
        "ngfit": FINGERS,
        "f0": F0,
        "von": VON,
        "vds_small": VDS_SMALL,
        "vdrain": VDRAIN,
        "vmid": VDRAIN,
        "vwell": VWELL,
        "rg_w": RG_W,
        "lbox": WELL_L,
        "wbox": WELL_W,
        "tstart": PERIODS_SETTLE / F0,
        "tstop": (PERIODS_SETTLE + PERIODS_MEASURE) / F0,
    }
    lines = [f"* {deck} at {corner}", corner_header(corner).rstrip()]
    lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
    for name in ("wfit", "f0", "von", "vds_small", "tstart", "tstop", "vdd"):
        lines.append(f".csparam {name}={{{name}}}")
    lines.append(f".include {DECKS / (deck + '.sp')}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(corner, deck):
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {osdi}\n" for osdi in osdi_files())
    )
    path = folder / f"{deck}.sp"
    path.write_text(wrapper(corner, deck))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    (folder / f"{deck}.log").write_text(done.stdout + done.stderr)
    results = {}
    for name, value in re.findall(r"^RESULT (\w+) (\S+)\s*$", done.stdout, re.M):
        results.setdefault(name, []).append(float(value))
    return folder, results


def chain_deck(corner, load):
    """The analog top without the stack and L_D, DRV on a load to VDD and VSW loaded."""
    top = subcircuits(ANALOG_TOP.read_text())["ridspa_analog"]
    lines = []
    for item in top["elements"]:
        if item["model"] == "ridspa_stack" or (item["model"] == "ridspa_coil" and "DRV" in item["nodes"]):
            continue
        params = " ".join(f"{k}={v}" for k, v in item["params"].items())
        lines.append(f"{item['name']} {' '.join(item['nodes'])} {item['model']} {params}")
    coil_params = " ".join(f"{k}={v}" for k, v in top["params"].items())
    leaves = sorted({item["model"] for item in top["elements"]} - {"ridspa_stack", "ridspa_coil"})
    inductance, resistance = SUPPLY_FEED
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (DRIVE_DBM / 10))
    return "\n".join([
        f"* driver chain at {corner}",
        corner_header(corner).rstrip(),
        f".include {ANALOG_TOP.parent / 'ridspa_coil.spice'}",
        *(f".include {LEAVES / (leaf + '.spice')}" for leaf in leaves),
        f".subckt ridspa_chain_fit {' '.join(top['ports'])} {coil_params}",
        *lines,
        "vhold DRV HOLD 0",
        f"rhold HOLD VDD {max(load, 1e-3)}",
        f"isink VSW VSS {CHAIN_SINK}",
        ".ends ridspa_chain_fit",
        "vpa    vddpa_source 0  {vddpa}",
        f"lpa    vddpa_source vddpa_feed {inductance}",
        f"rpa    vddpa_feed vddpa {resistance}",
        "vdd    vdd_source 0  {vdd}",
        f"ldd    vdd_source vdd_feed {inductance}",
        f"rdd    vdd_feed vdd {resistance}",
        f"vrf    rfsrc 0 sin(0 {amplitude:.6f} {F0})",
        "rsrc   rfsrc rfin 50",
        "rload  rfout 0 50",
        "vpaon  pa_on 0 {vdd}",
        "vdeton det_on 0 0",
        "vstb   strobe 0 0",
        "xfit   rfin rfout vddpa vdd 0 pa_on det_on strobe flag ridspa_chain_fit",
        ".options method=trap reltol=1e-4",
        ".control",
        f"tran 0.25p {CHAIN_STOP} 0 1p",
        "wrdata chain.txt i(vpa) i(vdd) v(xfit.vsw) v(xfit.vg1) i(v.xfit.vhold) v(xfit.drv) v(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def run_chain(corner, load):
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.sp").write_text(chain_deck(corner, load))
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "chain.log").write_text(done.stdout + done.stderr)
    path = folder / "chain.txt"
    if done.returncode != 0 or not path.exists():
        sys.exit(f"fit: error: chain at {corner} did not run, see {folder / 'chain.log'}")
    data = np.loadtxt(path)
    path.unlink()
    time = data[:, 0]
    i_pa, i_dd, v_sw, v_g1, i_hold, v_drv, v_dd = (data[:, 2 * n + 1] for n in range(7))

    # Whole periods at the end, on an even grid
    periods = int(round(CHAIN_WINDOW * F0))
    grid = CHAIN_STOP - periods / F0 + np.arange(periods * 64) / (64 * F0)
    even = lambda wave: np.interp(grid, time, wave)
    fundamental = lambda wave: 2 * np.mean(even(wave) * np.exp(-2j * np.pi * F0 * grid))
    current_pa = -np.mean(even(i_pa))
    return {"i": fundamental(i_hold), "v": fundamental(v_drv), "p_vdd": -CORNERS[corner]["vdd"] * np.mean(even(i_dd)),
            "i_pa": current_pa, "vsw": np.mean(even(v_sw)), "vg1": np.mean(even(v_g1))}


def fit_chain(corner):
    held = run_chain(corner, 0.0)
    loaded = run_chain(corner, CHAIN_LOAD)

    # Norton source with the output admittance seen at a large DRV swing,
    # and the VDD power falling linearly with that swing
    admittance = (held["i"] - loaded["i"]) / loaded["v"]
    vddpa = CORNERS[corner]["vddpa"]
    return {
        "i_drive_a": round(float(abs(held["i"])), 6),
        "g_drive_s": round(float(admittance.real), 6),
        "c_drive_f": float(f"{admittance.imag / (2 * np.pi * F0):.5g}"),
        "p_vdd_w": round(float(held["p_vdd"]), 7),
        "p_vdd_slope_w_per_v": round(float((loaded["p_vdd"] - held["p_vdd"]) / abs(loaded["v"])), 7),
        "i_vddpa_aux_a": round(float(held["i_pa"] - CHAIN_SINK), 7),
        "r_supply_ohm": round(float((vddpa - held["vsw"]) / held["i_pa"]), 4),
        "vg1_v": round(float(held["vg1"]), 4),
    }


def fit_passives(corner):
    _, passive = run(corner, "passive")
    r_a, r_b, r_c = (need(passive, name, corner, "passive")[0] for name in ("r_2_2", "r_2_20", "r_8_2"))
    c_large, c_small = (need(passive, name, corner, "passive")[0] for name in ("c_30", "c_10"))

    # R = sheet l / w + end / w, and C = area w l + edge 2 (w + l)
    matrix = np.array([[2 / 2, 1 / 2], [20 / 2, 1 / 2], [2 / 8, 1 / 8]])
    (sheet, end), *_ = np.linalg.lstsq(matrix, np.array([r_a, r_b, r_c]), rcond=None)
    area, edge = np.linalg.solve(np.array([[900.0, 120.0], [100.0, 40.0]]), np.array([c_large, c_small]) * 1e15)
    return {"rppd_sheet_ohm": round(float(sheet), 3), "rppd_end_ohm_um": round(float(end), 3),
            "cmim_ff_per_um2": round(float(area), 6), "cmim_edge_ff_per_um": round(float(edge), 6)}


def osdi_files():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return [osdi / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


def need(results, name, corner, deck):
    if name not in results:
        sys.exit(f"fit: error: {deck} at {corner} printed no {name}")
    return results[name]


def fit_corner(corner):
    folder, _ = run(corner, "ron")
    table = np.loadtxt(folder / "ron.txt")
    if table.ndim != 2 or table.shape[0] < 10:
        sys.exit(f"fit: error: ron at {corner} wrote no sweep")

    _, cout = run(corner, "cout")
    _, cin = run(corner, "cin")
    _, pin = run(corner, "pin")
    _, well = run(corner, "iso")
    _, cgd = run(corner, "cgd")

    folder, _ = run(corner, "iv")
    sweep = np.loadtxt(folder / "iv.txt")
    if sweep.ndim != 2 or sweep.shape[0] < 100:
        sys.exit(f"fit: error: iv at {corner} wrote no sweep")
    vgs_axis = np.unique(np.round(sweep[:, 1], 4))
    vds_axis = np.unique(np.round(sweep[:, 3], 4))
    current = sweep[:, 5].reshape(len(vgs_axis), len(vds_axis))

    cout_f = float(np.mean(need(cout, "cout", corner, "cout")))
    cin_f = 0.5 * (need(cin, "cin_off", corner, "cin")[0] + need(cin, "cin_on", corner, "cin")[0])
    pin_w = need(pin, "pin", corner, "pin")[0]
    c_well = need(well, "c_well", corner, "iso")[0]
    c_drain = need(well, "c_drain_total", corner, "iso")[0]

    ron_at = lambda vgs: round(float(np.interp(vgs, table[:, 0], table[:, 1])), 2)
    return {
        "vgs_m1_on_v": VGS_M1_ON[corner],
        "ron_w_m1_ohm_um": ron_at(VGS_M1_ON[corner]),
        "vgs_m2_on_v": VGS_M2_ON[corner],
        "ron_w_m2_ohm_um": ron_at(VGS_M2_ON[corner]),
        "ron_w_ohm_um": {"vgs_v": [round(v, 4) for v in table[:, 0]],
                         "value": [round(v, 2) for v in table[:, 1]]},
        "cout_ff_per_um": round(cout_f * 1e15 / WIDTH_UM, 5),
        "cin_ff_per_um": round(cin_f * 1e15 / WIDTH_UM, 5),
        "cgd_off_ff_per_um": round(need(cgd, "cgd_off", corner, "cgd")[0] * 1e15 / WIDTH_UM, 5),
        "cgd_on_ff_per_um": round(need(cgd, "cgd_on", corner, "cgd")[0] * 1e15 / WIDTH_UM, 5),
        "k_drive": round(pin_w / (F0 * cin_f * VON ** 2), 5),
        "well_ff_per_um": round(c_well * 1e15 / WELL_REF_UM, 5),
        "nwell_sub_ff_per_um": round((c_drain - c_well) * 1e15 / WELL_REF_UM, 5),
        "id_a_per_um": {"vgs_v": [round(v, 4) for v in vgs_axis],
                        "vds_v": [round(v, 4) for v in vds_axis],
                        "value": [[float(f"{x / WIDTH_UM:.5g}") for x in row] for row in current]},
        **fit_passives(corner),
        **fit_chain(corner),
    }


def design_stamp():
    """Driver-side netlist text that the chain fit was taken from."""
    top = subcircuits(ANALOG_TOP.read_text())["ridspa_analog"]
    leaves = sorted({item["model"] for item in top["elements"]} - {"ridspa_stack", "ridspa_coil"})
    stamp = {"top_params": top["params"]}
    for leaf in leaves:
        stamp[leaf] = read_cell(LEAVES / (leaf + ".spice"), leaf)["elements"]
    return stamp


def main():
    fitted = {
        "generated_by": "sizing/fit.py",
        "conditions": {
            "l_um": 0.13, "width_um": WIDTH_UM, "fingers": FINGERS, "f0_hz": F0,
            "vds_triode_v": VDS_SMALL, "von_v": VON, "vdrain_v": VDRAIN, "rg_ohm_um": RG_W,
            "well_box_um": [WELL_L * 1e6, WELL_W * 1e6], "well_ref_width_um": WELL_REF_UM,
            "iv_vds_v": [0.0, 4.6], "iv_vgs_v": [0.0, 2.2], "drive_dbm": DRIVE_DBM, "chain_sink_a": CHAIN_SINK, "chain_load_ohm": CHAIN_LOAD,
        },
        "design": design_stamp(),
        "corners": {},
    }
    for corner in CORNERS:
        fitted["corners"][corner] = fit_corner(corner)
        c = fitted["corners"][corner]
        print(f"{corner:7s} ron_w M1 {c['ron_w_m1_ohm_um']:7.1f}  M2 {c['ron_w_m2_ohm_um']:7.1f} ohm um   cout {c['cout_ff_per_um']:.3f} fF/um   "
              f"cin {c['cin_ff_per_um']:.3f} fF/um   cgd {c['cgd_off_ff_per_um']:.3f} to {c['cgd_on_ff_per_um']:.3f} fF/um   k {c['k_drive']:.4f}   drive {c['i_drive_a'] * 1e3:.1f} mA  {1 / max(c['g_drive_s'], 1e-9):.0f} ohm  {c['c_drive_f'] * 1e15:.0f} fF   VDD {c['p_vdd_w'] * 1e3:.1f} mW   "
              f"VG1 {c['vg1_v']:.3f} V   supply {c['r_supply_ohm']:.2f} ohm   well {c['well_ff_per_um']:.3f} fF/um")

    OUTPUT.write_text(json.dumps(fitted, indent=1) + "\n")


if __name__ == "__main__":
    main()
