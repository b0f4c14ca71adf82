#!/usr/bin/env python3
# ============================================================================
# size.py   loss-aware Class-E-like sizing of the two-device stack
# ============================================================================

import json
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

FITTED = Path(__file__).resolve().parent / "fitted.json"

DEFAULTS = {"STACK": "2", "F0": "24.125e9", "PSAT_MIN_DBM": "9.5", "GRID": "full"}

# ----------------------------------------------------------------------------
# Fixed design conditions
# ----------------------------------------------------------------------------

R_LOAD = 50.0
COIL_Q = 15.0
C0 = 1.0e-12                 # output DC block, part of the series network
VG2_RATIO = 0.95             # VG2 divider ratio on the switched supply
R_G2 = 300.0                 # rppd feed of G2

# Driver side: the driver is current limited, so it is the fitted Norton
# source at DRV, with L_D and Cc as drawn.
VG1 = 0.70
R_G1 = 200.0                 # rppd feed of G1
C_COUPLE = 4.0e-12           # Cc
L_DRIVE = 50e-12             # L_D
W_DRIVER = 120.0             # MD width, um
C_WIRE_G1 = 10e-15
C_WIRE_DRV = 10e-15

C_WIRE_MID = 20e-15
C_WIRE_D = 20e-15
SWITCH_DROP_DB = 0.45
VDS_LIMIT = 4.5
VDG1_LIMIT = 2.3
SPLIT_RANGE = (0.95, 1.05)
L0_MIN = 20e-12              # shortest output coil the explicit solver resolves

# Supply and cap scale of each corner. cap_bcs makes cmim 10 % low.
CORNERS = {
    "tt":     {"vsw": 1.40, "cap_scale": 1.0},
    "ss_hot": {"vsw": 1.30 * 10 ** (-SWITCH_DROP_DB / 20), "cap_scale": 1.1},
    "ff_hot": {"vsw": 1.50, "cap_scale": 0.9},
}

# ----------------------------------------------------------------------------
# Sweep grids
# ----------------------------------------------------------------------------

STEPS = 160
PERIODS = 8
GRIDS = {
    "full":   {"w1_um": np.arange(300.0, 701.0, 100.0), "w2_ratio": np.array([0.5, 0.64, 0.8, 1.0]),
               "l_feed": np.array([0.06e-9, 0.09e-9, 0.12e-9, 0.16e-9, 0.22e-9])},
    "coarse": {"w1_um": np.array([400.0, 550.0]), "w2_ratio": np.array([0.64]),
               "l_feed": np.array([0.11e-9, 0.16e-9])},
}
PHASE_GRID = np.radians(np.arange(0.0, 360.0, 15.0))
CURRENT_GRID = np.linspace(5e-3, 95e-3, 16)
CANDIDATES = 3
C2_RATIOS = np.array([0.5, 0.8, 1.2, 1.8, 2.7, 4.0, 6.0])   # C2 over the M2 gate capacitance


class ArgumentError(Exception):
    pass


def parse_args(argv):
    values = dict(DEFAULTS)
    for arg in argv:
        if "=" not in arg:
            raise ArgumentError(f"expected KEY=VALUE, got '{arg}'")
        key, value = arg.split("=", 1)
        if key not in DEFAULTS:
            raise ArgumentError(f"unknown key '{key}'")
        values[key] = value

    try:
        stack = int(values["STACK"])
    except ValueError:
        raise ArgumentError(f"STACK must be an integer, got '{values['STACK']}'") from None
    if stack != 2:
        raise ArgumentError(f"only STACK=2 is supported, got {stack}")

    try:
        f0 = float(values["F0"])
        psat_min = float(values["PSAT_MIN_DBM"])
    except ValueError as error:
        raise ArgumentError(f"not a number: {error}") from None
    if not np.isfinite(f0) or not 1e9 <= f0 <= 100e9:
        raise ArgumentError(f"F0 out of range 1e9 to 100e9: '{values['F0']}'")
    if not np.isfinite(psat_min):
        raise ArgumentError("PSAT_MIN_DBM must be finite")
    if values["GRID"] not in GRIDS:
        raise ArgumentError(f"GRID must be one of {', '.join(GRIDS)}, got '{values['GRID']}'")
    return stack, f0, psat_min, GRIDS[values["GRID"]]


