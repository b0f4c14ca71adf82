#!/usr/bin/env python3
# ============================================================================
# size.py   loss-aware Class-E-like sizing of the two-device stack
# ============================================================================

import json
import sys
from pathlib import Path

import numpy as np

from design import DesignError, read_design

FITTED = Path(__file__).resolve().parent / "fitted.json"

DEFAULTS = {"STACK": "2", "F0": "24.125e9", "PSAT_MIN_DBM": "9.5", "GRID": "full"}
CHAIN_KEYS = ("i_drive_a", "p_vdd_w", "i_vddpa_aux_a", "r_supply_ohm", "vg1_v",
              "rppd_sheet_ohm", "rppd_end_ohm_um", "cmim_ff_per_um2", "cmim_edge_ff_per_um")

# ----------------------------------------------------------------------------
# Fixed design conditions
# ----------------------------------------------------------------------------

R_LOAD = 50.0
COIL_Q = 15.0
DRIVE_W = 1e-3               # rated 0 dBm available at RFIN
STRESS_LIMIT = 2.3           # any two terminals of either device at ff_hot
L0_MIN = 20e-12              # shortest output coil the explicit solver resolves

# Supplies of each corner, as the benches set them
CORNERS = {
    "tt":     {"vddpa": 1.40, "vdd": 1.20},
    "ss_hot": {"vddpa": 1.30, "vdd": 1.08},
    "ff_hot": {"vddpa": 1.50, "vdd": 1.32},
}
NODES = {"MID": 0, "D": 1, "G2": 2, "DRV": 3, "G1": 4, "0": None}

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
C2_RATIOS = np.array([0.6, 1.2, 2.4, 4.8])   # C2 over the M2 gate capacitance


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
        self.well = entry["well_ff_per_um"] * 1e-15
        self.nwell = entry["nwell_sub_ff_per_um"] * 1e-15
        self.chain = {key: entry[key] for key in CHAIN_KEYS if key in entry}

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


def load_fit(f0):
    if not FITTED.exists():
        raise ArgumentError(f"{FITTED.name} missing, run sizing/fit.py")
    data = json.loads(FITTED.read_text())
    devices = {corner: Device(corner, data, f0) for corner in CORNERS}
    missing = [key for key in CHAIN_KEYS if key not in devices["tt"].chain]
    if missing:
        raise ArgumentError(f"fitted.json has no {missing[0]}, run sizing/fit.py")
    return data, devices


def dbm(watts):
    return 10 * np.log10(np.maximum(watts, 1e-12) / 1e-3)


def phasor(wave, f0, t):
    return 2.0 * np.mean(wave * np.exp(-2j * np.pi * f0 * t), axis=-1)


# ----------------------------------------------------------------------------
# Network of the drawn point at one corner
# ----------------------------------------------------------------------------

def network(design, device, corner):
    """Passives, bias and drive of the design at the corner's fit."""
    chain = device.chain
    cmim = lambda wl: 1e-15 * (chain["cmim_ff_per_um2"] * wl[0] * wl[1] + chain["cmim_edge_ff_per_um"] * 2 * (wl[0] + wl[1]))
    rppd = lambda wl: (chain["rppd_sheet_ohm"] * wl[1] + chain["rppd_end_ohm_um"]) / wl[0]
    top, bottom = rppd(design["divider_top_wl_um"]), rppd(design["divider_bottom_wl_um"])
    return {
        "vddpa": CORNERS[corner]["vddpa"],
        "cc": cmim(design["cc_wl_um"]),
        "c0": cmim(design["c0_wl_um"]),
        "c2": cmim(design["c2_wl_um"]),
        "r_g1": rppd(design["rg1_wl_um"]),
        "r_g2": rppd(design["rg2_wl_um"]) + top * bottom / (top + bottom),
        "vg2_ratio": bottom / (top + bottom),
        "l_drive": design["l_drive"],
        "c_drv": device.cout * design["w_driver_um"],
        "wires": design["wires"],
        "vg1": chain["vg1_v"],
        "i_drive": chain["i_drive_a"],
        "p_vdd": chain["p_vdd_w"],
        "i_aux": chain["i_vddpa_aux_a"],
        "r_supply": chain["r_supply_ohm"],
    }


