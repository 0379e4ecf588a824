# ==============================================================================
# modelbench.py   Model bench: block fits, model trim, transistor check
# ==============================================================================

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from arita import measure, model, search, trim
from arita.bias import RREF_OHM
from arita.runner import CELLS, EXTRACTED_CELL, SimulationError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent

BLOCK_SWEEP = "ac dec 200 50e6 600e6"
FIT_SPAN = 0.25
ELEMENT_BAND = (100e6, 400e6)
NOISE_HZ = 200e6

MISMATCH_BLOCK_SAMPLES = 10
MISMATCH_POPULATION = 200
MISMATCH_SEED = 7

# From the model bench at tt with every cell extracted and arita_tank_lin as
# tank 2 (2026-12-25). The budget's gm spread is the corner's mean tank
# current of the two tanks against the first. The fixed MIMs were sized so
# that the extracted amplifier centres at tt, which takes back the
# parasitics' shift there (the second), so the budget carries it as a row.
TANK_CURRENT_TT_UA = 443.55
PARASITICS_TT_PCT = -10.29

SENSITIVITY_CODES = (3, 4, 5)

TANK_CELLS = ("arita_tank", "arita_tank_lin")
SCHEMATIC_SUFFIX = "_schematic"
SOURCES = ("vs1", "vs2", "vs3")
PROBES = ("ip1", "ip2")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Block deck: the amplifier cut open at t1 and t2
# ------------------------------------------------------------------------------

def block_deck(setting, title, body, header=None, schematic=(), extra="", loaded=False):
    """One bias feeds every block, as in the amplifier, but each stage has its
    own source so that tank, driver, next input and buffer are measured apart.
    A loaded deck hangs the Q resistors on the tanks instead. Cells named in
    schematic are taken from their renamed schematic copies."""
    cell = {name: name + SCHEMATIC_SUFFIX if name in schematic else name for name in CELLS}
    if loaded:
        loads = f"xloads t1 t2 0 {cell['arita_loads']}"
    else:
        loads = f"vl1 l1 0 dc 0.9 ac 1\nvl2 l2 0 dc 0.9 ac 1\nxloads l1 l2 0 {cell['arita_loads']}"
    return f"""* ARITA model blocks, {title}
.include {header or setting.header}
.include {setting.netlist}
{extra}

* Every analysis starts its operating point from ngspice's cold guess, where
* Newton fails on the bias cell's cascoded mirrors, so source stepping is used
* from the start (optran below). It takes less than half the iterations of gmin
* stepping.

vdd vdd 0 dc {setting.vdd}
xbias vdd 0 gm2 gm1 gm0 vcm ib_in ib_mid ib_buf ibn1 ibp1 ica1 icb1 ibn2 ibp2 ica2 icb2 {cell['arita_bias']}

* stage 1, from the source as in the amplifier
vs1 s1 0 dc 0 ac 1
rs1 s1 in1 200 noisy=0
cw1 in1 0 10f
xgmin in1 d1 ib_in vdd 0 {cell['arita_gm_in']}
va1 d1 t1 dc 0
ip1 0 t1 dc 0 ac 0
xtb1 vcm ibn1 ibp1 ica1 icb1 vref1 vdd 0 {cell['arita_tank_bias']}
vq1 vdd vdd1 dc 0
xtank1 t1 vref1 ibn1 ibp1 ica1 icb1 ca3 ca2 ca1 ca0 vdd1 0 {cell['arita_tank']}

* stage 2, driven at its own input
vs2 in2 0 dc 0 ac 1
xgmmid in2 d2 ib_mid vdd 0 {cell['arita_gm_mid']}
va2 d2 t2 dc 0
ip2 0 t2 dc 0 ac 0
xtb2 vcm ibn2 ibp2 ica2 icb2 vref2 vdd 0 {cell['arita_tank_bias']}
vq2 vdd vdd2 dc 0
xtank2 t2 vref2 ibn2 ibp2 ica2 icb2 ca3 ca2 ca1 ca0 gm2 gm1 gm0 vdd2 0 {cell['arita_tank_lin']}

* buffer into the amplifier's load
vs3 in3 0 dc 0 ac 1
xbuf in3 out ib_buf vdd 0 {cell['arita_buffer']}
cload out 0 200f
cw_out out 0 10f

* Q resistors and stagger capacitor
{loads}

{trim.code_sources(BLOCK_CODE_WIDTHS)}

.control
set num_threads=1

* no transient fallback, so an operating point that fails stops the deck
optran 0 0 1 0 0 0
op
let iref = v(xbias.rtop) / {RREF_OHM}
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
{body}
.endc
.end
"""