# ----------------------------------------------------------------------------
# Device parameters
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, corner, data, f0):
        fit_f0 = data["conditions"]["f0_hz"]
        if abs(f0 / fit_f0 - 1) > 0.05:
            raise ArgumentError(f"fitted.json was fitted at {fit_f0:g} Hz, not near F0={f0:g}")
        entry = data["corners"][corner]
        if "id_a_per_um" not in entry:
            raise ArgumentError("fitted.json has no drain current table, run sizing/fit.py")
        self.cout = entry["cout_ff_per_um"] * 1e-15
        self.cin = entry["cin_ff_per_um"] * 1e-15
        self.cgd_off = entry["cgd_off_ff_per_um"] * 1e-15
        self.cgd = 0.5 * (self.cgd_off + entry["cgd_on_ff_per_um"] * 1e-15)
        self.cdb = self.cout - self.cgd_off
        self.k = entry["k_drive"]
        self.i_drive = entry["i_drive_a"]
        self.well = entry["well_ff_per_um"] * 1e-15
        self.nwell = entry["nwell_sub_ff_per_um"] * 1e-15

        table = entry["id_a_per_um"]
        self.vgs_axis = np.array(table["vgs_v"])
        self.vds_axis = np.array(table["vds_v"])
        self.id_table = np.array(table["value"])
        self.vgs_step = self.vgs_axis[1] - self.vgs_axis[0]
        self.vds_step = self.vds_axis[1] - self.vds_axis[0]
        self.flat = self.id_table.ravel()
        self.flat_dy = np.append(np.diff(self.flat), 0.0)

    def current(self, vgs, vds):
        """Drain current per um, bilinear in the fitted table."""
        # Reverse conduction swaps drain and source of the symmetric device
        reverse = vds < 0
        vgs = np.where(reverse, vgs - vds, vgs)
        vds = np.abs(vds)

        x = np.clip((vgs - self.vgs_axis[0]) / self.vgs_step, 0, len(self.vgs_axis) - 1.0001)
        y = np.clip((vds - self.vds_axis[0]) / self.vds_step, 0, len(self.vds_axis) - 1.0001)
        i = x.astype(np.intp)
        j = y.astype(np.intp)
        fx = x - i
        fy = y - j
        corner = i * self.vds_axis.size + j
        low = self.flat[corner]
        low += fy * self.flat_dy[corner]
        high = self.flat[corner + self.vds_axis.size]
        high += fy * self.flat_dy[corner + self.vds_axis.size]
        value = low + fx * (high - low)
        return np.where(reverse, -value, value)


def load_devices(f0):
    if not FITTED.exists():
        raise ArgumentError(f"{FITTED.name} missing, run sizing/fit.py")
    data = json.loads(FITTED.read_text())
    return {corner: Device(corner, data, f0) for corner in CORNERS}


def dbm(watts):
    return 10 * np.log10(np.maximum(watts, 1e-12) / 1e-3)


def phasor(wave, f0, t):
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * f0 * t), axis=-1)


# ----------------------------------------------------------------------------
# Periodic steady state of the stack
# ----------------------------------------------------------------------------