# ----------------------------------------------------------------------------
# Periodic steady state of the stack
# ----------------------------------------------------------------------------

def steady_state(device, net, f0, w1, w2, l_feed, c2, load):
    """Settled last period of the stack for arrays of designs.

    Nodes MID, D, G2, DRV and G1 share one capacitance matrix. G2 floats on
    C2 and the M2 gate around VG2, G1 is driven through Cc and carries the
    Miller charge of M1. load is ("current", i_cos, i_sin), a forced load
    current Ic cos - Is sin leaving D, or ("network", l0, r_series), the
    series L0 and C0 into 50 ohm.
    """
    w1, w2, l_feed, c2 = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (w1, w2, l_feed, c2)))
    count = w1.size
    r_feed = 2 * np.pi * f0 * l_feed / COIL_Q
    l_drive = net["l_drive"]
    r_drive = 2 * np.pi * f0 * l_drive / COIL_Q
    vg1_dc = net["vg1"]

    # Capacitance matrix over MID, D, G2, DRV, G1
    d = device
    gate_loss = 8 * d.k * f0 * d.cin * w1
    branches = [
        (0, None, d.cdb * w1),
        (0, 1, (d.well + d.cdb) * w2),
        (1, None, d.nwell * w2),
        (2, 0, np.maximum(d.cin - d.cgd, 0.2 * d.cin) * w2),
        (2, 1, d.cgd * w2),
        (2, None, c2),
        (3, None, np.full(count, net["c_drv"])),
        (3, 4, np.full(count, net["cc"])),
        (4, None, np.maximum(d.cin - d.cgd, 0.2 * d.cin) * w1),
        (4, 0, d.cgd * w1),
    ]
    for pair, value in net["wires"].items():
        a, b = (NODES[name] for name in pair.split("-"))
        if a is None:
            a, b = b, None
        branches.append((a, b, np.full(count, value)))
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
    drive_wave = net["i_drive"] * np.sin(phase)

    forced = load[0] == "current"
    if forced:
        i_cos, i_sin = (np.broadcast_to(np.asarray(x, dtype=float), (count,)) for x in load[1:])
        load_wave = np.cos(phase)[:, None] * i_cos - np.sin(phase)[:, None] * i_sin
    else:
        l0, r_series = (np.broadcast_to(np.asarray(x, dtype=float), (count,)) for x in load[1:])

    # VSW sits on the bypass of the supply switch, so only the mean feed
    # current drops across the switch and package.
    start_current = np.hypot(i_cos, i_sin) if forced else np.full(count, 0.02)
    vsw = net["vddpa"] - net["r_supply"] * (0.5 * start_current + net["i_aux"])
    vg2_dc = net["vg2_ratio"] * vsw

    # State: MID, D, G2, DRV (from VDD), G1, feed, L_D and L0 currents, C0
    def rates(half_step, state):
        vm, vd, vg, v_drv, vg1, i_feed, i_coil, i_out, v_c0 = state
        i1 = w1 * d.current(vg1, vm)
        i2 = w2 * d.current(vg - vm, vd - vm)
        i_load = load_wave[half_step] if forced else i_out
        charge = np.stack([
            i2 - i1,
            i_feed - i2 - i_load,
            (vg2_dc - vg) / net["r_g2"],
            -drive_wave[half_step] - i_coil,
            (vg1_dc - vg1) * (1 / net["r_g1"] + gate_loss),
        ])
        rate = list(np.einsum("rcn,cn->rn", inverse, charge))
        rate.append((vsw - vd - r_feed * i_feed) / l_feed)
        rate.append((v_drv - r_drive * i_coil) / l_drive)
        if forced:
            rate += [0.0, 0.0]
        else:
            rate += [(vd - v_c0 - (R_LOAD + r_series) * i_out) / l0, i_out / net["c0"]]
        return rate, i1, i2

    state = [np.full(count, 0.5) * vsw, vsw.copy(), vg2_dc.copy(), np.zeros(count),
             np.full(count, vg1_dc), 0.5 * start_current, np.zeros(count), np.zeros(count), vsw.copy()]
    names = ("vm", "vd", "vg", "v_drv", "vg1", "i_feed", "i_coil", "i_out")
    record = {name: np.empty((count, STEPS)) for name in names + ("i1", "i2")}

    for cycle in range(PERIODS):
        last = cycle == PERIODS - 1
        g2_sum = np.zeros(count)
        g1_sum = np.zeros(count)
        feed_sum = np.zeros(count)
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
            feed_sum += state[5]
            state = [s + 0.5 * h * (a + b) for s, a, b in zip(state, rate_now, rate_next)]

        # Both gates sit on resistive feeds of about 1 ns, so their means must
        # end at VG2 and VG1. Shifting them once a period skips that settling.
        if not last:
            vsw = net["vddpa"] - net["r_supply"] * (feed_sum / STEPS + net["i_aux"])
            vg2_dc = net["vg2_ratio"] * vsw
            state[2] = state[2] + vg2_dc - g2_sum / STEPS
            state[4] = state[4] + vg1_dc - g1_sum / STEPS

    record["t"] = np.arange(STEPS) * h
    if forced:
        record["i_out"] = load_wave[0:2 * STEPS:2].T
    record["drive"] = drive_wave[0:2 * STEPS:2]
    record.update(vsw=vsw, vg2_dc=vg2_dc, r_feed=r_feed, r_drive=r_drive, gate_loss=gate_loss)
    return record