# Both tanks share the ca pins in the block deck.
BLOCK_CODE_WIDTHS = (("gm", 3), ("ca", 4))


def alter_block_codes(gm, bank, vdd):
    return trim.alter_codes({"gm": gm, "ca": bank}, vdd, BLOCK_CODE_WIDTHS)


def tank_currents(tag):
    return ["op",
            "let tank1_ua = i(vq1) * 1e6", "let tank2_ua = i(vq2) * 1e6",
            f'echo "tank1_ua_{tag} = $&tank1_ua"', f'echo "tank2_ua_{tag} = $&tank2_ua"',
            "destroy all"]


STAGE_VECTORS = "v(t1) i(va1) v(t2) i(va2)"
ELEMENT_VECTORS = "i(vs2) i(vs3) v(out) i(vl1) i(vl2)"


def fit_body(vdd):
    nominal = search.NOMINAL
    body = []
    for gm in search.GM_CODES:
        body += alter_block_codes(gm, nominal["ca"], vdd)
        if gm in SENSITIVITY_CODES:
            body += tank_currents(f"gm{gm}")
        body += [BLOCK_SWEEP, f"wrdata gm{gm}.txt {STAGE_VECTORS}"]
        if gm == nominal["gm"]:
            body += [f"wrdata elements.txt {ELEMENT_VECTORS}"]
        body += ["destroy all"]
    for bank in (0, 1, 2, 4, 8):
        body += alter_block_codes(nominal["gm"], bank, vdd)
        body += [BLOCK_SWEEP, f"wrdata bank{bank}.txt {STAGE_VECTORS}", "destroy all"]

    # driver output admittance: probe the tank nodes with the sources quiet
    body += alter_block_codes(nominal["gm"], nominal["ca"], vdd)
    body += [f"alter @{name}[acmag] = 0" for name in SOURCES]
    body += [f"alter @{name}[acmag] = 1" for name in PROBES]
    body += [BLOCK_SWEEP, "wrdata probe.txt v(t1) v(t2)", "destroy all"]
    return "\n".join(body)


def nominal_body(vdd, name):
    nominal = search.NOMINAL
    body = alter_block_codes(nominal["gm"], nominal["ca"], vdd)
    body += [BLOCK_SWEEP, f"wrdata {name}.txt {STAGE_VECTORS}", "destroy all"]
    return "\n".join(body)


def noise_body(codes, vdd):
    body = alter_block_codes(codes["gm"], codes["ca"], vdd)
    for output, source in (("v(t1)", "vs1"), ("v(t2)", "vs2"), ("v(out)", "vs3")):
        body += [f"noise {output} {source} lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
                 "setplot noise1", f'echo "noise output {output}"', "print all", "destroy all"]
    return "\n".join(body)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_complex(path, count):
    """A block record of count complex vectors against frequency."""
    return read_wrdata(path, count, complex_values=True, min_rows=4)