def steady_state(device, corner, f0, w1, w2, l_feed, c2, load):
    """Settled last period of the stack for arrays of designs.

    Nodes MID, D, G2, DRV and G1 share one capacitance matrix. G2 floats on
    C2 and the M2 gate around VG2, G1 is driven through Cc and carries the
    Miller charge of M1. load is ("current", i_cos, i_sin), a forced load
    current Ic cos - Is sin leaving D, or ("network", l0, r_series), the
    series L0 and C0 into 50 ohm.
    """
    vsw = CORNERS[corner]["vsw"]
    scale = CORNERS[corner]["cap_scale"]
    w1, w2, l_feed, c2 = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (w1, w2, l_feed, c2)))
    count = w1.size
    r_feed = 2 * np.pi * f0 * l_feed / COIL_Q
    r_drive = 2 * np.pi * f0 * L_DRIVE / COIL_Q
    vg2_dc = VG2_RATIO * vsw

    # Capacitance matrix over MID, D, G2, DRV, G1
    d = device
    gate_loss = 8 * d.k * f0 * d.cin * w1
    branches = [
        (0, None, d.cdb * w1 + C_WIRE_MID),
        (0, 1, (d.well + d.cdb) * w2),
        (1, None, d.nwell * w2 + C_WIRE_D),
        (2, 0, np.maximum(d.cin - d.cgd, 0.2 * d.cin) * w2),
        (2, 1, d.cgd * w2),
        (2, None, c2 * scale),
        (3, None, np.full(count, d.cout * W_DRIVER + C_WIRE_DRV)),
        (3, 4, np.full(count, C_COUPLE * scale)),
        (4, None, np.maximum(d.cin - d.cgd, 0.2 * d.cin) * w1 + C_WIRE_G1),
        (4, 0, d.cgd * w1),
    ]
    matrix = np.zeros((count, 5, 5))
    for a, b, value in branches:
        matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value
    inverse = np.ascontiguousarray(np.linalg.inv(matrix).transpose(1, 2, 0))

    period = 1.0 / f0
    h = period / STEPS
    omega = 2 * np.pi * f0
    phase = omega * h * np.arange(2 * STEPS + 1) / 2
    drive_wave = d.i_drive * np.sin(phase)

    forced = load[0] == "current"
    if forced:
        i_cos, i_sin = (np.broadcast_to(np.asarray(x, dtype=float), (count,)) for x in load[1:])
        load_wave = np.cos(phase)[:, None] * i_cos - np.sin(phase)[:, None] * i_sin
    else:
        l0, r_series = (np.broadcast_to(np.asarray(x, dtype=float), (count,)) for x in load[1:])
        c0 = C0 * scale

    # State: MID, D, G2, DRV (from VDD), G1, feed, L_D and L0 currents, C0
    def rates(half_step, state):
        vm, vd, vg, v_drv, vg1, i_feed, i_coil, i_out, v_c0 = state
        i1 = w1 * d.current(vg1, vm)
        i2 = w2 * d.current(vg - vm, vd - vm)
        i_load = load_wave[half_step] if forced else i_out
        charge = np.stack([
            i2 - i1,
            i_feed - i2 - i_load,
            (vg2_dc - vg) / R_G2,
            -drive_wave[half_step] - i_coil,
            (VG1 - vg1) * (1 / R_G1 + gate_loss),
        ])
        rate = list(np.einsum("rcn,cn->rn", inverse, charge))
        rate.append((vsw - vd - r_feed * i_feed) / l_feed)
        rate.append((v_drv - r_drive * i_coil) / L_DRIVE)
        if forced:
            rate += [0.0, 0.0]
        else:
            rate += [(vd - v_c0 - (R_LOAD + r_series) * i_out) / l0, i_out / c0]
        return rate, i1, i2

    # Start near the DC point
    start_current = np.hypot(i_cos, i_sin) if forced else np.full(count, 0.02)
    state = [np.full(count, 0.5 * vsw), np.full(count, vsw), np.full(count, vg2_dc), np.zeros(count),
             np.full(count, VG1), 0.5 * start_current, np.zeros(count), np.zeros(count), np.full(count, vsw)]
    names = ("vm", "vd", "vg", "v_drv", "vg1", "i_feed", "i_coil", "i_out")
    record = {name: np.empty((count, STEPS)) for name in names + ("i1", "i2")}

    for cycle in range(PERIODS):
        last = cycle == PERIODS - 1
        g2_sum = np.zeros(count)
        g1_sum = np.zeros(count)
        for k in range(STEPS):
            rate_now, i1, i2 = rates(2 * k, state)
            guess = [s + h * r for s, r in zip(state, rate_now)]
            rate_next, _, _ = rates(2 * k + 2, guess)
            if last:
                for name, value in zip(names, state):
                    record[name][:, k] = value
                record["i1"][:, k] = i1
                record["i2"][:, k] = i2
            g2_sum += state[2]
            g1_sum += state[4]
            state = [s + 0.5 * h * (a + b) for s, a, b in zip(state, rate_now, rate_next)]

        # Both gates sit on resistive feeds of about 1 ns, so their means must
        # end at VG2 and VG1. Shifting them once a period skips that settling.
        if not last:
            state[2] = state[2] + vg2_dc - g2_sum / STEPS
            state[4] = state[4] + VG1 - g1_sum / STEPS

    record["t"] = np.arange(STEPS) * h
    if forced:
        record["i_out"] = load_wave[0:2 * STEPS:2].T
    record["vsw"] = vsw
    record["r_feed"] = r_feed
    return record


