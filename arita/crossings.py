# ==============================================================================
# crossings.py   Crossing runs and their generated table
# ==============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arita import recorded
from arita.recorded import ROOT, RecordError, number, paragraph, rst_table
from arita.runner import SimulationError, parse_figures

CONFIG = "runs/crossings.toml"
RECORDS = Path("build/crossings")
TABLE = ROOT / "doc" / "crossings.rst"
GENERATOR = "python3 -m arita.crossings"

GM_TOP = 7
BANK_TOP = 15
SAMPLES = 8

# Goals of the whole-range trim, project rows outside CI
GM_GOAL = (1, 6)
BANK_GOAL_STEPS = 2
RE_GOAL_OHM = 1.0
GAIN_GOAL_DB = 21.0

EXPECT = {
    "trim": ["fc_untrimmed_err_pct", "gm_code", "ca_code", "cb_code", "fc_mhz", "bw_mhz",
             "gain_db", "rej_100m_db", "rej_400m_db", "noise_nv", "tran_gain_db"],
    "ai_re": ["re_min_ohm", "worst_gm_code", "worst_cap_code"],
    "startup": ["settle_us"],
    "margins": ["tank1_source_margin_v", "tank2_source_margin_v", "tank1_tail_margin_v",
                "tank2_tail_margin_v", "gm_in_source_margin_v", "gm_mid_source_margin_v"],
}
BENCHES = list(EXPECT)
SAMPLE_EXPECT = ["fc_untrimmed_err_pct", "gm_code", "ca_code", "cb_code", "fc_mhz"]


def record_path(folder, corner, bench):
    return Path(folder) / corner / f"{bench}.json"


def sample_path(folder, corner, sample):
    return Path(folder) / corner / f"trim_sample_{sample}.json"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sample_record(nominal, out, corner, sample):
    """Record of one mismatch sample of a trim run, read from its own run folder."""
    record = dict(nominal, corner=f"{corner} sample {sample}", figures={}, failure=None, rows=[])
    log = Path(out) / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log"
    if not log.exists():
        record["failure"] = f"sample {sample} left no output"
        return record
    try:
        figures = parse_figures(log.read_text())
    except SimulationError as error:
        record["failure"] = str(error)
        return record
    record["figures"] = {key: value for key, value in figures.items() if key in SAMPLE_EXPECT}
    missing = [key for key in SAMPLE_EXPECT if key not in figures]
    if missing:
        record["failure"] = f"missing figures {', '.join(missing)}"
    return record


def sample_text(record):
    if record["failure"]:
        return record["failure"]
    gm, ca, cb = (code_of(record, name) for name in ("gm", "ca", "cb"))
    return (f"gm {gm} ({gm_steps_to_stop(gm)} to stop), ca {ca} ({bank_steps_to_stop(ca)}), "
            f"cb {cb} ({bank_steps_to_stop(cb)}), centre {record['figures']['fc_mhz']:.2f} MHz")


def run_one(corner, bench, at=None):
    out = RECORDS / corner / bench
    samples = SAMPLES if bench == "trim" else 0
    record = recorded.run("crossings", CONFIG, bench, corner, out, EXPECT[bench],
                          schematic=bench == "margins", at=at, samples=samples)
    recorded.save(record, ROOT / record_path(RECORDS, corner, bench))
    state = record["failure"] or "ok"
    print(f"{corner:<20} {bench:<8} {state}", flush=True)
    for sample in range(1, samples + 1):
        sampled = sample_record(record, ROOT / out, corner, sample)
        recorded.save(sampled, ROOT / sample_path(RECORDS, corner, sample))
        print(f"{corner:<20} sample {sample} {sample_text(sampled)}", flush=True)
    return record


def trim_then_margins(corner):
    trim = run_one(corner, "trim")
    figures = trim["figures"]
    if all(f"{name}_code" in figures for name in ("gm", "ca", "cb")):
        codes = {f"{name}_code": int(figures[f"{name}_code"]) for name in ("gm", "ca", "cb")}
        run_one(corner, "margins", at=codes)
    else:
        record = recorded.failed_record("crossings", "margins", corner,
                                        "not run, because the trim run found no codes")
        recorded.save(record, ROOT / record_path(RECORDS, corner, "margins"))
        print(f"{corner:<20} margins  {record['failure']}", flush=True)