NOISE_ENTRY = re.compile(r"^\s*(onoise[._]\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def noise_groups(text):
    """Output noise of each top-level instance, from ngspice's device list.

    Device totals are kept and their generators dropped; the totals must add
    up to the output noise, so that a renamed generator cannot be counted
    twice or lost.
    """
    sections = text.split("noise output ")[1:]
    if not sections:
        raise SimulationError("no noise section in the block log")
    results = {}
    for section in sections:
        output = section.split(None, 1)[0]
        entries = {}
        for line in section.splitlines():
            match = NOISE_ENTRY.match(line)
            if match:
                entries[match.group(1)] = float(match.group(2))
        if "onoise_spectrum" not in entries:
            raise SimulationError(f"noise at {output}: no onoise_spectrum")
        total = entries.pop("onoise_spectrum")
        totals = {name: value for name, value in entries.items()
                  if name.rsplit(".", 1)[0] not in entries and name.rsplit("_", 1)[0] not in entries}
        groups = {}
        for name, value in totals.items():
            parts = name[len("onoise") + 1:].split(".")
            if len(parts) < 2:
                raise SimulationError(f"noise entry {name} names no instance")
            groups[parts[1]] = groups.get(parts[1], 0.0) + value ** 2
        summed = math.sqrt(sum(groups.values()))
        if not math.isclose(summed, total, rel_tol=0.01):
            raise SimulationError(f"noise at {output}: devices add to {summed:.4e}, total is {total:.4e}")
        results[output] = {name: math.sqrt(value) for name, value in groups.items()}
    return results


def figure(figures, name):
    if name not in figures:
        raise SimulationError(f"block run did not print {name}")
    return figures[name]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def with_driver(freq, record, k, outputs):
    """Tank k's admittance from a block record, with its driver's output added."""
    voltage, current = record[:, 2 * k], record[:, 2 * k + 1]
    return current / voltage + outputs[k].admittance(freq)


def window(freq, centre, span=FIT_SPAN):
    return (freq > centre * (1 - span)) & (freq < centre * (1 + span))


def band(freq, low_high=ELEMENT_BAND):
    return (freq >= low_high[0]) & (freq <= low_high[1])


def build_stages(workdir, temp):
    """Stage elements and tank fits from the block records."""
    freq, probe = read_complex(workdir / "probe.txt", 2)
    _, nominal = read_complex(workdir / f"gm{search.NOMINAL['gm']}.txt", 4)
    _, elements = read_complex(workdir / "elements.txt", 5)
    inside = band(freq)

    # driver output admittance, and Norton gm at the nominal codes
    outputs, drives = [], []
    for k in range(2):
        voltage, current = nominal[:, 2 * k], nominal[:, 2 * k + 1]
        tank_only = current / voltage
        output = 1.0 / probe[:, k] - tank_only
        outputs.append(model.fit_shunt(freq[inside], output[inside]))
        drives.append(current + output * voltage)
    gm_in = model.fit_transfer(freq[inside], drives[0][inside])
    gm_mid = model.fit_transfer(freq[inside], drives[1][inside])

    mid_input = model.fit_shunt(freq[inside], -elements[inside, 0])
    buffer_input = model.fit_shunt(freq[inside], -elements[inside, 1])
    buffer = model.fit_transfer(freq[inside], elements[inside, 2])
    loads = [model.fit_load(freq[inside], -elements[inside, 3]),
             model.fit_load(freq[inside], -elements[inside, 4])]

    # tank fits at each gm code, centred on each one's own resonance
    tanks = [{}, {}]
    residuals = []
    for gm in search.GM_CODES:
        _, record = read_complex(workdir / f"gm{gm}.txt", 4)
        for k in range(2):
            admittance = with_driver(freq, record, k, outputs)
            centre = model.resonance(freq, admittance)
            points = window(freq, centre)
            tank = model.fit_tank(freq[points], admittance[points])
            tanks[k][gm] = tank
            residuals.append(model.fit_residual(tank, freq[points], admittance[points]))

    # bank bits against code 0
    _, zero = read_complex(workdir / "bank0.txt", 4)
    banks = [[], []]
    for bit in range(model.CAP_BITS):
        _, record = read_complex(workdir / f"bank{1 << bit}.txt", 4)
        for k in range(2):
            step = with_driver(freq, record, k, outputs) - with_driver(freq, zero, k, outputs)
            banks[k].append(model.fit_shunt(freq[inside], step[inside]))

    nominal_bank = search.NOMINAL["ca"]
    stage1 = model.Stage(gm_in, tanks[0], banks[0], nominal_bank, loads[0], mid_input)
    stage2 = model.Stage(gm_mid, tanks[1], banks[1], nominal_bank, loads[1], buffer_input)
    parts = dict(outputs=outputs, loads=loads, temp=temp)
    return model.Amplifier(stage1, stage2, buffer), parts, max(residuals)


def loaded_resonances(freq, record, amplifier, parts):
    """Resonance of each loaded tank from a record at the nominal codes."""
    stages = (amplifier.stage1, amplifier.stage2)
    result = []
    for k in range(2):
        admittance = (with_driver(freq, record, k, parts["outputs"])
                      + stages[k].load.admittance(freq) + stages[k].next_input.admittance(freq))
        result.append(model.resonance(freq, admittance))
    return np.array(result)


def current_sensitivity(amplifier, currents):
    """d ln f0 / d ln I of the loaded tanks over the gm codes beside nominal."""
    codes = SENSITIVITY_CODES
    slopes = []
    for k, stage in enumerate((amplifier.stage1, amplifier.stage2)):
        log_f = [np.log(model.resonance(model.SEARCH_FREQ, stage.node_admittance(
            model.SEARCH_FREQ, code, search.NOMINAL["ca"]))) for code in codes]
        log_i = [np.log(currents[k][code]) for code in codes]
        slopes.append(np.polyfit(log_i, log_f, 1)[0])
    return float(np.mean(slopes))


# ------------------------------------------------------------------------------
# Header variants for the budget
# ------------------------------------------------------------------------------

CAP_CORNER = re.compile(r"parameters_cap_(high|low)\.spice")


def nominal_cap_header(text):
    """The corner's header with the kit's nominal capacitor parameters, or None at nominal."""
    if CAP_CORNER.search(text):
        return CAP_CORNER.sub("parameters_cap_nom.spice", text)
    if "parameters_cap_nom.spice" in text:
        return None
    raise BenchError("header names no capacitor parameter file")


def mismatch_header(text, seed):
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.MULTILINE):
        raise BenchError("header has no MC_MM_SWITCH=0 line to switch mismatch on")
    if not re.search(r"^\.option seed=\d+", text, re.MULTILINE):
        raise BenchError("header has no seed option")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)


