#!/usr/bin/env python3
# =============================================================================
# model.py   envelope model fit and Psat comparison at one corner
# =============================================================================
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                  # noqa: E402
from ridspa.modelfit import (COMPRESSION, CURRENTS, Reading, compression, drive_volts,  # noqa: E402
                             fit_compression, fit_currents, fit_worst, output_dbm, plan, psat_error_db)
from ridspa.shared import Session                                    # noqa: E402
from ridspa.waveform import (available_dbm, harmonic, mean_over, read_wrdata,  # noqa: E402
                             settled_power)

CARRIER = 24.125e9
DRIVE_TOLERANCE_DB = 0.05
SUPPLY_TOLERANCE_V = 1e-6

# The comparison run is the psat bench's own record and window. The fit runs
# stop 1.5 ns earlier and read half windows, as the trip bench does, because
# the output still drifts slowly as the top-gate bias settles, faster where
# the drive or the load differs from the design.
COMPARISON_STOP = "4n"
COMPARISON_PERIODS = 24
FIT_STOP = "2.5n"
FIT_PERIODS = 12
MODEL_STOP = 30e-9
MODEL_EDGE = 1e-9
MODEL_WINDOW = 2e-9

OSDI = ROOT / "build" / "model" / "ridspa_model.osdi"
VECTORS = ["rfout", "rfsrc", "vddpa", "ipa", "vdd", "idd", "vddpa_source", "vdd_source",
           "vdet", "vref", "pa_on", "det_on"]
PA_ON_THROUGHOUT = {"pa_start": 1, "pa_burst": 1, "pa_end": 1, "det_start": 0, "det_burst": 0}

DECK = """* RIDSPA model fit: the macro at one drive and supply
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/ridspa_analog.spice

.param f0=24.125e9
.param pin_dbm=0
.param vsource={{sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}}
.param pa_start=1 pa_burst=1 pa_end=1 det_start=0 det_burst=0

vpa    vddpa_source 0             {{vddpa}}
lpa    vddpa_source vddpa_feed    200p
rpa    vddpa_feed   vddpa         0.3
vdd    vdd_source   0             {{vdd}}
ldd    vdd_source   vdd_feed      200p
rdd    vdd_feed     vdd           0.3
vlogic vlogic 0  {{vdd}}

* Enable levels before, during and after one burst from 0.3 to 10.3 ns
vpain  pa_in  0  pwl(0 {{pa_start*vdd}} 0.3n {{pa_start*vdd}} 0.35n {{pa_burst*vdd}} 10.3n {{pa_burst*vdd}}
+                    10.35n {{pa_end*vdd}})
vdetin det_in 0  pwl(0 {{det_start*vdd}} 0.3n {{det_start*vdd}} 0.35n {{det_burst*vdd}})

vrf    rfsrc  0  sin(0 {{vsource}} {{f0}})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

xbon   pa_on    pa_in      vlogic 0  sg13g2_buf_4
xbdet  det_on   det_in     vlogic 0  sg13g2_buf_4
xbstb  strobe   0          vlogic 0  sg13g2_buf_4

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

.options method=trap reltol=1e-4
.save v(rfout) v(rfsrc) v(vddpa) i(vpa) v(vdd) i(vdd) v(vddpa_source) v(vdd_source)
+     v(xdut.vdet) v(xdut.vref) v(pa_on) v(det_on)
.end
"""

MODEL_CELL = """vpa{index}  vddpa_source{index} 0  {vddpa}
lpa{index}  vddpa_source{index} vddpa_feed{index} 200p
rpa{index}  vddpa_feed{index} vddpa{index} 0.3
vdd{index}  vdd_source{index} 0  {vdd}
ldd{index}  vdd_source{index} vdd_feed{index} 200p
rdd{index}  vdd_feed{index} vdd{index} 0.3
vrf{index}  rfin{index} 0  {drive:.6f}
ven{index}  pa_on{index} 0  pwl(0 0 {edge} 0 {edge_end} {vdd})
rl{index}   rfout{index} 0  50
n{index}    rfin{index} rfout{index} vddpa{index} vdd{index} 0 pa_on{index} 0 vdet{index} vref{index} fitted
"""


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

