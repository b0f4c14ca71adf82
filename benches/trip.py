#!/usr/bin/env python3
# =============================================================================
# trip.py   test-flag trip point by a search on the drive
# =============================================================================
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ridspa import MeasurementError                                  # noqa: E402
from ridspa.search import find_trip                                  # noqa: E402
from ridspa.shared import Session                                    # noqa: E402
from ridspa.waveform import crossing, mean_over, read_wrdata, settled_power  # noqa: E402

CARRIER = 24.125e9
WINDOW_PERIODS = 12
PROBE_STOP_AT = 2.45e-9

# The flip-flop's clock edge. STROBE follows it by about 0.25 ns. A read near
# the turn needs VDET settled to about 2 mV of its final value, which takes
# 2.4 ns from rest. The bracket reads lie dB away from the turn, where the
# last millivolts cannot change FLAG, so they strobe once the output has
# settled (0.6 ns) and two windows of it have been read.
CLOCK_EDGE_AT = 2.4e-9
BRACKET_CLOCK_EDGE_AT = 1.4e-9

# A read pauses at these times after the clock edge until FLAG has followed
# the decision. 120 mV from the turn the comparator decides 0.55 ns after
# STROBE and FLAG settles 0.85 ns after it; 1 mV from the turn FLAG settles
# 1.1 ns after it. The last stop lies near the sequencer's own sampling edge.
READ_STOPS = (1.1e-9, 1.4e-9, 2.0e-9, 6.6e-9)

# The step is not converged at 1 ps: a read near the turn gave 2.296, 2.368
# and 2.419 dBm and -2.94, -1.25 and -0.05 mV of VDET - VREF at 1, 0.75 and
# 0.5 ps. The output and the detector fall together, so the output at which
# FLAG turns moves by a few hundredths of a dB; at 1.5 ps four samples turned
# within 0.05 dB of their 1 ps figures in 20 % less time (design note on the
# trip read cost). The brackets take the coarser step, which reads the
# output about 0.35 dB below a 1 ps read, well inside their limits. At 1.5
# ps the step, not the tolerance, sets the accuracy, so reltol is 1e-3.
FINE_STEP = "1.5p"
COARSE_STEP = "2p"
LOW_DRIVE_DBM = -30.0
HIGH_DRIVE_DBM = 0.0

DECK = """* RIDSPA trip: PA driving RFOUT, detector and comparator
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/ridspa_analog.spice

.param f0=24.125e9
.param pin_dbm=0
.param vsource={{sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}}

vpa    vddpa_source 0             {{vddpa}}
lpa    vddpa_source vddpa_feed    200p
rpa    vddpa_feed   vddpa         0.3
vdd    vdd_source   0             {{vdd}}
ldd    vdd_source   vdd_feed      200p
rdd    vdd_feed     vdd           0.3
vlogic vlogic 0  {{vdd}}

vrf    rfsrc  0  sin(0 {{vsource}} {{f0}})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

* PA_ON and DET_ON stay high through every read
vpaon  pa_on   0  {{vdd}}
vdeton det_on  0  {{vdd}}

* Strobe from a flip-flop, as the sequencer makes it
.param clock_edge=2.4n
vclk   clk     0  pulse(0 {{vdd}} {{clock_edge}} 50p 50p 5n 10n)
vrst   rst_n   0  pwl(0 0 0.2n 0 0.25n {{vdd}})
xstb   strobe   clk vlogic rst_n  vlogic 0  sg13g2_dfrbpq_1

* FLAG loaded by the sequencer's input cells
xlmux  flag_mux  flag_on flag flag_select  vlogic 0  sg13g2_mux2_1
xlnor  flag_nor  flag flag_on              vlogic 0  sg13g2_nor2b_1
rfon   flag_on      0  1k
rfsel  flag_select  vlogic  1k

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

.options method=trap reltol=1e-3
.save v(rfout) v(flag) v(strobe) v(xdut.vdet) v(xdut.vref) v(xdut.xcmp.od) v(xdut.xcmp.or)
.end
"""


class Undecided(MeasurementError):
    """The comparator had not decided by the end of the record."""