def extracted_cells(netlist_text):
    """Cells of the amplifier that the netlist holds as extractions."""
    found = set(EXTRACTED_CELL.findall(netlist_text))
    return tuple(cell for cell in CELLS if cell in found)


def schematic_copies(cells):
    """Each cell's schematic renamed, to sit beside its extraction in one deck."""
    copies = []
    for cell in cells:
        source = (ROOT / "cells" / f"{cell}.spice").read_text()
        renamed, count = re.subn(rf"^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {cell}{SCHEMATIC_SUFFIX}",
                                 source, flags=re.MULTILINE | re.IGNORECASE)
        if count != 2:
            raise BenchError(f"cells/{cell}.spice does not hold one {cell} subcircuit")
        copies.append(renamed)
    return "\n".join(copies)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def nominal_run(setting, name, amplifier, parts, header=None, schematic=(), extra=""):
    """Loaded tank resonances at the nominal codes from one block run."""
    deck = block_deck(setting, name, nominal_body(setting.vdd, name), header, schematic, extra)
    run_deck(deck, setting.workdir, name, expect=["iref_ua"])
    freq, record = read_complex(setting.workdir / f"{name}.txt", 4)
    return loaded_resonances(freq, record, amplifier, parts)


def amplifier_run(setting, codes):
    """The whole amplifier on transistors at the nominal codes and at codes."""
    body = trim.alter_codes(search.NOMINAL, setting.vdd) + [
        trim.FINAL_SWEEP, "wrdata amp_nominal.txt v(out)", "destroy all"]
    body += trim.alter_codes(codes, setting.vdd) + [
        trim.FINAL_SWEEP, "wrdata amp_trimmed.txt v(out)", "destroy all",
        f"noise v(out) vsrc lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let vn = inoise_spectrum", 'echo "input_noise_v = $&vn"', "destroy all"]
    figures = run_deck(trim.deck(setting, "model check", "\n".join(body)), setting.workdir,
                       "amplifier", expect=["iref_a", "input_noise_v"])
    trim.check_bias(figures)
    results = {}
    for name in ("nominal", "trimmed"):
        freq, values = read_complex(setting.workdir / f"amp_{name}.txt", 1)
        results[name] = (freq, 20 * np.log10(np.abs(values[:, 0])))
    return results, figures["input_noise_v"]


def load_check(setting, amplifier, parts):
    """Each tank fitted with its Q resistor attached and from the model's parts.

    A Q resistor whose signal current reached the pair's reference gate would
    make the two differ, so the largest difference near resonance is printed.
    """
    name = "tank_loaded"
    deck = block_deck(setting, name, nominal_body(setting.vdd, name), loaded=True)
    run_deck(deck, setting.workdir, name, expect=["iref_ua"])
    freq, loaded = read_complex(setting.workdir / f"{name}.txt", 4)
    _, alone = read_complex(setting.workdir / f"gm{search.NOMINAL['gm']}.txt", 4)
    rows, worst = [], 0.0
    for k, stage in enumerate((amplifier.stage1, amplifier.stage2)):
        measured = with_driver(freq, loaded, k, parts["outputs"])
        composed = with_driver(freq, alone, k, parts["outputs"]) + stage.load.admittance(freq)
        points = window(freq, model.resonance(freq, measured), 0.1)
        worst = max(worst, float(np.max(np.abs(measured[points] - composed[points]) / np.abs(measured[points]))))
        wide = window(freq, model.resonance(freq, measured))
        rows.append([f"tank{k + 1}", f"{model.fit_tank(freq[wide], measured[wide]).rp / 1e3:.2f}",
                     f"{model.fit_tank(freq[wide], composed[wide]).rp / 1e3:.2f}"])
    print_table("Tanks with their Q resistors, Rp (kohm)", ["tank", "attached", "model parts"], rows)
    print(f"load_fit_err_pct = {100 * worst:.3f}")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_PARTS = {
    "v(t1)": {"xtank1": "tank 1", "xtb1": "tank 1", "xgmin": "gm_in", "xbias": "bias"},
    "v(t2)": {"xtank2": "tank 2", "xtb2": "tank 2", "xgmmid": "gm_mid", "xbias": "bias"},
    "v(out)": {"xbuf": "buffer", "xbias": "bias"},
}