def run_all(names, jobs):
    # Longest first: every trim, then ai_re, then startup.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(trim_then_margins, name) for name in names]
        futures += [pool.submit(run_one, name, "ai_re") for name in names]
        futures += [pool.submit(run_one, name, "startup") for name in names]
        for future in futures:
            future.result()


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def load_all(folder, names):
    records = {}
    for name in names:
        records[name] = {bench: recorded.load(record_path(folder, name, bench)) for bench in BENCHES}
        records[name]["samples"] = [recorded.load(sample_path(folder, name, sample))
                                    for sample in range(1, SAMPLES + 1)]
    return records


# ------------------------------------------------------------------------------
# Goals
# ------------------------------------------------------------------------------

def code_of(record, name):
    key = f"{name}_code"
    return int(record["figures"][key]) if key in record["figures"] else None


def gm_steps_to_stop(code):
    return min(code, GM_TOP - code)


def bank_steps_to_stop(code):
    return min(code, BANK_TOP - code)


def trim_spread(trims):
    """Worst codes of a crossing's trims (nominal and samples) against the goals.

    Returns the gm codes found, the least bank distance to a stop, the number
    of trims that gave no codes, and whether both goals hold for every trim.
    """
    gm_codes, bank_steps, failed = [], [], 0
    for record in trims:
        codes = [code_of(record, name) for name in ("gm", "ca", "cb")]
        if record["failure"] or None in codes:
            failed += 1
            continue
        gm_codes.append(codes[0])
        bank_steps.append(min(bank_steps_to_stop(codes[1]), bank_steps_to_stop(codes[2])))
    met = (not failed and bool(gm_codes)
           and GM_GOAL[0] <= min(gm_codes) and max(gm_codes) <= GM_GOAL[1]
           and min(bank_steps) >= BANK_GOAL_STEPS)
    return {"gm": gm_codes, "bank_steps": min(bank_steps) if bank_steps else None,
            "failed": failed, "met": met}


def figure_range(records, key, digits=2):
    values = [record["figures"][key] for record in records if key in record["figures"]]
    if not values:
        return "none"
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"


def goal_cell(value, met, digits=2):
    if value is None:
        return "failed"
    return f"{'met' if met else 'missed'} ({value:.{digits}f})"


def goals(record_set):
    """Goal results of one crossing: gm and bank range with mismatch, Re(Z) and gain."""
    spread = trim_spread([record_set["trim"]] + record_set["samples"])
    re_min = record_set["ai_re"]["figures"].get("re_min_ohm")
    gain = record_set["trim"]["figures"].get("gain_db")
    return {
        "spread": spread,
        "re_ohm": re_min, "re_met": re_min is not None and re_min >= RE_GOAL_OHM,
        "gain_db": gain, "gain_met": gain is not None and gain >= GAIN_GOAL_DB,
    }


def corner_text(corner):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']}",
            res, cap]


def code_cells(record, name):
    key = f"{name}_code"
    if key not in record["figures"]:
        return ["failed" if record["failure"] else "none"]
    code = int(record["figures"][key])
    if name == "gm":
        return [f"{code}"]
    return [f"{code} ({min(code, BANK_TOP - code)})"]


def millivolts(record, key):
    if key in record["figures"]:
        return f"{record['figures'][key] * 1e3:.0f}"
    return "failed" if record["failure"] else "none"


def row_met(line):
    """True for signoff's 'row NAME, met ...' lines and for rows with no limit."""
    status = line.split(", ", 1)[1] if ", " in line else ""
    word = status.split(" ", 1)[0].rstrip(":")
    return word == "met" or (word == "measured" and "(no limit)" in status)


def result_text(record):
    if record["failure"]:
        return f"failed: {record['failure']}"
    return "ran"


def code_range(codes):
    low, high = min(codes), max(codes)
    return f"{low}" if low == high else f"{low} to {high}"


def intro_section(names, records):
    dates = sorted({records[name][bench]["date"] for name in names for bench in BENCHES})
    span = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    return [
        ".. ==============================================================================",
        ".. crossings.rst   Generated crossing table, do not edit",
        ".. ==============================================================================",
        "",
        f".. This file is generated by ``{GENERATOR}`` (make crossings) from the run",
        ".. records in build/crossings. Edits are lost at the next run.",
        "",
        "======================",
        "ARITA corner crossings",
        "======================",
        "",
        paragraph("The trim search, the inductor real part (ai_re) and the start-up bench were "
                  "run once at each crossing of the specification's supply, temperature and "
                  "process ranges, and the saturation margins were taken at the codes that the "
                  f"search found. The trim search was also run on {SAMPLES} fixed-seed mismatch "
                  "samples at each crossing, while ai_re, start-up and the margins stayed "
                  f"nominal. The runs were made from {span}, each as "
                  f"``signoff sim {CONFIG} BENCH --corner CROSSING``, and section 8 lists "
                  "them in full. A failed run stays in every table as a row that says what failed."),
        "",
    ]


