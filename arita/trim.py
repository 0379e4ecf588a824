# ==============================================================================
# trim.py   Trim search and trimmed figures of the amplifier
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from arita import measure, search
from arita.bias import IREF_DESIGN_A, RREF_NET, RREF_OHM
from arita.runner import SimulationError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent

CLOCK_HZ = 200e6
CLOCK_PP_V = 4e-3
TRAN_CYCLES = 60
FOURIER_CYCLES = 20

GM_SWEEP = "ac dec 100 40e6 1e9"
CAP_SWEEP = "ac dec 100 100e6 400e6"
FINAL_SWEEP = "ac dec 200 50e6 1e9"


class Setting:
    """Operating conditions handed over by signoff."""

    def __init__(self, environ):
        try:
            self.corner = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.workdir = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise SystemExit(f"trim: {error.args[0]} is not set") from error
        except ValueError as error:
            raise SystemExit(f"trim: bad SIGNOFF_VDD: {error}") from error
        self.seeded = bool(environ.get("SIGNOFF_SEED", "").strip())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CODE_WIDTHS = (("gm", 3), ("ca", 4), ("cb", 4))
GM_HIGHEST = max(search.GM_CODES)


def code_pins(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def code_sources(widths=CODE_WIDTHS):
    return "\n".join(f"v{pin} {pin} 0 dc 0"
                     for name, width in widths for pin in code_pins(name, width))


def alter_codes(codes, vdd, widths=CODE_WIDTHS):
    lines = []
    for name, width in widths:
        bits = search.code_bits(codes[name], width)
        for pin, bit in zip(code_pins(name, width), bits):
            lines.append(f"alter v{pin} dc = {vdd if bit else 0}")
    return lines


def deck(setting, title, body):
    half = CLOCK_PP_V / 2
    period = 1 / CLOCK_HZ
    return f"""* ARITA trim, {title}
.include {setting.header}
.include {setting.netlist}
.include {ROOT}/cells/arita.spice

vdd vdd 0 dc {setting.vdd}
vsrc src 0 dc 0 ac 1 pulse({-half} {half} 0 100p 100p {period / 2 - 100e-12} {period})
rsrc src in 200 noisy=0
xdut in out vdd 0 gm2 gm1 gm0 ca3 ca2 ca1 ca0 cb3 cb2 cb1 cb0 arita
cload out 0 200f
{code_sources()}

* Every analysis starts its operating point from ngspice's cold guess, where
* Newton fails on the bias cell's cascoded mirrors, so source stepping is used
* from the start (optran below), as in the model bench. It took 57% of the
* time of the direct iteration and gmin stepping that it replaces (design
* notes, section 29).

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the deck
optran 0 0 1 0 0 0
op
let iref = v({RREF_NET}) / {RREF_OHM}
echo "iref_a = $&iref"
{body}
.endc
.end
"""


def check_bias(figures):
    current = figures.get("iref_a")
    if current is None:
        raise SimulationError("bias reference current was not printed")
    if current < 0.5 * IREF_DESIGN_A:
        raise SimulationError(f"bias reference current {current:.3e} A is below half its design value")


def sweep_points(setting, name, points, sweep):
    """One ngspice session: an AC sweep at each set of codes, in order."""
    body = []
    for index, codes in enumerate(points):
        body += alter_codes(codes, setting.vdd)
        body += [sweep, "let g = db(v(out))", f"wrdata {name}_{index}.txt g", "destroy all"]
    figures = run_deck(deck(setting, name, "\n".join(body)), setting.workdir, name, expect=["iref_a"])
    check_bias(figures)

    bands = []
    for index in range(len(points)):
        freq, gain = read_wrdata(setting.workdir / f"{name}_{index}.txt", 1)
        band = measure.passband(freq, gain[:, 0])
        bands.append((band["centre"] / 1e6, band["bandwidth"] / 1e6))
    return bands


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def run_search(setting):
    nominal = dict(search.NOMINAL)

    gm_points = [dict(nominal, gm=code) for code in search.GM_CODES]
    gm_bands = sweep_points(setting, "search_gm", gm_points, GM_SWEEP)
    untrimmed = gm_bands[nominal["gm"]][0]
    print(f"fc_untrimmed_mhz = {untrimmed:.4f}")
    print(f"fc_untrimmed_err_pct = {search.error_pct(untrimmed):.4f}")
    gm = search.pick_gm_code({code: gm_bands[code][0] for code in search.GM_CODES})

    common = search.common_cap_points()
    common_points = [dict(gm=gm, ca=ca, cb=cb) for ca, cb in common]
    common_bands = sweep_points(setting, "search_common", common_points, CAP_SWEEP)
    start = search.pick_common_cap({point: band[0] for point, band in zip(common, common_bands)})

    local = search.local_cap_points(start, reach=2)
    local_points = [dict(gm=gm, ca=ca, cb=cb) for ca, cb in local]
    local_bands = sweep_points(setting, "search_local", local_points, CAP_SWEEP)
    ca, cb = search.pick_cap_pair(dict(zip(local, local_bands)))

    codes = dict(gm=gm, ca=ca, cb=cb)
    print(f"gm_code = {gm}")
    print(f"ca_code = {ca}")
    print(f"cb_code = {cb}")
    print(f"ca_end_steps = {search.steps_to_end(ca)}")
    print(f"cb_end_steps = {search.steps_to_end(cb)}")
    return codes, dict(zip(local, local_bands))[(ca, cb)]


# ------------------------------------------------------------------------------
# Figures at the trimmed codes
# ------------------------------------------------------------------------------

def run_final(setting, codes, ac_only=False):
    period = 1 / CLOCK_HZ
    stop = TRAN_CYCLES * period
    body = alter_codes(codes, setting.vdd) + [
        FINAL_SWEEP,
        "let g = db(v(out))",
        "wrdata final_ac.txt g",
        "destroy all",
    ]
    expect = ["iref_a"]
    if not ac_only:
        body += [
            "noise v(out) vsrc lin 1 200e6 200e6",
            "let vn = inoise_spectrum",
            'echo "input_noise_v = $&vn"',
            "destroy all",
            # 20 ps steps, 250 a cycle: 0.0005 dB from 10 ps at tt (design notes, section 23)
            f"tran 5p {stop:.4e} 0 20p",
            "wrdata final_tran.txt v(src) v(out) i(vdd)",
            "destroy all",
            # highest gm code, the banks held, for the power ceiling
            *alter_codes(dict(codes, gm=GM_HIGHEST), setting.vdd),
            "op",
            "let supply = -i(vdd)",
            'echo "supply_highest_a = $&supply"',
        ]
        expect += ["input_noise_v", "supply_highest_a"]
    figures = run_deck(deck(setting, "final", "\n".join(body)), setting.workdir, "final", expect=expect)
    check_bias(figures)

    freq, gain = read_wrdata(setting.workdir / "final_ac.txt", 1)
    gain = gain[:, 0]
    band = measure.passband(freq, gain)
    print(f"fc_mhz = {band['centre'] / 1e6:.4f}")
    print(f"bw_mhz = {band['bandwidth'] / 1e6:.4f}")
    print(f"gain_db = {band['peak_db']:.4f}")
    print(f"rej_100m_db = {measure.rejection(freq, gain, 100e6):.4f}")
    print(f"rej_400m_db = {measure.rejection(freq, gain, 400e6):.4f}")
    if ac_only:
        return

    time, waves = read_wrdata(setting.workdir / "final_tran.txt", 3)
    tran_gain = measure.fourier_gain_db(time, waves[:, 0], waves[:, 1], CLOCK_HZ, FOURIER_CYCLES)
    start = time[-1] - FOURIER_CYCLES / CLOCK_HZ
    print(f"noise_nv = {figures['input_noise_v'] * 1e9:.4f}")
    print(f"tran_gain_db = {tran_gain:.4f}")
    print(f"trimmed_power_mw = {measure.power_mw(time, -waves[:, 2], setting.vdd, start, time[-1]):.4f}")
    print(f"gm{GM_HIGHEST}_power_mw = {figures['supply_highest_a'] * setting.vdd * 1e3:.4f}")


def ac_only(environ):
    """True when the run asks for the AC figures alone (--at ac_only=1)."""
    text = environ.get("SIGNOFF_AC_ONLY", "0").strip()
    try:
        return float(text) != 0
    except ValueError as error:
        raise search.SearchError(f"SIGNOFF_AC_ONLY = {text!r} is not 0 or 1") from error


def held_codes(environ):
    """Codes handed over as corner or --at parameters, or None for a search."""
    names = {name: f"SIGNOFF_{name.upper()}_CODE" for name, _ in CODE_WIDTHS}
    given = [key for key in names.values() if key in environ]
    if not given:
        return None
    if len(given) != len(names):
        raise search.SearchError(f"held codes need all of {', '.join(names.values())}")
    codes = {}
    for name, width in CODE_WIDTHS:
        text = environ[names[name]].strip()
        try:
            value = float(text)
        except ValueError as error:
            raise search.SearchError(f"{names[name]} = {text!r} is not a code") from error
        if value != int(value):
            raise search.SearchError(f"{names[name]} = {text!r} is not a whole code")
        codes[name] = int(value)
        search.code_bits(codes[name], width)
    return codes


def main():
    setting = Setting(os.environ)
    try:
        held = held_codes(os.environ)
        if held is not None:
            for name, _ in CODE_WIDTHS:
                print(f"{name}_code = {held[name]}")
            run_final(setting, held, ac_only(os.environ))
            return 0
        codes, band = run_search(setting)
        if setting.seeded:
            print(f"fc_mhz = {band[0]:.4f}")
            return 0
        run_final(setting, codes, ac_only(os.environ))
    except (SimulationError, measure.MeasurementError, search.SearchError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
