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


def compression_curve(folder):
    """Source, output and tank 2 amplitudes of the p1db records, by rising source level."""
    records = sorted(Path(folder).glob("p1db_*.txt"))
    if len(records) < 6:
        raise SimulationError(f"expected at least 6 compression records in {folder}, found {len(records)}")
    points = []
    for record in records:
        time, waves = read_wrdata(record, 3)
        points.append(tuple(measure.fundamental(time, waves[:, column], CLOCK_HZ, 30) for column in range(3)))
    points.sort()
    return tuple(np.array(column) for column in zip(*points))


def compression(folder):
    """Stage gains, tank 2's phase and its M4 and pair currents at each level."""
    records = sorted(folder.glob("compression_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(records) < 2:
        raise SimulationError(f"expected compression records, found {len(records)}")
    first = None
    for index, record in enumerate(records):
        time, waves = read_wrdata(record, 8)
        tones = [measure.phasor(time, waves[:, column], CLOCK_HZ, 30) for column in range(8)]
        source, t1, t2, out, node1, m4, pair, _ = tones
        if min(abs(tone) for tone in (source, t1, t2, out, node1, m4, pair)) <= 0:
            raise SimulationError(f"{record.name} holds no fundamental")
        start = time[-1] - 30 / CLOCK_HZ
        late = time >= start
        level = {
            "src_mv": abs(source) * 1e3,
            "t1_mv": abs(t1) * 1e3,
            "t2_mv": abs(t2) * 1e3,
            "out_mv": abs(out) * 1e3,
            "stage1_db": 20 * np.log10(abs(t1 / source)),
            "stage2_db": 20 * np.log10(abs(t2 / t1)),
            "buffer_db": 20 * np.log10(abs(out / t2)),
            "stage2_deg": np.degrees(np.angle(t2 / t1)),
            "n1_mv": abs(node1) * 1e3,
            "m4_ua": abs(m4) * 1e6,
            "m4_min_ua": float(np.min(waves[late, 5])) * 1e6,
            "m4_mean_ua": measure.average(time, waves[:, 5], start, time[-1]) * 1e6,
            "gm1_ms": abs(pair / t2) * 1e3,
            "gm2_ms": abs(m4 / node1) * 1e3,
            "src_b_mean_mv": measure.average(time, waves[:, 7], start, time[-1]) * 1e3,
        }
        if first is None:
            first = level
        level["gm1_rel_pct"] = 100 * (level["gm1_ms"] / first["gm1_ms"] - 1)
        level["gm2_rel_pct"] = 100 * (level["gm2_ms"] / first["gm2_ms"] - 1)
        for key, value in level.items():
            print(f"l{index}_{key} = {value:.4f}")


BENCHES = {"typ_tran": typ_tran, "stability": stability, "startup": startup}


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
