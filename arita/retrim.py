# ==============================================================================
# retrim.py   Centre excursion with trim codes held over temperature
# ==============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arita import recorded
from arita.recorded import ROOT, RecordError, paragraph, rst_table

CONFIG = "runs/retrim.toml"
RECORDS = Path("build/retrim")
TABLE = ROOT / "doc" / "retrim.rst"
GENERATOR = "python3 -m arita.retrim"

TRIM_TEMPS = (-20, 27, 85)
SETUPS = {
    "tt":             {"label": "tt, 1.8 V",
                       "temps": (-20, 0, 27, 55, 85)},
    "ss_1v7_rc_low":  {"label": "hot crossing: ss, 1.7 V, res and cap low",
                       "temps": (-20, 27, 85)},
    "ff_1v9_rc_high": {"label": "cold crossing: ff, 1.9 V, res and cap high",
                       "temps": (-20, 27, 85)},
}

TARGET_MHZ = 200.0
WINDOW_PCT = 2.0
GOAL_PCT = 1.2
CODE_NAMES = ("gm", "ca", "cb")
EXPECT_SEARCH = ["gm_code", "ca_code", "cb_code", "fc_mhz", "bw_mhz", "gain_db"]
EXPECT_HELD = ["fc_mhz", "bw_mhz", "gain_db"]


def record_path(folder, setup, trim_temp, temp):
    return Path(folder) / f"{setup}_trim{trim_temp}_at{temp}.json"


def held_temps(setup, trim_temp):
    return [temp for temp in SETUPS[setup]["temps"] if temp != trim_temp]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(setup, trim_temp, temp, codes=None):
    """One signoff sim: the search at the trim temperature, or held codes elsewhere."""
    at = {"temp": temp, "ac_only": 1}
    if codes:
        at.update(codes)
    out = RECORDS / f"{setup}_trim{trim_temp}_at{temp}"
    expect = EXPECT_HELD if codes else EXPECT_SEARCH
    record = recorded.run("retrim", CONFIG, "trim", setup, out, expect, at=at)
    recorded.save(record, ROOT / record_path(RECORDS, setup, trim_temp, temp))
    kind = "held" if codes else "search"
    print(f"{setup:<15} trim {trim_temp:>4} C  at {temp:>4} C  {kind:<6}  {record['failure'] or 'ok'}",
          flush=True)
    return record


def run_chain(setup, trim_temp):
    trimmed = run_one(setup, trim_temp, trim_temp)
    figures = trimmed["figures"]
    if not all(f"{name}_code" in figures for name in CODE_NAMES):
        for temp in held_temps(setup, trim_temp):
            record = recorded.failed_record("retrim", "trim", setup,
                                            f"not run, because the trim at {trim_temp} C found no codes")
            recorded.save(record, ROOT / record_path(RECORDS, setup, trim_temp, temp))
        return
    codes = {f"{name}_code": int(figures[f"{name}_code"]) for name in CODE_NAMES}
    for temp in held_temps(setup, trim_temp):
        run_one(setup, trim_temp, temp, codes)


def run_all(jobs):
    chains = [(setup, trim_temp) for setup in SETUPS for trim_temp in TRIM_TEMPS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_chain, *chain) for chain in chains]:
            future.result()


# ------------------------------------------------------------------------------
# Excursion and re-trim arithmetic
# ------------------------------------------------------------------------------

def excursion_pct(centres, trim_temp):
    """Largest move of the centre from its trimmed value, in % of that value.

    centres maps temperature to centre (MHz) or None for a run that gave
    none. Any missing centre leaves the excursion unknown (None).
    """
    base = centres.get(trim_temp)
    if base is None or base <= 0 or any(value is None for value in centres.values()):
        return None
    return max(abs(100.0 * (value / base - 1.0)) for value in centres.values())