def noise_model(amplifier, parts, codes, groups):
    """Each block's noise at its own node, referred to the input at 200 MHz."""
    f = np.array([NOISE_HZ])
    stage1, stage2 = amplifier.stage1, amplifier.stage2
    z1 = 1 / stage1.node_admittance(f, codes["gm"], codes["ca"])[0]
    z2 = 1 / stage2.node_admittance(f, codes["gm"], codes["cb"])[0]
    y1 = stage1.tank_admittance(f, codes["gm"], codes["ca"])[0]
    y2 = stage2.tank_admittance(f, codes["gm"], codes["cb"])[0]
    gm_in, gm_mid = stage1.gm(f)[0], stage2.gm(f)[0]
    buffer = amplifier.buffer(f)[0]
    gains = {"tank 1": gm_in, "tank 2": gm_in * z1 * gm_mid, "buffer": gm_in * z1 * gm_mid * z2}

    # densities as currents into each tank node, or the buffer's at its input
    scale = {"v(t1)": ("tank 1", abs(y1)), "v(t2)": ("tank 2", abs(y2)), "v(out)": ("buffer", 1 / abs(buffer))}
    sources = {}
    for output, names in NOISE_PARTS.items():
        if output not in groups:
            raise SimulationError(f"no noise run at {output}")
        stage, factor = scale[output]
        for instance, density in groups[output].items():
            label = names.get(instance, "other")
            key = f"{label} into {stage}" if label in ("bias", "other") else label
            previous = sources.get(key, (0.0, stage))[0]
            sources[key] = (math.hypot(previous, density * factor), stage)
    for k, stage in enumerate(("tank 1", "tank 2")):
        load = parts["loads"][k].admittance(f)[0]
        sources[f"Q resistor {k + 1}"] = (float(model.thermal_current(load, parts["temp"])), stage)
    total, referred = model.input_noise(sources, gains)
    return total, referred, sources


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def print_table(title, header, rows):
    print(title)
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for line in [header] + rows:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)))


def log_ratio_pct(ratio):
    return 100.0 * float(np.mean(np.log(ratio)))


def fit_step(setting, temp, netlist):
    """Block runs over every code, and the stages fitted from them."""
    nominal = search.NOMINAL
    names = [f"tank{k}_ua_gm{gm}" for k in (1, 2) for gm in SENSITIVITY_CODES]
    figures = run_deck(block_deck(setting, "fits", fit_body(setting.vdd)), setting.workdir, "blocks_fit",
                       expect=["iref_ua"] + names)
    currents = [{gm: figure(figures, f"tank{k}_ua_gm{gm}") for gm in SENSITIVITY_CODES} for k in (1, 2)]
    amplifier, parts, residual = build_stages(setting.workdir, temp)
    freq, record = read_complex(setting.workdir / f"gm{nominal['gm']}.txt", 4)
    resonances = loaded_resonances(freq, record, amplifier, parts)
    fits = {f"tank{k + 1}": stage.tanks[nominal["gm"]].as_dict()
            for k, stage in enumerate((amplifier.stage1, amplifier.stage2))}

    print_table(f"Tank fits at gm code {nominal['gm']}, bank code {nominal['ca']} ({netlist}, driver attached)",
                ["tank", "L (nH)", "Rs (ohm)", "Rp (kohm)", "Cp (fF)", "f0 (MHz)", "loaded f0 (MHz)", "current (uA)"],
                [[name, f"{fit['l_nh']:.1f}", f"{fit['rs_ohm']:.2f}", f"{fit['rp_kohm']:.2f}",
                  f"{fit['cp_ff']:.1f}", f"{fit['f0_mhz']:.2f}", f"{resonances[k] / 1e6:.2f}",
                  f"{currents[k][nominal['gm']]:.1f}"] for k, (name, fit) in enumerate(fits.items())])
    print(f"fit_residual_pct = {100 * residual:.3f}")
    print(f"iref_ua = {figures['iref_ua']:.4f}")
    print(f"tank1_current_ua = {currents[0][nominal['gm']]:.3f}")
    print(f"tank2_current_ua = {currents[1][nominal['gm']]:.3f}")
    return dict(amplifier=amplifier, parts=parts, currents=currents, resonances=resonances, fits=fits)