def figures(record, f0, r_series, device, w1):
    """Power figures from one settled period."""
    vsw = record["vsw"]
    vm, vd, i_out = record["vm"], record["vd"], record["i_out"]
    out = phasor(i_out, f0, record["t"])
    p_out = 0.5 * np.abs(out) ** 2 * R_LOAD
    p_dc = vsw * np.mean(record["i_feed"], axis=-1)
    p_switch = np.mean(record["i1"] * vm + record["i2"] * (vd - vm), axis=-1)
    p_feed = record["r_feed"] * np.mean(record["i_feed"] ** 2, axis=-1)
    p_series = r_series * np.mean(i_out ** 2, axis=-1)
    swing = record["vg1"].max(axis=-1) - record["vg1"].min(axis=-1)
    p_in = device.k * f0 * device.cin * w1 * swing ** 2
    p_loss = p_switch + p_feed + p_series
    pae = 1 - p_loss / p_dc - p_in / p_dc
    vds2 = vd - vm
    return {"p_out": p_out, "p_dc": p_dc, "p_in": p_in, "pae": pae,
            "p_switch": p_switch, "p_feed": p_feed, "p_series": p_series,
            "v_peak": vd.max(axis=-1), "vmid_peak": vm.max(axis=-1),
            "split": vds2.max(axis=-1) / np.maximum(vm.max(axis=-1), 1e-3),
            "vdg1": (vm - record["vg1"]).max(axis=-1),
            "vgs2_on": (record["vg"] - vm).max(axis=-1),
            "g1_low": record["vg1"].min(axis=-1), "g1_high": record["vg1"].max(axis=-1),
            "z_drain": phasor(vd, f0, record["t"]) / out}


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def best_loads(devices, f0, w1, w2, l_feed, c2):
    """Best tt load at 50 ohm for every geometry, from forced load currents."""
    omega = 2 * np.pi * f0
    geometries = w1.size
    phases, currents = len(PHASE_GRID), len(CURRENT_GRID)
    phase = np.broadcast_to(PHASE_GRID[None, :, None], (geometries, phases, currents))
    current = np.broadcast_to(CURRENT_GRID[None, None, :], (geometries, phases, currents))
    shape = (geometries, phases, currents)
    expand = lambda x: np.broadcast_to(x[:, None, None], shape).ravel()

    record = steady_state(devices["tt"], "tt", f0, expand(w1), expand(w2), expand(l_feed), expand(c2),
                          ("current", (current * np.cos(phase)).ravel(), (current * np.sin(phase)).ravel()))
    z = phasor(record["vd"], f0, record["t"]).reshape(shape) / (current * np.exp(1j * phase))
    l0 = (z.imag + 1 / (omega * C0)) / omega
    r_series = omega * np.maximum(l0, 0) / COIL_Q
    error = z.real - R_LOAD - r_series
    p_dc = (record["vsw"] * record["i_feed"].mean(axis=-1)).reshape(shape)
    p_loss = (np.mean(record["i1"] * record["vm"] + record["i2"] * (record["vd"] - record["vm"]), axis=-1)
              + record["r_feed"] * np.mean(record["i_feed"] ** 2, axis=-1)).reshape(shape)
    p_loss = p_loss + 0.5 * current ** 2 * r_series
    pae = 1 - p_loss / p_dc

    # First crossing of 50 ohm along the current axis, interpolated
    crossing = (error[..., :-1] > 0) & (error[..., 1:] <= 0)
    first = np.argmax(crossing, axis=-1)
    found = crossing.any(axis=-1)
    g, p = np.indices(first.shape)
    e0, e1 = error[g, p, first], error[g, p, first + 1]
    frac = np.clip(e0 / np.where(e0 != e1, e0 - e1, 1.0), 0, 1)
    pick = lambda x: x[g, p, first] + frac * (x[g, p, first + 1] - x[g, p, first])
    l0_at = pick(l0)
    pae_at = np.where(found & (l0_at >= L0_MIN) & (pick(p_dc) > 0), pick(pae), -np.inf)

    # Several load phases per geometry go on, because the best at tt may miss
    # the ss_hot power budget while a neighbour meets it.
    ranked = np.argsort(-pae_at, axis=1)[:, :CANDIDATES]
    rows = np.repeat(np.arange(geometries), CANDIDATES)
    cols = ranked.ravel()
    keep = np.isfinite(pae_at[rows, cols])
    rows, cols = rows[keep], cols[keep]
    return rows, {"l0": l0_at[rows, cols], "current": pick(current)[rows, cols],
                  "phase": PHASE_GRID[cols]}