def window_reach_kelvin(centres, trim_temp, target=TARGET_MHZ, window_pct=WINDOW_PCT):
    """Kelvin from the trim temperature at which the held centre leaves target +-window.

    The centre is taken as linear between the measured temperatures. Returns
    None when it stays inside at every measured temperature, and 0 when the
    trimmed centre itself is outside.
    """
    if any(value is None for value in centres.values()) or trim_temp not in centres:
        raise ValueError("every centre is needed for the re-trim interval")
    low, high = target * (1 - window_pct / 100), target * (1 + window_pct / 100)

    def outside(value):
        return value < low or value > high

    if outside(centres[trim_temp]):
        return 0.0
    reach = []
    for direction in (sorted(t for t in centres if t > trim_temp),
                      sorted((t for t in centres if t < trim_temp), reverse=True)):
        previous = trim_temp
        for temp in direction:
            if outside(centres[temp]):
                start, end = centres[previous], centres[temp]
                edge = high if end > high else low
                temp_edge = previous + (temp - previous) * (edge - start) / (end - start)
                reach.append(abs(temp_edge - trim_temp))
                break
            previous = temp
    return min(reach) if reach else None


def centres_of(records, setup, trim_temp):
    result = {}
    for temp in SETUPS[setup]["temps"]:
        record = records[setup, trim_temp, temp]
        result[temp] = record["figures"].get("fc_mhz") if not record["failure"] else None
    return result


def summary(records):
    """Excursion and re-trim reach of every trim, as (setup, trim_temp, excursion, reach)."""
    rows = []
    for setup in SETUPS:
        for trim_temp in TRIM_TEMPS:
            centres = centres_of(records, setup, trim_temp)
            excursion = excursion_pct(centres, trim_temp)
            reach = window_reach_kelvin(centres, trim_temp) if excursion is not None else None
            rows.append((setup, trim_temp, excursion, reach))
    return rows


def worst(rows):
    """Largest excursion over every trim, or None when any trim lacks one."""
    values = [excursion for _, _, excursion, _ in rows]
    if not values or any(value is None for value in values):
        return None
    return max(values)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def codes_text(record):
    figures = record["figures"]
    if not all(f"{name}_code" in figures for name in CODE_NAMES):
        return "none"
    return ", ".join(str(int(figures[f"{name}_code"])) for name in CODE_NAMES)


def retrim_text(rows):
    measured = [row for row in rows if row[2] is not None]
    if len(measured) != len(rows):
        return ("Whether a re-trim is needed is not given, because a trim in section 2 lacks a "
                "run. The measured trims are listed in the excursion table.")
    leaving = [row for row in measured if row[3] is not None]
    if not leaving:
        return (f"A re-trim is not needed. With the codes held, every centre stays within "
                f"{TARGET_MHZ:.0f} MHz +-{WINDOW_PCT:.0f}% at every temperature from "
                f"{min(min(s['temps']) for s in SETUPS.values())} C to "
                f"{max(max(s['temps']) for s in SETUPS.values())} C, from every trim listed.")
    setup, trim_temp, _, reach = min(leaving, key=lambda row: row[3])
    return (f"A re-trim is still needed. The soonest exit is {setup} trimmed at {trim_temp} C, "
            f"whose held centre leaves {TARGET_MHZ:.0f} MHz +-{WINDOW_PCT:.0f}% after {reach:.0f} K "
            f"(taken as linear between the measured temperatures), so a die must be trimmed "
            f"again after its temperature moves {reach:.0f} K from the trim. "
            f"{len(leaving)} of {len(rows)} trims leave the window within the range.")