def figures(record, f0, r_series, net):
    """Power balance and stress from one settled period."""
    vm, vd, vg, vg1, i_out = (record[name] for name in ("vm", "vd", "vg", "vg1", "i_out"))
    vsw = record["vsw"]
    out = phasor(i_out, f0, record["t"])
    p_out = 0.5 * np.abs(out) ** 2 * R_LOAD
    i_feed = np.mean(record["i_feed"], axis=-1)
    v_drv = record["v_drv"]
    p_delivered = -np.mean(record["drive"] * v_drv, axis=-1)
    p_vdd = np.full_like(p_out, net["p_vdd"])
    g1_error = np.mean((net["vg1"] - vg1) ** 2, axis=-1)

    losses = {
        "M1": np.mean(record["i1"] * vm, axis=-1),
        "M2": np.mean(record["i2"] * (vd - vm), axis=-1),
        "L_F": record["r_feed"] * np.mean(record["i_feed"] ** 2, axis=-1),
        "L0": r_series * np.mean(i_out ** 2, axis=-1),
        "harmonics": R_LOAD * np.mean(i_out ** 2, axis=-1) - p_out,
        "G1 gate": record["gate_loss"] * g1_error,
        "G1 feed": g1_error / net["r_g1"],
        "G2 feed": np.mean((record["vg2_dc"][:, None] - vg) ** 2, axis=-1) / net["r_g2"],
        "L_D": record["r_drive"] * np.mean(record["i_coil"] ** 2, axis=-1),
        "switch": (net["vddpa"] - vsw) * (i_feed + net["i_aux"]),
        "VDDPA bias": vsw * net["i_aux"],
        "driver chain": p_vdd + DRIVE_W - p_delivered,
    }
    p_dc_pa = net["vddpa"] * (i_feed + net["i_aux"])
    p_dc = p_dc_pa + p_vdd
    total = p_out + sum(losses.values()) - DRIVE_W

    m1 = np.stack([vm, vm - vg1, vg1])
    m2 = np.stack([vd - vm, vd - vg, vg - vm])
    return {"p_out": p_out, "p_dc": p_dc, "p_dc_pa": p_dc_pa, "p_vdd": p_vdd,
            "pae": (p_out - DRIVE_W) / p_dc, "losses": losses, "total": total,
            "drain_eff": p_out / p_dc_pa, "vsw": vsw,
            "m1_peak": np.abs(m1).max(axis=(0, -1)), "m2_peak": np.abs(m2).max(axis=(0, -1)),
            "v_peak": vd.max(axis=-1),
            "split": (vd - vm).max(axis=-1) / np.maximum(vm.max(axis=-1), 1e-3),
            "z_drain": phasor(vd, f0, record["t"]) / out}


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def best_loads(device, net, f0, w1, w2, l_feed, c2):
    """Best tt load at 50 ohm for every geometry, from forced load currents."""
    omega = 2 * np.pi * f0
    geometries = w1.size
    phases, currents = len(PHASE_GRID), len(CURRENT_GRID)
    phase = np.broadcast_to(PHASE_GRID[None, :, None], (geometries, phases, currents))
    current = np.broadcast_to(CURRENT_GRID[None, None, :], (geometries, phases, currents))
    shape = (geometries, phases, currents)
    expand = lambda x: np.broadcast_to(x[:, None, None], shape).ravel()

    record = steady_state(device, net, f0, expand(w1), expand(w2), expand(l_feed), expand(c2),
                          ("current", (current * np.cos(phase)).ravel(), (current * np.sin(phase)).ravel()))
    z = phasor(record["vd"], f0, record["t"]).reshape(shape) / (current * np.exp(1j * phase))
    l0 = (z.imag + 1 / (omega * net["c0"])) / omega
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
    return rows, {"l0": l0_at[rows, cols]}