def model_trim_step(amplifier):
    codes, _, _ = model.trim(amplifier)
    for name in ("gm", "ca", "cb"):
        print(f"model_{name}_code = {codes[name]}")
    return codes


def transistor_step(setting, amplifier, codes):
    """The whole amplifier on transistors at the model's codes, against the model."""
    nominal = search.NOMINAL
    amp, sim_noise = amplifier_run(setting, codes)
    freq, sim_trimmed_db = amp["trimmed"]
    model_db = 20 * np.log10(np.abs(amplifier.response(freq, codes)))
    return dict(freq=freq, sim_db=sim_trimmed_db, model_db=model_db, sim_noise=sim_noise,
                sim=measure.passband(freq, sim_trimmed_db),
                sim_nominal=measure.passband(*amp["nominal"]),
                predicted=measure.passband(freq, model_db),
                model_nominal=measure.passband(freq, 20 * np.log10(np.abs(amplifier.response(freq, nominal)))))


def noise_step(setting, amplifier, parts, codes):
    run_deck(block_deck(setting, "noise", noise_body(codes, setting.vdd)), setting.workdir, "blocks_noise",
             expect=["iref_ua"])
    groups = noise_groups((setting.workdir / "blocks_noise.log").read_text())
    return noise_model(amplifier, parts, codes, groups)


def parasitics_step(setting, fitted, drawn):
    """Shift of the loaded resonances by extraction, the tank alone and every drawn cell.

    Each drawn cell's schematic is renamed and included beside its extraction,
    so one block run per row swaps cells without a second netlist.
    """
    if not drawn:
        print("Every cell is schematic, so the extraction shift is 0.")
        return 0.0
    path = setting.workdir / "cells_schematic.spice"
    path.write_text(schematic_copies(drawn))
    extra = f".include {path}"
    amplifier, parts, resonances = fitted["amplifier"], fitted["parts"], fitted["resonances"]
    schematic = nominal_run(setting, "cells_schematic", amplifier, parts, schematic=drawn, extra=extra)
    rows = [("every cell schematic", schematic)]
    others = tuple(cell for cell in drawn if cell not in TANK_CELLS)
    if others and len(others) < len(drawn):
        rows.append(("tanks drawn", nominal_run(setting, "tanks_drawn", amplifier, parts, schematic=others,
                                                 extra=extra)))
    rows.append((f"{len(drawn)} cells drawn", resonances))
    print_table(f"Loaded resonances at the nominal codes, drawn cells {', '.join(drawn)}",
                ["netlist", "tank 1 (MHz)", "tank 2 (MHz)", "tank 1 shift (%)", "tank 2 shift (%)"],
                [[name, f"{f[0] / 1e6:.2f}", f"{f[1] / 1e6:.2f}",
                  f"{100 * math.log(f[0] / schematic[0]):+.2f}", f"{100 * math.log(f[1] / schematic[1]):+.2f}"]
                 for name, f in rows])
    parasitics = log_ratio_pct(resonances / schematic)
    print(f"parasitics_pct = {parasitics:.3f}")
    return parasitics


def spread_step(setting, fitted, header_text):
    """Centre shift of the corner's capacitors and of its tank current."""
    amplifier, parts, currents = fitted["amplifier"], fitted["parts"], fitted["currents"]
    cap_header = nominal_cap_header(header_text)
    if cap_header is None:
        cap_spread = 0.0
    else:
        (setting.workdir / "header_cap_nominal.spice").write_text(cap_header)
        cap_nominal = nominal_run(setting, "cap_nominal", amplifier, parts,
                                  header=setting.workdir / "header_cap_nominal.spice")
        cap_spread = log_ratio_pct(fitted["resonances"] / cap_nominal)
    nominal = search.NOMINAL["gm"]
    sensitivity = current_sensitivity(amplifier, currents)
    current_now = 0.5 * (currents[0][nominal] + currents[1][nominal])
    gm_spread = 100.0 * sensitivity * math.log(current_now / TANK_CURRENT_TT_UA)
    return cap_spread, gm_spread, sensitivity