def render(records):
    rows = summary(records)
    largest = worst(rows)
    dates = sorted({record["date"] for record in records.values()})
    span = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    kinds = sorted({record["netlist"] for record in records.values() if record["netlist"] != "none"})

    lines = [
        ".. ==============================================================================",
        ".. retrim.rst   Generated held-code drift table, do not edit",
        ".. ==============================================================================",
        "",
        f".. This file is generated by ``{GENERATOR}`` (make retrim) from the run",
        ".. records in build/retrim. Edits are lost at the next run.",
        "",
        "==============================",
        "ARITA drift with codes held",
        "==============================",
        "",
        "1 Runs",
        "======",
        "",
        paragraph(f"The trim search ran at {', '.join(f'{t} C' for t in TRIM_TEMPS)} in each setup "
                  "below, and its codes were then held at the setup's other temperatures. Every run "
                  "took the trim bench's AC figures only (--at ac_only=1), so noise and the transient "
                  f"are left out. The runs were made from {span}. Every figure is from the "
                  f"{' and '.join(kinds) if kinds else 'unknown'} netlist, as signoff reported it. "
                  "A failed run stays in the tables as a row that says what failed."),
        "",
        "The setups are listed below.",
        "",
        rst_table(["Setup", "Conditions", "Temperatures (C)"],
                  [[setup, SETUPS[setup]["label"], ", ".join(str(t) for t in SETUPS[setup]["temps"])]
                   for setup in SETUPS]),
        "",
        "2 Excursion",
        "===========",
        "",
        paragraph("The largest move of the held centre from its trimmed value over the setup's "
                  f"temperatures is given below for each trim, against a goal of at most {GOAL_PCT}%."),
        "",
    ]
    table = []
    for setup, trim_temp, excursion, reach in rows:
        trimmed = records[setup, trim_temp, trim_temp]
        table.append([setup, f"{trim_temp}", codes_text(trimmed),
                      recorded.number(trimmed, "fc_mhz"),
                      f"{excursion:.2f}" if excursion is not None else "not measured",
                      "stays inside" if excursion is not None and reach is None
                      else (f"{reach:.0f}" if reach is not None else "not measured")])
    lines += [
        rst_table(["Setup", "Trim (C)", "Codes (gm, ca, cb)", "Trimmed centre (MHz)",
                   "Excursion (%)", "Leaves +-2% after (K)"], table),
        "",
        paragraph(f"The largest excursion over every trim is {largest:.2f}%, "
                  f"{'within' if largest <= GOAL_PCT else 'above'} the {GOAL_PCT}% goal."
                  if largest is not None else
                  "The largest excursion is not given, because a trim lacks a run."),
        "",
        "3 Re-trim",
        "=========",
        "",
        paragraph(retrim_text(rows)),
        "",
        "4 Centres",
        "=========",
        "",
        "The centre, bandwidth and gain of every run are given below (MHz, MHz, dB).",
        "",
    ]
    detail = []
    for setup in SETUPS:
        for trim_temp in TRIM_TEMPS:
            for temp in SETUPS[setup]["temps"]:
                record = records[setup, trim_temp, temp]
                detail.append([setup, f"{trim_temp}", f"{temp}",
                               "search" if temp == trim_temp else "held",
                               recorded.number(record, "fc_mhz"), recorded.number(record, "bw_mhz"),
                               recorded.number(record, "gain_db"),
                               f"failed: {record['failure']}" if record["failure"] else "ran"])
    lines += [
        rst_table(["Setup", "Trim (C)", "At (C)", "Codes", "Centre", "Bandwidth", "Gain", "Result"],
                  detail),
        "",
        "5 Commands",
        "==========",
        "",
        "The runs behind the figures are listed below with their start times.",
        "",
        rst_table(["Started", "Command"],
                  [[records[key]["date"], records[key]["command"]] for key in sorted(records)]),
        "",
    ]
    return "\n".join(lines)


def load_all(folder):
    return {(setup, trim_temp, temp): recorded.load(record_path(folder, setup, trim_temp, temp))
            for setup in SETUPS for trim_temp in TRIM_TEMPS for temp in SETUPS[setup]["temps"]}


def print_summary(records):
    rows = summary(records)
    for setup, trim_temp, excursion, reach in rows:
        text = f"{excursion:.2f}%" if excursion is not None else "not measured"
        print(f"excursion {setup:<15} trim {trim_temp:>4} C  {text}")
    largest = worst(rows)
    print(f"largest excursion  {f'{largest:.2f}%' if largest is not None else 'not measured'}")


def write_table(folder=RECORDS, table=TABLE):
    records = load_all(ROOT / folder)
    Path(table).write_text(render(records))
    print_summary(records)
    print(f"wrote {Path(table).relative_to(ROOT) if Path(table).is_relative_to(ROOT) else table}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the records")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.table_only:
        run_all(args.jobs)
    try:
        write_table()
    except RecordError as error:
        print(f"retrim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
