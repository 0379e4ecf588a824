# ==============================================================================
# test_merge.py   Finger merging of extracted netlists
# ==============================================================================

import os
from pathlib import Path

import pytest

from arita.merge import NetlistError, merge, value
from arita.runner import run_deck

CASES = Path(__file__).parent / "cases"
FINGERS = (CASES / "fingers.spice").read_text()


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def params(words):
    return {key: value(text) for key, text in (word.split("=") for word in words[6:])}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_fingers_either_way_round_merge():
    nfets = sorted((params(words)["ad"], params(words)["m"], tuple(words[1:5]))
                   for words in devices(merge(FINGERS)) if "nfet" in words[5])
    assert nfets == [(0.0, 1.0, ("d", "g", "s", "vss")), (0.29, 2.0, ("d", "g", "s", "vss"))]


def test_shorted_dummy_is_dropped():
    assert not [words for words in devices(merge(FINGERS)) if len(set(words[1:5])) == 1]


def test_other_widths_stay_apart_and_m_adds():
    pfets = sorted((params(words)["w"], params(words)["m"])
                   for words in devices(merge(FINGERS)) if "pfet" in words[5])
    assert pfets == [(1.0, 3.0), (2.0, 1.0)]


def test_mult_follows_m():
    for words in devices(merge(FINGERS)):
        if "fet" in words[5]:
            assert params(words)["mult"] == params(words)["m"]


def test_other_lines_are_kept():
    lines = merge(FINGERS)
    assert "X7 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    assert "C0 d vss 1.5f" in lines
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".ends pair\n", ""),
    lambda text: text.replace("ad=0.29 pd=2.58 as=0.145", "ad=0.2x9 pd=2.58 as=0.145", 1),
    lambda text: text.replace("ad=0.5 pd=3 as=0.5 ps=3 w=2", "pd=3 as=0.5 ps=3 w=2"),
    lambda text: "+ w=1\n" + text,
    lambda text: text + ".ends pair\n",
    lambda text: text.replace("w=1 l=0.15 m=2", "w=1 l=0.15 m=2 mult=1"),
])
def test_damaged_netlist_raises(damage):
    with pytest.raises(NetlistError):
        merge(damage(FINGERS))


# ------------------------------------------------------------------------------
# Same circuit in ngspice
# ------------------------------------------------------------------------------

def bench(netlist):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return "\n".join([
        "* merged and extracted fingers at one bias",
        f".lib {kit} tt",
        netlist,
        "xpair d g 0 vdd 0 pair",
        "vdd vdd 0 1.8",
        "vd d 0 dc 0.9 ac 1",
        "vg g 0 0.8",
        ".control",
        "op",
        "let id = -i(vd)",
        "echo \"id = $&id\"",
        "ac lin 1 1e9 1e9",
        "let yd = imag(-i(vd))",
        "echo \"yd = $&yd\"",
        ".endc",
        ".end", ""])


def test_merged_netlist_is_the_same_circuit(tmp_path):
    original = run_deck(bench(FINGERS), tmp_path, "original", expect=["id", "yd"])
    merged = run_deck(bench("\n".join(merge(FINGERS))), tmp_path, "merged", expect=["id", "yd"])
    assert merged["id"] == pytest.approx(original["id"], rel=1e-9)
    assert merged["yd"] == pytest.approx(original["yd"], rel=1e-9)


# ------------------------------------------------------------------------------
# Mismatch of a merged device
# ------------------------------------------------------------------------------

COPIES = 60
ROW = "\n".join([".subckt row d g vss"] + [
    f"X{index} d g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"
    for index in range(12)] + [".ends row"])


def mismatch_bench(row_text, name):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    models = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "corners/tt.spice"]
    lines = ["* spread of the drain current over copies of one row",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / model}" for model in models]
    lines += [".option seed=7", row_text, "vg g 0 1.0"]
    for copy in range(COPIES):
        lines += [f"x{copy} d{copy} g 0 row", f"v{copy} vdd d{copy} 0"]
    lines += ["vdd vdd 0 1.8", ".control", "op", f"let current = vector({COPIES})"]
    lines += [f"let current[{copy}] = i(v{copy})" for copy in range(COPIES)]
    lines += ["let centre = mean(current)",
              "let spread = sqrt(mean((current - centre) * (current - centre))) / centre",
              f'echo "{name} = $&spread"', ".endc", ".end", ""]
    return "\n".join(lines)


def test_merged_row_keeps_the_mismatch_spread(tmp_path):
    fingers = run_deck(mismatch_bench(ROW, "spread"), tmp_path, "fingers", expect=["spread"])
    merged_text = "\n".join(merge(ROW))
    merged = run_deck(mismatch_bench(merged_text, "spread"), tmp_path, "merged", expect=["spread"])
    assert "m=12 mult=12" in merged_text
    assert 0.75 < merged["spread"] / fingers["spread"] < 1.33