def mismatch_step(setting, fitted, header_text):
    """Centre sigma from fixed-seed block samples, and a population trimmed on the model."""
    shifts = []
    for sample in range(1, MISMATCH_BLOCK_SAMPLES + 1):
        path = setting.workdir / f"header_mismatch_{sample}.spice"
        path.write_text(mismatch_header(header_text, sample))
        sampled = nominal_run(setting, f"mismatch_{sample}", fitted["amplifier"], fitted["parts"], header=path)
        shifts.append(np.log(sampled / fitted["resonances"]))
    covariance = np.cov(np.array(shifts), rowvar=False)
    centre_sigma = 100.0 * math.sqrt(0.25 * np.sum(covariance))
    population = model.mismatch_population(covariance, MISMATCH_POPULATION, MISMATCH_SEED)
    errors = model.trimmed_errors(fitted["amplifier"], population)
    return centre_sigma, errors


def print_figures(check, codes, model_noise):
    nominal = search.NOMINAL
    predicted, sim = check["predicted"], check["sim"]
    rows = [
        ("centre (MHz)", predicted["centre"] / 1e6, sim["centre"] / 1e6),
        ("bandwidth (MHz)", predicted["bandwidth"] / 1e6, sim["bandwidth"] / 1e6),
        ("gain (dB)", predicted["peak_db"], sim["peak_db"]),
        ("noise (nV/rtHz)", model_noise * 1e9, check["sim_noise"] * 1e9),
        ("untrimmed centre (MHz)", check["model_nominal"]["centre"] / 1e6, check["sim_nominal"]["centre"] / 1e6),
    ]
    print_table(f"Model against transistors at gm {codes['gm']}, ca {codes['ca']}, cb {codes['cb']}"
                f" (untrimmed at gm {nominal['gm']}, ca {nominal['ca']}, cb {nominal['cb']})",
                ["figure", "model", "transistors"],
                [[name, f"{a:.3f}", f"{b:.3f}"] for name, a, b in rows])
    print(f"model_fc_mhz = {predicted['centre'] / 1e6:.4f}")
    print(f"sim_fc_mhz = {sim['centre'] / 1e6:.4f}")
    print(f"model_gain_db = {predicted['peak_db']:.4f}")
    print(f"sim_gain_db = {sim['peak_db']:.4f}")
    print(f"model_noise_nv = {model_noise * 1e9:.4f}")
    print(f"sim_noise_nv = {check['sim_noise'] * 1e9:.4f}")
    gain_err = abs(predicted["peak_db"] - sim["peak_db"])
    print(f"gain_err_db = {gain_err:.4f}")
    return gain_err


def print_noise(noise_parts, noise_sources):
    def at_node(name):
        density, stage = noise_sources[name]
        if stage == "buffer":
            return f"{density * 1e9:.3f} nV/rtHz at t2"
        return f"{density * 1e12:.3f} pA/rtHz into {stage}"

    print_table("Noise at 200 MHz by part", ["part", "at its node", "at the input (nV/rtHz)"],
                [[name, at_node(name), f"{value * 1e9:.3f}"] for name, value in
                 sorted(noise_parts.items(), key=lambda item: -item[1])])


def budget_step(check, spreads, parasitics, centre_sigma, worst):
    """Untrimmed and trimmed centre error of the worst die, split by source."""
    cap_spread, gm_spread, sensitivity = spreads
    untrimmed_sim = search.error_pct(check["sim_nominal"]["centre"] / 1e6)
    untrimmed_pred = search.error_pct(check["model_nominal"]["centre"] / 1e6)
    trimmed_sim = search.error_pct(check["sim"]["centre"] / 1e6)
    trimmed_pred = search.error_pct(check["predicted"]["centre"] / 1e6)
    sign = 1.0 if untrimmed_sim >= 0 else -1.0
    extra = worst - abs(trimmed_pred)
    untrimmed_rows, untrimmed_total = model.budget([
        ("gm spread", gm_spread), ("capacitor spread", cap_spread), ("parasitics", parasitics),
        ("fixed MIM centring", -PARASITICS_TT_PCT), ("mismatch", sign * 3 * centre_sigma),
        ("code step", 0.0), ("model error", untrimmed_sim - untrimmed_pred),
        ("devices and nominal offset", None)],
        untrimmed_sim + sign * 3 * centre_sigma)
    trim_sign = 1.0 if trimmed_sim >= 0 else -1.0
    trimmed_rows, trimmed_total = model.budget([
        ("gm spread", 0.0), ("capacitor spread", 0.0), ("parasitics", 0.0),
        ("fixed MIM centring", 0.0), ("mismatch", trim_sign * extra), ("code step", trimmed_pred),
        ("model error", trimmed_sim - trimmed_pred), ("devices and nominal offset", None)],
        trimmed_sim + trim_sign * extra)
    budget = [{"source": name, "untrimmed_pct": before, "trimmed_pct": after}
              for (name, before), (_, after) in zip(untrimmed_rows, trimmed_rows)]
    print_table("Centre error budget, worst die (%)", ["source", "untrimmed", "trimmed"],
                [[row["source"], f"{row['untrimmed_pct']:+.2f}", f"{row['trimmed_pct']:+.2f}"]
                 for row in budget] + [["total", f"{untrimmed_total:+.2f}", f"{trimmed_total:+.2f}"]])
    print(f"  sensitivity d ln f0 / d ln I {sensitivity:.3f}, mismatch sigma of the centre "
          f"{centre_sigma:.2f} % from {MISMATCH_BLOCK_SAMPLES} block samples")
    return budget


