# ==============================================================================
# compression.py   Large-signal figures at the trimmed codes
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from arita import measure, post, search, trim
from arita.bias import RREF_NET, RREF_OHM
from arita.runner import SimulationError, read_wrdata, run_deck

CLOCK_HZ = trim.CLOCK_HZ
FOURIER_CYCLES = 30

# source levels in mV peak, from well inside the small-signal range
LEVELS_MV = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 5, 8, 12, 16)
STAGE_LEVELS_MV = (0.2, 0.5, 1, 1.5, 2, 3, 5, 8)
AM_PM_FROM_MV = 0.2

# 80 ps steps, 62 a cycle, and 250 ns with the last 30 cycles read: within
# 0.003 dB of 40 ps and 300 ns at 3 mV (design notes, section 23)
SWEEP_TRAN = "tran 80p 250n 0 80p"

# overdrive, 200 cycles at 400 mV peak-to-peak, then a small-signal clock
OVERDRIVE_V = 0.2
OVERDRIVE_CYCLES = 200
SMALL_V = 1e-3
RECOVERY_WINDOW_S = 600e-9
RECOVERY_DB = 1.0

STAGE_PROBES = ("v(src) v(xdut.t1) v(xdut.t2) v(out) v(xdut.xtank2.n1) i_m4 i_pair "
                "v(xdut.xtank2.src_b)")
M4 = "@m.xdut.xtank2.xn_m4.msky130_fd_pr__nfet_01v8[id]"
PAIR = ("@m.xdut.xtank2.xn_m2a.msky130_fd_pr__nfet_01v8[id] + "
        "@m.xdut.xtank2.xn_m2b.msky130_fd_pr__nfet_01v8[id]")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(setting, title, codes, source, body):
    return f"""* ARITA compression, {title}
.include {setting.header}
.include {setting.netlist}
.include {trim.ROOT}/cells/arita.spice

vdd vdd 0 dc {setting.vdd}
{source}
rsrc src in 200
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f
{trim.code_sources()}

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the deck
optran 0 0 1 0 0 0
{chr(10).join(trim.alter_codes(codes, setting.vdd))}
op
let iref = v({RREF_NET}) / {RREF_OHM}
echo "iref_a = $&iref"
destroy all
{body}
.endc
.end
"""


def level_body(name, levels_mv, saved, written, tran=SWEEP_TRAN, prelude=()):
    """One transient a level, its records written as NAME_INDEX.txt."""
    body = []
    for index, level in enumerate(levels_mv):
        body += [f"alter @vsrc[sin] = [ 0 {level * 1e-3:.6g} {CLOCK_HZ:.6g} ]",
                 f"save {saved}", tran, *prelude, "linearize",
                 f"wrdata {name}_{index}.txt {written}", "destroy all"]
    return "\n".join(body)


def sweep(setting, name, codes, levels_mv=LEVELS_MV):
    """Source, output and t2 at each level, as phasors ordered by level."""
    saved = "v(src) v(out) v(xdut.t2)"
    body = level_body(name, levels_mv, saved, saved)
    source = f"vsrc src 0 sin(0 1m {CLOCK_HZ:.6g})"
    figures = run_deck(deck(setting, name, codes, source, body), setting.workdir, name, expect=["iref_a"])
    trim.check_bias(figures)
    return read_sweep(setting.workdir, name)


def read_sweep(folder, name):
    records = sorted(Path(folder).glob(f"{name}_*.txt"), key=lambda path: path.stem)
    records = [path for path in records if path.stem[len(name) + 1:].isdigit()]
    if len(records) < 6:
        raise SimulationError(f"expected at least 6 {name} records in {folder}, found {len(records)}")
    tones = []
    for record in records:
        time, waves = read_wrdata(record, 3)
        tones.append([measure.phasor(time, waves[:, column], CLOCK_HZ, FOURIER_CYCLES)
                      for column in range(3)])
    tones = np.array(tones)
    return tones[np.argsort(np.abs(tones[:, 0]))]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def large_signal(tones):
    """Compression point, expansion and AM-PM of one sweep, ordered by level."""
    source, out, t2 = np.abs(tones[:, 0]), np.abs(tones[:, 1]), np.abs(tones[:, 2])
    if np.any(source <= 0) or np.any(out <= 0):
        raise measure.MeasurementError("a record holds no fundamental")
    point_in = measure.compression_input(source, out)
    gain = 20 * np.log10(out / source)
    phase = np.degrees(np.unwrap(np.angle(tones[:, 1] / tones[:, 0])))
    below = source <= point_in

    # phase drift from 0.2 mV to the 1 dB input, the point itself included
    start = measure.at_level(source, phase, max(AM_PM_FROM_MV * 1e-3, source[0]))
    window = below & (source >= AM_PM_FROM_MV * 1e-3)
    drift = list(np.abs(phase[window] - start)) + [abs(measure.at_level(source, phase, point_in) - start)]

    return {
        "op1db_mv": measure.compression_point(source, out) * 1e3,
        "in_p1db_mv": point_in * 1e3,
        "t2_p1db_mv": measure.at_level(source, t2, point_in) * 1e3,
        "expansion_db": float(max(0.0, np.max(gain[below] - gain[0]))),
        "am_pm_deg": float(max(drift)),
    }


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def run_p1db(setting):
    codes, _ = trim.run_search(setting)
    print_figures(large_signal(sweep(setting, "p1db", codes)))
    nominal = large_signal(sweep(setting, "nominal", dict(search.NOMINAL)))
    print_figures({"op1db_nominal_mv": nominal["op1db_mv"], "t2_p1db_nominal_mv": nominal["t2_p1db_mv"]})