def fixed_load(devices, corner, f0, w1, w2, l_feed, c2, l0):
    omega = 2 * np.pi * f0
    r_series = omega * l0 / COIL_Q
    record = steady_state(devices[corner], corner, f0, w1, w2, l_feed, c2, ("network", l0, r_series))
    return figures(record, f0, r_series, devices[corner], w1)


def split_c2(devices, f0, w1, w2, l_feed, l0):
    """C2 that splits the ff_hot drain peak equally, interpolated in log C2."""
    ratios = len(C2_RATIOS)
    c_gate = devices["ff_hot"].cin * w2
    expand = lambda x: np.repeat(x, ratios)
    c2 = (c_gate[:, None] * C2_RATIOS[None, :]).ravel()
    ff = fixed_load(devices, "ff_hot", f0, expand(w1), expand(w2), expand(l_feed), c2, expand(l0))
    split = ff["split"].reshape(-1, ratios)
    log_c2 = np.log(c2.reshape(-1, ratios))

    # A split that never crosses 1.0 within the C2 range is out of C2's
    # reach, and the nearest value is kept only for the printout.
    chosen = np.empty(w1.size)
    reached = np.zeros(w1.size, dtype=bool)
    for n in range(w1.size):
        above = np.nonzero(split[n] >= 1.0)[0]
        if len(above) == 0 or above[0] == 0:
            chosen[n] = np.exp(log_c2[n, np.argmin(np.abs(split[n] - 1.0))])
            continue
        reached[n] = True
        j = above[0]
        curve = PchipInterpolator(log_c2[n], split[n] - 1.0)
        chosen[n] = np.exp(brentq(curve, log_c2[n, j - 1], log_c2[n, j]))
    return chosen, reached


def sweep(devices, f0, grid):
    w1, ratio, l_feed = (x.ravel() for x in np.meshgrid(grid["w1_um"], grid["w2_ratio"], grid["l_feed"], indexing="ij"))
    w2 = w1 * ratio

    # Load at tt with C2 at three times the M2 gate, then C2 for the split at ff_hot
    rows, loads = best_loads(devices, f0, w1, w2, l_feed, 3.0 * devices["tt"].cin * w2)
    if rows.size == 0:
        return None
    w1, w2, l_feed = w1[rows], w2[rows], l_feed[rows]
    c2, reached = split_c2(devices, f0, w1, w2, l_feed, loads["l0"])

    result = {"reached": reached, "w1": w1, "w2": w2, "l_feed": l_feed, "c2": c2, "l0": loads["l0"],
              "current": loads["current"], "phase": loads["phase"]}
    for corner in CORNERS:
        result[corner] = fixed_load(devices, corner, f0, w1, w2, l_feed, c2, loads["l0"])
    return result


