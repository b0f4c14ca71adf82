#!/usr/bin/env python3
# =============================================================================
# sequencer.py   self-test around the model, good and rejected parts
# =============================================================================
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                  # noqa: E402
from ridspa.sequencer import (disagreements, icarus_counts, level_at,  # noqa: E402
                              outcome, output_dbm, rising_edges)
from ridspa.waveform import read_wrdata                              # noqa: E402

RTL_VVP = ROOT / "build/rtl/ridspa_selftest.vvp"
TESTBENCH_VVP = ROOT / "build/rtl/ridspa_selftest_tb.vvp"
MODEL_OSDI = ROOT / "build/model/ridspa_model.osdi"
VECTORS = ["done", "pass", "strobe", "flag", "pa_on", "rfout"]

STOP = 76e-9
READ_AT = 75e-9
SAMPLE_DELAY = 9e-9
RATED_DRIVE_DBM = 0.0
LOW_DRIVE_DBM = -40.0


@dataclass
class Part:
    name: str
    good: bool
    vddpa: str = "{vddpa}"
    drive_dbm: float = RATED_DRIVE_DBM
    enable: str = "pa_on"
    fault: str = ""


# Each rejected part differs from the good one by a bench input only: a
# supply, the drive level, a tied node or a stuck enable line.
PARTS = [
    Part("good", True),
    Part("no_output", False, vddpa="0"),
    Part("no_power_down", False, enable="pa_stuck",
         fault="xbstuck pa_stuck vdd vdd 0  sg13g2_buf_4"),
    Part("flag_stuck_high", False, fault="rtie flag vdd 10"),
    Part("flag_stuck_low", False, fault="rtie flag 0 10"),
    Part("low_drive", False, drive_dbm=LOW_DRIVE_DBM),
]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/mosvar.osdi
osdi {kit}/psp103.osdi
osdi {kit}/psp103_nqs.osdi
osdi {kit}/r3_cmc.osdi
osdi {model}
"""

DECK = """* RIDSPA sequencer around the envelope model, part {name}
.include {header}
.include {netlist}
.include {stdcells}

.param drive={drive:.6f}

* ----------------------------------------------------------------------------
* Supplies through the package feed
* ----------------------------------------------------------------------------
vpa    vddpa_source 0             {vddpa}
lpa    vddpa_source vddpa_feed    200p
rpa    vddpa_feed   vddpa         0.3
vdd    vdd_source   0             {{vdd}}
ldd    vdd_source   vdd_feed      200p
rdd    vdd_feed     vdd           0.3
vlogic vlogic 0  {{vdd}}

* Drive envelope, the available peak into 50 ohm
vrf    rfin 0  {{drive}}

* ----------------------------------------------------------------------------
* Tester inputs through kit cells
* ----------------------------------------------------------------------------
vclk   clk_in  0  pulse(0 {{vdd}} 2n 50p 50p 4.95n 10n)
* d_cosim sets every input to 0 before the Verilog processes wait, so reset
* is asserted after time zero for its edge to be seen.
vrst   rst_in  0  pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 4n 0 4.1n {{vdd}})
vtest  test_in 0  pwl(0 0 6n 0 6.1n {{vdd}} 16n {{vdd}} 16.1n 0)
xbclk  clk      clk_in   vlogic 0  sg13g2_buf_4
xbrst  rst_n    rst_in   vlogic 0  sg13g2_buf_4
xbtest test     test_in  vlogic 0  sg13g2_buf_4
xben   en       0        vlogic 0  sg13g2_buf_4

* ----------------------------------------------------------------------------
* Sequencer in Icarus, with kit cells driving the analog nets
* ----------------------------------------------------------------------------
.model seq_cosim d_cosim simulation="ivlng" sim_args=["{rtl}"] delay=10p
* One threshold, because a band between in_low and in_high reads X, and
* 0-X-1 is two rising edges for the Verilog flip-flops.
.model seq_adc   adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p
.model seq_dac   dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} input_load=1f t_rise=20p t_fall=20p

aseq_in  [en test clk rst_n flag] [en_d test_d clk_d rst_n_d flag_d] seq_adc
aseq     [en_d test_d clk_d rst_n_d flag_d] [pa_on_d det_on_d strobe_d done_d pass_d] seq_cosim
aseq_out [pa_on_d det_on_d strobe_d done_d pass_d] [pa_on_a det_on_a strobe_a done_a pass_a] seq_dac
xbpa   pa_on    pa_on_a  vdd    0  sg13g2_buf_4
xbdet  det_on   det_on_a vdd    0  sg13g2_buf_4
xbdone done     done_a   vdd    0  sg13g2_buf_4
xbpass pass     pass_a   vdd    0  sg13g2_buf_4