def run_recovery(setting):
    codes, _ = trim.run_search(setting)
    period = 1 / CLOCK_HZ
    end = OVERDRIVE_CYCLES * period
    stop = end + RECOVERY_WINDOW_S

    reference = small_signal_out(setting, codes)

    source = (f"bsrc src 0 v = (time < {end:.6g} ? {OVERDRIVE_V} : {SMALL_V}) "
              f"* sin({2 * np.pi * CLOCK_HZ:.8g} * time)")
    body = "\n".join(["save v(src) v(out)", f"tran 80p {stop:.6g} 0 80p", "linearize",
                      "wrdata recovery.txt v(src) v(out)"])
    figures = run_deck(deck(setting, "recovery", codes, source, body), setting.workdir, "recovery",
                       expect=["iref_a"])
    trim.check_bias(figures)

    time, waves = read_wrdata(setting.workdir / "recovery.txt", 2)
    settle, recovered = recovery_time(time, waves[:, 1], end, reference)
    print(f"small_out_mv = {reference * 1e3:.4f}")
    print(f"recovered = {int(recovered)}")
    print(f"recovery_ns = {settle * 1e9:.4f}")


def small_signal_out(setting, codes):
    """Output amplitude of the small-signal clock in steady state."""
    saved = "v(src) v(out)"
    body = level_body("small", (SMALL_V * 1e3,), saved, saved)
    source = f"vsrc src 0 sin(0 1m {CLOCK_HZ:.6g})"
    figures = run_deck(deck(setting, "small", codes, source, body), setting.workdir, "small", expect=["iref_a"])
    trim.check_bias(figures)
    time, waves = read_wrdata(setting.workdir / "small_0.txt", 2)
    return measure.fundamental(time, waves[:, 1], CLOCK_HZ, FOURIER_CYCLES)


def recovery_time(time, output, end, reference):
    """Time after the overdrive until the output's cycle amplitude stays within 1 dB."""
    period = 1 / CLOCK_HZ
    starts = np.arange(end, time[-1] - period, period / 4)
    if starts.size == 0:
        raise measure.MeasurementError("no cycle recorded after the overdrive")
    # one-cycle Fourier amplitude, a quarter cycle apart
    amplitudes = []
    for start in starts:
        grid = np.linspace(start, start + period, 64, endpoint=False)
        samples = np.interp(grid, time, output)
        amplitudes.append(2 * abs(np.mean(samples * np.exp(-2j * np.pi * CLOCK_HZ * grid))))
    if min(amplitudes) <= 0:
        raise measure.MeasurementError("the output holds no clock after the overdrive")
    error_db = np.abs(20 * np.log10(np.array(amplitudes) / reference))
    outside = np.nonzero(error_db > RECOVERY_DB)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(starts) - 1:
        return float(time[-1] - end), False
    return float(starts[last + 1] + period - end), True


def run_stages(setting):
    codes, _ = trim.run_search(setting)
    saved = (f"v(src) v(xdut.t1) v(xdut.t2) v(out) v(xdut.xtank2.n1) v(xdut.xtank2.src_b) "
             f"{M4} {PAIR.replace(' + ', ' ')}")
    prelude = (f"let i_m4 = {M4}", f"let i_pair = {PAIR}")
    body = level_body("compression", STAGE_LEVELS_MV, saved, STAGE_PROBES, tran="tran 40p 300n 0 40p",
                      prelude=prelude)
    source = f"vsrc src 0 sin(0 1m {CLOCK_HZ:.6g})"
    figures = run_deck(deck(setting, "stages", codes, source, body), setting.workdir, "stages",
                       expect=["iref_a"])
    trim.check_bias(figures)
    post.compression(setting.workdir)


BENCHES = {"p1db": run_p1db, "recovery": run_recovery, "stages": run_stages}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Large-signal figures at the trimmed codes")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    setting = trim.Setting(os.environ)
    try:
        BENCHES[args.bench](setting)
    except (SimulationError, measure.MeasurementError, search.SearchError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