def read_step(path, supply):
    """Flag, settled output in dBm and VDET - VREF ahead of the strobe, from one read."""
    time, vectors = read_wrdata(path, ["rfout", "flag", "strobe", "difference", "decision"])
    strobe_at = crossing(time, vectors["strobe"], 0.5 * supply, rising=True)
    output_dbm, difference = read_window(time, vectors, strobe_at)
    # The output latch holds its last state until the StrongARM decides, so
    # an undecided read would pass for a high flag
    if abs(vectors["decision"][-1]) < 0.8 * supply:
        raise Undecided(f"the comparator has not decided by the end of the read "
                               f"({vectors['decision'][-1]:.3f} V across its outputs)")
    # OR above OD sets FLAG. A slow decision reaches the set-reset latch a few
    # hundred ps later, so a FLAG between levels or still at its old level is
    # not yet a reading.
    flag_level = vectors["flag"][-1]
    if 0.2 * supply < flag_level < 0.8 * supply:
        raise Undecided(f"FLAG at {flag_level:.3f} V is not a logic level")
    flag = int(flag_level > 0.5 * supply)
    if flag != int(vectors["decision"][-1] < 0):
        raise Undecided(f"FLAG at {flag_level:.3f} V has not followed the comparator's "
                        f"decision ({vectors['decision'][-1]:.3f} V across its outputs)")
    return flag, output_dbm, difference


def read_probe(path, supply):
    """Settled output in dBm and VDET - VREF at the end of a read with no strobe."""
    time, vectors = read_wrdata(path, ["rfout", "flag", "strobe", "difference", "decision"])
    if np.max(vectors["strobe"]) > 0.5 * supply:
        raise MeasurementError("a probe read holds a strobe")
    return read_window(time, vectors, time[-1])


def read_window(time, vectors, end):
    before = time <= end
    output_dbm, window_start, _ = settled_power(time[before], vectors["rfout"][before],
                                                CARRIER, WINDOW_PERIODS)
    return output_dbm, mean_over(time, vectors["difference"], window_start, end)


def search(session, folder, supply):
    """Trip point of one sample, each read a fresh transient in one session."""
    step_file = folder / "trip_step.dat"

    def write():
        # A read whose wrdata never ran must not see the read before it
        step_file.unlink(missing_ok=True)
        session.command(f"wrdata {step_file} v(rfout) v(flag) v(strobe) v(xdut.vdet)-v(xdut.vref) "
                        f"v(xdut.xcmp.od)-v(xdut.xcmp.or)")

    def pause_at(time):
        session.command("delete all")
        if time is not None:
            session.command(f"stop when time > {time:.4g}")

    def transient(drive_dbm, stops, step=FINE_STEP, clock_edge=CLOCK_EDGE_AT):
        session.command(f"alterparam pin_dbm={drive_dbm:.4f}")
        session.command(f"alterparam clock_edge={clock_edge:.4g}")
        session.command("reset")
        pause_at(stops[0] if len(stops) > 1 else None)
        session.command(f"tran 0.5p {stops[-1]:.4g} 0 {step}")
        write()

    def flagged(step=FINE_STEP, clock_edge=CLOCK_EDGE_AT):
        stops = [clock_edge + after for after in READ_STOPS]

        def evaluate(drive_dbm):
            transient(drive_dbm, stops, step, clock_edge)
            for following in range(1, len(stops) + 1):
                try:
                    flag, output_dbm, difference = read_step(step_file, supply)
                    break
                except Undecided:
                    # Near the turn the latch regenerates slowly, so the same
                    # transient runs on towards the sequencer's sampling edge
                    if following == len(stops):
                        raise
                    pause_at(stops[following] if following + 1 < len(stops) else None)
                    session.command("resume")
                    write()
            print(f"read:  drive {drive_dbm:8.3f} dBm, output {output_dbm:7.3f} dBm, "
                  f"VDET - VREF {1e3 * difference:8.2f} mV, flag {flag}")
            return flag, output_dbm, difference
        return evaluate

    def probe(drive_dbm):
        transient(drive_dbm, [PROBE_STOP_AT])
        output_dbm, difference = read_probe(step_file, supply)
        print(f"probe: drive {drive_dbm:8.3f} dBm, output {output_dbm:7.3f} dBm, "
              f"VDET - VREF {1e3 * difference:8.2f} mV")
        return output_dbm, difference

    return find_trip(flagged(), LOW_DRIVE_DBM, HIGH_DRIVE_DBM, probe=probe,
                     bracket=flagged(COARSE_STEP, BRACKET_CLOCK_EDGE_AT))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trip: error: environment: {error}", file=sys.stderr)
        return 2

    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = folder / "trip.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=stdcells, root=ROOT))

    session = Session(folder / "trip_ngspice.log")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    try:
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
            session.command(setting)
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            session.command(f"osdi {osdi / model}.osdi")
        session.command(f"source {deck}")
        trip, steps = search(session, folder, supply)
    except MeasurementError as error:
        print(f"trip: error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"trip_dbm = {trip:.3f}")
    print(f"trip_steps = {len(steps)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