def fixed_load(devices, nets, corner, f0, w1, w2, l_feed, c2, l0):
    omega = 2 * np.pi * f0
    r_series = omega * l0 / COIL_Q
    record = steady_state(devices[corner], nets[corner], f0, w1, w2, l_feed, c2, ("network", l0, r_series))
    return figures(record, f0, r_series, nets[corner])


def evaluate(devices, nets, f0, w1, w2, l_feed, c2, l0):
    point = {"w1": w1, "w2": w2, "l_feed": l_feed, "c2": c2, "l0": l0}
    for corner in CORNERS:
        point[corner] = fixed_load(devices, nets, corner, f0, w1, w2, l_feed, c2, l0)
    return point


def sweep(devices, nets, f0, grid):
    w1, ratio, l_feed = (x.ravel() for x in np.meshgrid(grid["w1_um"], grid["w2_ratio"], grid["l_feed"], indexing="ij"))
    w2 = w1 * ratio

    # Load at tt with C2 at 2.4 times the M2 gate, then C2 swept
    rows, loads = best_loads(devices["tt"], nets["tt"], f0, w1, w2, l_feed, 2.4 * devices["tt"].cin * w2)
    if rows.size == 0:
        return None
    repeat = lambda x: np.repeat(x, len(C2_RATIOS))
    w1, w2, l_feed, l0 = (repeat(x) for x in (w1[rows], w2[rows], l_feed[rows], loads["l0"]))
    c2 = w2 * devices["tt"].cin * np.tile(C2_RATIOS, rows.size)
    return evaluate(devices, nets, f0, w1, w2, l_feed, c2, l0)


def feasible(result, psat_min_dbm):
    ff, ss = result["ff_hot"], result["ss_hot"]
    return ((ff["m1_peak"] < STRESS_LIMIT) & (ff["m2_peak"] < STRESS_LIMIT)
            & (dbm(ss["p_out"]) >= psat_min_dbm) & np.isfinite(result["tt"]["pae"]))


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def stale(data, design):
    """Why the chain fit no longer matches the netlists, or None."""
    stamp = data.get("design")
    if stamp is None:
        return "fitted.json holds no driver-side netlist, run make fit"
    try:
        from fit import design_stamp
        present = json.loads(json.dumps(design_stamp()))
    except (DesignError, KeyError, OSError) as error:
        return f"driver-side netlists unreadable: {error}"
    if present != stamp:
        changed = sorted(key for key in set(present) | set(stamp) if present.get(key) != stamp.get(key))
        return f"the driver chain changed since the fit ({', '.join(changed)}), run make fit"
    return None