xbstb  strobe   strobe_a vdd    0  sg13g2_buf_4

* FLAG loaded by the sequencer's input cells
xlmux  flag_mux  flag_on flag flag_select  vdd 0  sg13g2_mux2_1
xlnor  flag_nor  flag flag_on              vdd 0  sg13g2_nor2b_1
rfon   flag_on      0    1k
rfsel  flag_select  vdd  1k

* ----------------------------------------------------------------------------
* Macro model and the transistor comparator
* ----------------------------------------------------------------------------
nmodel rfin rfout vddpa vdd 0 {enable} det_on vdet vref  ridspa_tt
.model ridspa_tt ridspa_model
xcmp   vdet vref strobe flag vdd 0  ridspa_comparator

* part input
{fault}

.options method=trap reltol=1e-3
.save v(done) v(pass) v(strobe) v(flag) v(pa_on) v(rfout)

.control
tran 10p {stop} 0 100p
wrdata {data} v(done) v(pass) v(strobe) v(flag) v(pa_on) v(rfout)
.endc

.end
"""


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise MeasurementError(f"{' '.join(map(str, command))} failed with status "
                               f"{result.returncode}:\n" + "\n".join(tail))
    return Path(log).read_text()


def simulate(part, folder, header, netlist, supply):
    """One self-test of a part; returns DONE, PASS and the output at the first sample."""
    data = folder / f"{part.name}.dat"
    deck = folder / f"{part.name}.sp"
    log = folder / f"{part.name}.log"
    data.unlink(missing_ok=True)

    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    drive = math.sqrt(8 * 50 * 1e-3 * 10 ** (part.drive_dbm / 10))
    deck.write_text(DECK.format(name=part.name, header=header, netlist=netlist, stdcells=stdcells,
                                drive=drive, vddpa=part.vddpa, rtl=RTL_VVP, enable=part.enable,
                                fault=part.fault or "* none", stop=f"{STOP * 1e9:g}n", data=data))

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if "rror" in line or "aborted" in line
              or "too small" in line]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"part {part.name}: ngspice status {result.returncode}: "
                               + "; ".join(errors[:5]))

    time, vectors = read_wrdata(data, VECTORS)
    done, passed = outcome(time, vectors, supply, READ_AT)
    strobes = rising_edges(time, vectors["strobe"], supply)
    if len(strobes) != 2:
        raise MeasurementError(f"part {part.name}: {len(strobes)} strobes, expected 2")
    flags = [level_at(time, vectors["flag"], at + SAMPLE_DELAY, supply, "FLAG") for at in strobes]
    first = output_dbm(float(max(vectors["rfout"][(time > strobes[0] - 1e-9) & (time <= strobes[0])])))
    return done, passed, flags, first


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"sequencer: error: environment: {error}", file=sys.stderr)
        return 2

    try:
        run(["make", "-s", str(RTL_VVP.relative_to(ROOT)), str(TESTBENCH_VVP.relative_to(ROOT)), "model"],
            folder / "build.log")
        if not MODEL_OSDI.is_file():
            raise MeasurementError(f"make model left no {MODEL_OSDI}")
        icarus_failures, reset_unknowns = icarus_counts(
            run(["vvp", "-n", str(TESTBENCH_VVP)], folder / "icarus.log"))

        (folder / ".spiceinit").write_text(SPICEINIT.format(
            kit=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi", model=MODEL_OSDI))
        verdicts = {}
        for part in PARTS:
            done, passed, flags, first = simulate(part, folder, header, netlist, supply)
            verdicts[part.name] = (done, passed, part.good)
            print(f"part {part.name:16s} DONE {done} PASS {passed}, flags {flags[0]} {flags[1]}, "
                  f"output {first:6.2f} dBm at the first strobe, "
                  f"{'good' if part.good else 'to be rejected'}")
        missed = disagreements(verdicts)
    except MeasurementError as error:
        print(f"sequencer: error: {error}", file=sys.stderr)
        return 1

    for name in missed:
        print(f"FAIL part {name}: PASS and DONE differ from a tester's expectation")
    print(f"icarus_failures = {icarus_failures}")
    print(f"model_failures = {len(missed)}")
    print(f"failures = {icarus_failures + len(missed)}")
    print(f"reset_unknowns = {reset_unknowns}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