def crossings_section(corners):
    return [
        "1 Crossings",
        "===========",
        "",
        "The crossings are listed below. Temperature is in degrees C and the supply in V.",
        "",
        rst_table(["Crossing", "Process", "vdd", "Temp", "res", "cap"],
                  [corner_text(corner) for corner in corners]),
        "",
    ]


def trim_section(names, records):
    rows = []
    for name in names:
        record = records[name]["trim"]
        rows.append(
            [name, number(record, "fc_untrimmed_err_pct")]
            + code_cells(record, "gm") + code_cells(record, "ca") + code_cells(record, "cb")
            + [number(record, key) for key in
               ("fc_mhz", "bw_mhz", "gain_db", "rej_100m_db", "rej_400m_db", "noise_nv")]
            + [record["netlist"], result_text(record)])
    return [
        "2 Trim",
        "======",
        "",
        "The trim search's figures are given below. The bank codes carry, in",
        "parentheses, their distance to the nearer end stop (0 or 15). Centre and",
        "bandwidth are in MHz, gain and rejection in dB and noise in nV/rtHz.",
        "",
        rst_table(["Crossing", "Untrimmed (%)", "gm", "ca", "cb", "Centre", "Bandwidth", "Gain",
                   "Rej. 100M", "Rej. 400M", "Noise", "Netlist", "Result"], rows),
        "",
    ]


def mismatch_section(names, records):
    spread_rows = []
    for name in names:
        samples = records[name]["samples"]
        spread = trim_spread([records[name]["trim"]] + samples)
        gm_text = code_range(spread["gm"]) if spread["gm"] else "none"
        gm_steps = (f"{min(gm_steps_to_stop(code) for code in spread['gm'])}"
                    if spread["gm"] else "none")
        bank_steps = "none" if spread["bank_steps"] is None else f"{spread['bank_steps']}"
        spread_rows.append([name, f"{SAMPLES - sum(1 for record in samples if record['failure'])} of {SAMPLES}",
                            figure_range(samples, "fc_untrimmed_err_pct"), gm_text, gm_steps,
                            bank_steps, figure_range(samples, "fc_mhz"),
                            f"{spread['failed']} failed" if spread["failed"] else "ran"])

    sample_rows = []
    for name in names:
        for index, record in enumerate(records[name]["samples"], start=1):
            sample_rows.append([name, f"{index}", number(record, "fc_untrimmed_err_pct")]
                               + code_cells(record, "gm") + code_cells(record, "ca")
                               + code_cells(record, "cb") + [number(record, "fc_mhz"),
                                                             result_text(record)])
    return [
        "3 Trim with mismatch",
        "====================",
        "",
        paragraph(f"The worst of each figure over the nominal trim and its {SAMPLES} mismatch "
                  "samples is given below. The gm code's stops are 0 and 7 and the banks' "
                  "0 and 15, and each distance is the least over both banks and every trim. "
                  "Untrimmed error and centre are the samples' range in % and MHz."),
        "",
        rst_table(["Crossing", "Samples", "Untrimmed (%)", "gm", "gm to stop", "Bank to stop",
                   "Centre", "Result"], spread_rows),
        "",
        "Every sample's codes are listed below, each bank code with its distance to the nearer stop.",
        "",
        rst_table(["Crossing", "Sample", "Untrimmed (%)", "gm", "ca", "cb", "Centre", "Result"],
                  sample_rows),
        "",
    ]


def inductor_section(names, records):
    rows = []
    for name in names:
        ai_re = records[name]["ai_re"]
        startup = records[name]["startup"]
        where = "none"
        if "worst_gm_code" in ai_re["figures"] and "worst_cap_code" in ai_re["figures"]:
            where = (f"gm {int(ai_re['figures']['worst_gm_code'])}, "
                     f"bank {int(ai_re['figures']['worst_cap_code'])}")
        rows.append([name, number(ai_re, "re_min_ohm"), where, ai_re["netlist"],
                     result_text(ai_re), number(startup, "settle_us", 3),
                     startup["netlist"], result_text(startup)])
    return [
        "4 Inductor real part and start-up",
        "=================================",
        "",
        "The least real part of either inductor over every code (ohm) and the",
        "start-up settling time after both supply ramps (us) are given below.",
        "",
        rst_table(["Crossing", "Least Re(Z)", "At codes", "Netlist", "ai_re result",
                   "Settle", "Netlist", "startup result"], rows),
        "",
    ]