def feasible(result, psat_min_dbm):
    ff, ss = result["ff_hot"], result["ss_hot"]
    return (result["reached"] & (ff["v_peak"] <= VDS_LIMIT)
            & (ff["split"] >= SPLIT_RANGE[0]) & (ff["split"] <= SPLIT_RANGE[1])
            & (ff["vdg1"] < VDG1_LIMIT)
            & (dbm(ss["p_out"]) >= psat_min_dbm)
            & np.isfinite(result["tt"]["pae"]))


def main(argv):
    try:
        _, f0, psat_min, grid = parse_args(argv)
        devices = load_devices(f0)
    except ArgumentError as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 2

    result = sweep(devices, f0, grid)
    if result is None:
        print("size: error: no geometry reaches 50 ohm at tt", file=sys.stderr)
        return 1
    ok = feasible(result, psat_min)
    if not ok.any():
        n = int(np.argmax(result["ss_hot"]["p_out"]))
        print(f"size: error: no point meets the constraints; highest ss_hot Psat "
              f"{dbm(result['ss_hot']['p_out'][n]):.2f} dBm at W1 {result['w1'][n]:.0f} um", file=sys.stderr)
        return 1
    n = int(np.argmax(np.where(ok, result["tt"]["pae"], -np.inf)))
    tt, ss, ff = (result[corner] for corner in ("tt", "ss_hot", "ff_hot"))
    z = tt["z_drain"][n]

    print("STACK                2")
    print(f"F0                   {f0 / 1e9:.3f} GHz")
    print(f"W1                   {result['w1'][n]:.0f} um")
    print(f"W2                   {result['w2'][n]:.0f} um")
    print(f"L_F                  {result['l_feed'][n] * 1e12:.0f} pH")
    print(f"C2                   {result['c2'][n] * 1e15:.0f} fF")
    print(f"L0                   {result['l0'][n] * 1e12:.0f} pH  (with C0 {C0 * 1e12:.2f} pF)")
    print(f"Z_drain              {z.real:.1f} {z.imag:+.1f}j ohm")
    print(f"Load current         {result['current'][n] * 1e3:.1f} mA at {np.degrees(result['phase'][n]):.0f} deg")
    print(f"Pout tt              {dbm(tt['p_out'][n]):.2f} dBm")
    print(f"PAE tt               {100 * tt['pae'][n]:.1f} %  (PDC {tt['p_dc'][n] * 1e3:.1f} mW, Pin {tt['p_in'][n] * 1e3:.2f} mW)")
    print(f"Losses tt            switch {tt['p_switch'][n] * 1e3:.1f}  feed {tt['p_feed'][n] * 1e3:.1f}  "
          f"L0 {tt['p_series'][n] * 1e3:.1f} mW")
    print(f"Drain peak tt        {tt['v_peak'][n]:.2f} V")
    print(f"Split tt             {tt['split'][n]:.3f}")
    print(f"Pout ff_hot          {dbm(ff['p_out'][n]):.2f} dBm  (PDC {ff['p_dc'][n] * 1e3:.1f} mW)")
    print(f"Drain peak ff_hot    {ff['v_peak'][n]:.2f} V  (limit {VDS_LIMIT} V, 1.5 V, cap bcs)")
    print(f"Split ff_hot         {ff['split'][n]:.3f}")
    print(f"Vdg1 ff_hot          {ff['vdg1'][n]:.2f} V")
    print(f"Psat ss_hot          {dbm(ss['p_out'][n]):.2f} dBm  (PAE {100 * ss['pae'][n]:.1f} %, PDC {ss['p_dc'][n] * 1e3:.1f} mW)")
    print(f"Split ss_hot         {ss['split'][n]:.3f}")
    print(f"Vgs2 on tt, ss_hot   {tt['vgs2_on'][n]:.2f} V, {ss['vgs2_on'][n]:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