def write_record(setting, netlist, codes, fitted, check, model_noise, noise_parts, gain_err, worst, budget):
    predicted, sim = check["predicted"], check["sim"]
    record = {
        "corner": setting.corner, "netlist": netlist, "codes": codes, "nominal_codes": dict(search.NOMINAL),
        "fits": fitted["fits"],
        "figures": {
            "model": {"fc_mhz": predicted["centre"] / 1e6, "bw_mhz": predicted["bandwidth"] / 1e6,
                      "gain_db": predicted["peak_db"], "noise_nv": model_noise * 1e9,
                      "fc_untrimmed_mhz": check["model_nominal"]["centre"] / 1e6},
            "transistor": {"fc_mhz": sim["centre"] / 1e6, "bw_mhz": sim["bandwidth"] / 1e6,
                           "gain_db": sim["peak_db"], "noise_nv": check["sim_noise"] * 1e9,
                           "fc_untrimmed_mhz": check["sim_nominal"]["centre"] / 1e6}},
        "gain_err_db": gain_err,
        "mc_worst_err_pct": worst,
        "response": {"freq_hz": check["freq"].tolist(), "model_db": check["model_db"].tolist(),
                     "transistor_db": check["sim_db"].tolist()},
        "budget": budget,
        "noise": [{"part": name, "nv": value * 1e9} for name, value in noise_parts.items()],
        "noise_model_nv": model_noise * 1e9, "noise_transistor_nv": check["sim_noise"] * 1e9,
    }
    (setting.workdir / "model.json").write_text(json.dumps(record, indent=1))


def netlist_words(drawn):
    if not drawn:
        return "schematic"
    if set(drawn) == set(CELLS):
        return "extracted"
    return f"extracted {', '.join(drawn)}"


def run(setting, temp):
    header_text = Path(setting.header).read_text()
    drawn = extracted_cells(Path(setting.netlist).read_text())
    netlist = netlist_words(drawn)

    fitted = fit_step(setting, temp, netlist)
    load_check(setting, fitted["amplifier"], fitted["parts"])
    codes = model_trim_step(fitted["amplifier"])
    check = transistor_step(setting, fitted["amplifier"], codes)
    model_noise, noise_parts, noise_sources = noise_step(setting, fitted["amplifier"], fitted["parts"], codes)

    parasitics = parasitics_step(setting, fitted, drawn)
    spreads = spread_step(setting, fitted, header_text)
    centre_sigma, errors = mismatch_step(setting, fitted, header_text)
    worst = float(np.max(np.abs(errors)))

    gain_err = print_figures(check, codes, model_noise)
    print_noise(noise_parts, noise_sources)
    budget = budget_step(check, spreads, parasitics, centre_sigma, worst)
    print(f"mc_worst_err_pct = {worst:.4f}")
    print(f"  {MISMATCH_POPULATION} model samples (seed {MISMATCH_SEED}) trimmed on the model: "
          f"worst centre error {worst:.2f} %, mean {float(np.mean(errors)):+.2f} %")
    write_record(setting, netlist, codes, fitted, check, model_noise, noise_parts, gain_err, worst, budget)


def main():
    setting = trim.Setting(os.environ)
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: SIGNOFF_TEMP is missing or bad: {error}", file=sys.stderr)
        return 1
    try:
        run(setting, temp)
    except (SimulationError, BenchError, model.ModelError, measure.MeasurementError,
            search.SearchError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
