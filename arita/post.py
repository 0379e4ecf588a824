# ==============================================================================
# post.py   Figures from the transient benches' records
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from arita import measure
from arita.bias import IREF_DESIGN_A
from arita.runner import SimulationError, read_wrdata

CLOCK_HZ = 200e6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    return Path(folder)


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError("SIGNOFF_VDD is not set") from error


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def typ_tran(folder):
    time, waves = read_wrdata(folder / "typ_tran.txt", 3)
    source, output, supply = waves[:, 0], waves[:, 1], waves[:, 2]
    cycles = 100
    stop = time[-1]
    start = stop - cycles / CLOCK_HZ
    print(f"gain_db = {measure.fourier_gain_db(time, source, output, CLOCK_HZ, cycles):.4f}")
    print(f"power_mw = {measure.power_mw(time, supply, vdd(), start, stop):.4f}")


def stability(folder):
    records = sorted(folder.glob("stability_*.txt"))
    if len(records) != 32:
        raise SimulationError(f"expected 32 stability records, found {len(records)}")
    decays = {}
    for record in records:
        time, waves = read_wrdata(record, 1)
        decays[record.stem] = measure.decay_db(time, waves[:, 0], 20e-9, 20e-9, 20e-9)
    worst, value = measure.least(decays)
    gm, ca, cb = (int(part[1:]) for part in worst.split("_")[1:])
    print(f"worst_gm_code = {gm}")
    print(f"worst_ca_code = {ca}")
    print(f"worst_cb_code = {cb}")
    print(f"decay_db = {value:.4f}")


def startup(folder):
    settle = {}
    for name, ramp in (("startup_10u", 10e-6), ("startup_1m", 1e-3)):
        # reference current, both tank nodes and the output level
        time, waves = read_wrdata(folder / f"{name}.txt", 4)
        if waves[-1, 0] < 0.5 * IREF_DESIGN_A:
            print(f"{name}_started = 0")
            settle[name] = (time[-1] - ramp) * 1e6
        else:
            print(f"{name}_started = 1")
            settle[name] = max(measure.settle_time(time, waves[:, column], ramp)
                               for column in range(4)) * 1e6
        print(f"{name}_us = {settle[name]:.4f}")
    print(f"settle_us = {max(settle.values()):.4f}")


def p1db(folder):
    records = sorted(folder.glob("p1db_*.txt"))
    if len(records) < 6:
        raise SimulationError(f"expected at least 6 compression records, found {len(records)}")
    points = []
    for record in records:
        time, waves = read_wrdata(record, 2)
        points.append((measure.fundamental(time, waves[:, 0], CLOCK_HZ, 30),
                       measure.fundamental(time, waves[:, 1], CLOCK_HZ, 30)))
    points.sort()
    amplitude_in = np.array([point[0] for point in points])
    amplitude_out = np.array([point[1] for point in points])
    print(f"op1db_mv = {measure.compression_point(amplitude_in, amplitude_out) * 1e3:.4f}")


BENCHES = {"typ_tran": typ_tran, "stability": stability, "startup": startup, "p1db": p1db}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m arita.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except (SimulationError, measure.MeasurementError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