def show_point(title, point, n, f0):
    tt, ss, ff = (point[corner] for corner in ("tt", "ss_hot", "ff_hot"))
    print(title)
    print(f"  W1 / W2            {point['w1'][n]:.0f} / {point['w2'][n]:.0f} um")
    print(f"  L_F                {point['l_feed'][n] * 1e12:.0f} pH")
    print(f"  C2                 {point['c2'][n] * 1e15:.0f} fF")
    print(f"  L0                 {point['l0'][n] * 1e12:.0f} pH")
    z = tt["z_drain"][n]
    print(f"  Z_drain tt         {z.real:.1f} {z.imag:+.1f}j ohm")
    print("  Corner             Pout (dBm)  PAE (%)  PDC (mW)  VDDPA (mW)  VDD (mW)  Split  M1 peak  M2 peak (V)")
    for name, fig in (("tt", tt), ("ss_hot", ss), ("ff_hot", ff)):
        print(f"  {name:18s} {dbm(fig['p_out'][n]):10.2f}  {100 * fig['pae'][n]:7.1f}  {1e3 * fig['p_dc'][n]:8.1f}"
              f"  {1e3 * fig['p_dc_pa'][n]:10.1f}  {1e3 * fig['p_vdd'][n]:8.1f}  {fig['split'][n]:5.2f}"
              f"  {fig['m1_peak'][n]:7.2f}  {fig['m2_peak'][n]:7.2f}")
    for name, fig in (("tt", tt), ("ss_hot", ss)):
        print(f"  Balance {name} (mW)")
        print(f"    Pout               {1e3 * fig['p_out'][n]:7.2f}")
        for label, value in fig["losses"].items():
            print(f"    {label:18s} {1e3 * value[n]:7.2f}")
        print(f"    RF drive in        {-1e3 * DRIVE_W:7.2f}")
        print(f"    Sum                {1e3 * fig['total'][n]:7.2f}  against PDC {1e3 * fig['p_dc'][n]:.2f}")


def main(argv):
    try:
        _, f0, psat_min, grid = parse_args(argv)
        data, devices = load_fit(f0)
        design = read_design()
        reason = stale(data, design)
        if reason:
            raise ArgumentError(reason)
    except (ArgumentError, DesignError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 2

    nets = {corner: network(design, devices[corner], corner) for corner in CORNERS}
    drawn = evaluate(devices, nets, f0, np.array([design["w1_um"]]), np.array([design["w2_um"]]),
                     np.array([design["l_feed"]]), np.array([nets["tt"]["c2"]]), np.array([design["l_out"]]))

    print("STACK                2")
    print(f"F0                   {f0 / 1e9:.3f} GHz")
    print(f"Wires                {design['wires_from']}")
    print(f"Stress limit         {STRESS_LIMIT} V at ff_hot, 1.5 V, cap bcs")
    show_point("Schematic point", drawn, 0, f0)

    result = sweep(devices, nets, f0, grid)
    if result is None:
        print("size: error: no geometry reaches 50 ohm at tt", file=sys.stderr)
        return 1
    ok = feasible(result, psat_min)
    if not ok.any():
        n = int(np.argmax(result["ss_hot"]["p_out"]))
        print(f"size: error: no swept point meets the constraints; highest ss_hot Psat "
              f"{dbm(result['ss_hot']['p_out'][n]):.2f} dBm at W1 {result['w1'][n]:.0f} um", file=sys.stderr)
        return 1
    n = int(np.argmax(np.where(ok, result["tt"]["pae"], -np.inf)))
    show_point(f"Best swept point (Psat ss_hot at least {psat_min:g} dBm)", result, n, f0)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