class Transistors:
    """The macro on transistors, one session, a fresh transient per setting."""

    def __init__(self, session, folder):
        self.session = session
        self.data = folder / "model_step.dat"

    def run(self, setting, stop, controls=None):
        # A read whose wrdata never ran must not see the read before it
        self.data.unlink(missing_ok=True)
        values = {"pin_dbm": setting.drive_dbm, "vddpa": setting.vddpa, "vdd": setting.vdd,
                  **(controls or PA_ON_THROUGHOUT)}
        for name, value in values.items():
            self.session.command(f"alterparam {name}={value:.6f}")
        self.session.command("reset")
        self.session.command(f"tran 0.25p {stop} 0 1p")
        self.session.command(f"wrdata {self.data} v(rfout) v(rfsrc) v(vddpa) i(vpa) v(vdd) i(vdd) "
                             f"v(vddpa_source) v(vdd_source) v(xdut.vdet) v(xdut.vref) v(pa_on) v(det_on)")
        time, vectors = read_wrdata(self.data, VECTORS)
        for name, value in (("vddpa_source", setting.vddpa), ("vdd_source", setting.vdd)):
            if abs(vectors[name][-1] - value) > SUPPLY_TOLERANCE_V:
                raise MeasurementError(f"{name} is {vectors[name][-1]:.6f} V, not the {value:.6f} V set")
        return time, vectors

    def settled(self, setting, stop, periods, controls=None):
        time, vectors = self.run(setting, stop, controls)
        pout_dbm, start, _ = settled_power(time, vectors["rfout"], CARRIER, periods)
        end = start + periods / CARRIER
        drive_dbm = available_dbm(abs(harmonic(time, vectors["rfsrc"], CARRIER, start, periods)))
        if abs(drive_dbm - setting.drive_dbm) > DRIVE_TOLERANCE_DB:
            raise MeasurementError(f"the drive is {drive_dbm:.3f} dBm available, not {setting.drive_dbm} dBm")
        reading = Reading(setting, pout_dbm,
                          mean_over(time, vectors["vddpa"], start, end), mean_over(time, vectors["vdd"], start, end),
                          -mean_over(time, vectors["ipa"], start, end), -mean_over(time, vectors["idd"], start, end))
        self.window = (time, vectors, start, end)
        print(f"transistors: drive {setting.drive_dbm:6.2f} dBm, VDDPA {setting.vddpa:.3f} V, "
              f"VDD {setting.vdd:.3f} V: output {pout_dbm:7.3f} dBm, IVDDPA {1e3 * reading.ipa:6.2f} mA, "
              f"IVDD {1e3 * reading.idd:6.2f} mA")
        return reading


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def model_card(params, nominal):
    values = {"vddpa_nominal": nominal[0], "vdd_nominal": nominal[1], **params}
    return ".model fitted ridspa_model\n" + "".join(f"+ {name}={value:.8g}\n" for name, value in values.items())


def run_model(folder, settings, params, nominal):
    """Settled model output and currents at each setting, from ngspice."""
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; make model builds it")
    lines = ["* RIDSPA model fit: the envelope model at the fit and comparison settings",
             model_card(params, nominal)]
    vectors = []
    for index, setting in enumerate(settings):
        lines.append(MODEL_CELL.format(index=index, vddpa=setting.vddpa, vdd=setting.vdd,
                                       drive=drive_volts(setting.drive_dbm), edge=MODEL_EDGE,
                                       edge_end=MODEL_EDGE + 50e-12))
        vectors += [f"v(rfout{index})", f"i(vpa{index})", f"i(vdd{index})"]
    data = folder / "model_envelope.dat"
    data.unlink(missing_ok=True)
    lines += [".control", f"pre_osdi {OSDI}", f"tran 10p {MODEL_STOP} 0 50p",
              f"wrdata {data} {' '.join(vectors)}", ".endc", ".end"]
    deck = folder / "model_envelope.sp"
    deck.write_text("\n".join(lines) + "\n")
    with open(folder / "model_envelope.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"the model run failed with status {result.returncode}; see model_envelope.log")
    time, values = read_wrdata(data, [f"{kind}{index}" for index in range(len(settings))
                                      for kind in ("rfout", "ipa", "idd")])
    start = time[-1] - MODEL_WINDOW
    readings = {}
    for index, setting in enumerate(settings):
        amplitude = mean_over(time, values[f"rfout{index}"], start, time[-1])
        readings[setting] = (output_dbm(amplitude), -mean_over(time, values[f"ipa{index}"], start, time[-1]),
                             -mean_over(time, values[f"idd{index}"], start, time[-1]))
    return readings


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(session, folder, vddpa, vdd):
    fit_settings, comparison = plan(vddpa, vdd)
    nominal = (vddpa, vdd)
    transistors = Transistors(session, folder)

    fit_readings = [transistors.settled(setting, FIT_STOP, FIT_PERIODS) for setting in fit_settings]
    reference = transistors.settled(comparison, COMPARISON_STOP, COMPARISON_PERIODS)

    params = fit_compression(fit_readings, nominal)
    params.update(fit_currents(fit_readings, params, nominal))

    model = run_model(folder, fit_settings + [comparison], params, nominal)
    setting, fit_error = fit_worst({reading.setting: model[reading.setting][0] for reading in fit_readings},
                                   {reading.setting: reading.pout_dbm for reading in fit_readings})
    model_dbm, model_ipa, model_idd = model[comparison]
    mirror_dbm = output_dbm(float(compression(drive_volts(comparison.drive_dbm), reference.vddpa,
                                              reference.vdd, params, nominal)))

    figures = {
        "psat_error_db": psat_error_db(model_dbm, reference.pout_dbm),
        "psat_model_dbm": model_dbm,
        "psat_transistor_dbm": reference.pout_dbm,
        "psat_fit_curve_dbm": mirror_dbm,
        "fit_worst_db": fit_error,
        "pdc_model_mw": 1e3 * (model_ipa * vddpa + model_idd * vdd),
        "pdc_transistor_mw": 1e3 * (reference.ipa * vddpa + reference.idd * vdd),
    }
    print(f"worst fit setting: drive {setting.drive_dbm} dBm, VDDPA {setting.vddpa:.3f} V, VDD {setting.vdd:.3f} V")
    print(model_card(params, nominal), end="")
    return figures, params


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddpa = float(os.environ["SIGNOFF_VDDPA"])
    except (KeyError, ValueError) as error:
        print(f"model: error: environment: {error}", file=sys.stderr)
        return 2

    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = folder / "model_fit.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=stdcells, root=ROOT))

    session = Session(folder / "model_ngspice.log")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    try:
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
            session.command(setting)
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            session.command(f"osdi {osdi / model}.osdi")
        session.command(f"source {deck}")
        figures, params = bench(session, folder, vddpa, vdd)
    except MeasurementError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in COMPRESSION:
        print(f"fit_{name} = {params[name]:.5g}")
    for name in CURRENTS:
        print(f"fit_{name}_ma = {1e3 * params[name]:.5g}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