def margins_section(names, records):
    rows = []
    for name in names:
        record = records[name]["margins"]
        rows.append([name] + [millivolts(record, key) for key in EXPECT["margins"]]
                    + [record["netlist"], result_text(record)])
    return [
        "5 Saturation margins",
        "====================",
        "",
        "Each margin is Vds - Vdsat in mV (for a pfet, Vsd - abs(Vdsat)), from an",
        "operating point at the codes that the trim search found, on the schematic so",
        "that the device probes keep their names. The tank devices are Xp_s (pfet",
        "source) and Xn_t1 (tail, one of four equal fingers). The transconductors'",
        "pfet sources are their first units.",
        "",
        rst_table(["Crossing", "Tank 1 source", "Tank 2 source", "Tank 1 tail", "Tank 2 tail",
                   "gm_in source", "gm_mid source", "Netlist", "Result"], rows),
        "",
    ]


def goals_section(names, records):
    rows = []
    for name in names:
        result = goals(records[name])
        spread = result["spread"]
        codes_text = "failed"
        if spread["gm"]:
            codes_text = (f"{'met' if spread['met'] else 'missed'} (gm {code_range(spread['gm'])}, "
                          f"banks {spread['bank_steps']})")
        if spread["failed"]:
            codes_text += f", {spread['failed']} trims failed"
        rows.append([name, codes_text, goal_cell(result["re_ohm"], result["re_met"]),
                     goal_cell(result["gain_db"], result["gain_met"])])
    return [
        "6 Goals",
        "=======",
        "",
        paragraph(f"The project aims for one trim that holds over the whole range. Toward that "
                  f"aim, each crossing is held to four goals of the project: every trim "
                  f"(nominal and mismatch samples) picks a gm code from {GM_GOAL[0]} to "
                  f"{GM_GOAL[1]} with both banks at least {BANK_GOAL_STEPS} codes from their "
                  f"stops, the inductor's least Re(Z) over "
                  f"every code is at least {RE_GOAL_OHM:.0f} ohm, and the gain after the nominal "
                  f"trim is at least {GAIN_GOAL_DB:.0f} dB. A figure in parentheses is the worst "
                  "value (bank distance in codes, Re(Z) in ohm, gain in dB)."),
        "",
        rst_table(["Crossing", "Codes with mismatch", "Least Re(Z)", "Gain"], rows),
        "",
    ]


def missed_section(names, records):
    lines = ["7 Rows missed", "=============", ""]
    missed = [(name, bench, line) for name in names for bench in BENCHES
              for line in records[name][bench]["rows"] if not row_met(line)]
    if not missed:
        return lines + ["signoff reported every row of these benches as met at every crossing.", ""]
    return lines + ["The rows that signoff reported as not met at a crossing are listed below, as it",
                    "printed them.", "",
                    rst_table(["Crossing", "Bench", "signoff"],
                              [[name, bench, line] for name, bench, line in missed]), ""]


def runs_section(names, records):
    return [
        "8 Runs",
        "======",
        "",
        "Every run behind the tables is listed below with its start time.",
        "",
        rst_table(["Crossing", "Bench", "Started", "Command"],
                  [[name, bench, records[name][bench]["date"], records[name][bench]["command"]]
                   for name in names for bench in BENCHES]),
        "",
    ]


def render(corners, records):
    names = [corner["name"] for corner in corners]
    lines = intro_section(names, records) + crossings_section(corners)
    for section in (trim_section, mismatch_section, inductor_section, margins_section,
                    goals_section, missed_section, runs_section):
        lines += section(names, records)
    return "\n".join(lines)


def write_table(folder=RECORDS, table=TABLE):
    corners = recorded.corners(CONFIG)
    records = load_all(ROOT / folder, [corner["name"] for corner in corners])
    Path(table).write_text(render(corners, records))
    print(f"wrote {Path(table).relative_to(ROOT) if Path(table).is_relative_to(ROOT) else table}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the records")
    parser.add_argument("--only", nargs="*", help="crossings to run again")
    args = parser.parse_args(argv)

    names = [corner["name"] for corner in recorded.corners(CONFIG)]
    if not args.table_only:
        chosen = args.only or names
        unknown = [name for name in chosen if name not in names]
        if unknown:
            parser.error(f"unknown crossings: {', '.join(unknown)}")
        run_all(chosen, max(1, args.jobs))
    try:
        write_table()
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
