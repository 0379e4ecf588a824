# ==============================================================================
# plots.py   Datasheet plots from the sign-off runs
# ==============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

# Small on purpose: every plot is committed with the datasheet.
SIZE_IN = (6.4, 3.6)
DPI     = 100
STYLES  = {"tt": "tab:blue", "ss_1v7_m20": "tab:orange", "ff_1v9_85": "tab:green"}


def _colour(corner, index):
    return STYLES.get(corner, f"C{index}")


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------

def response(curves, path):
    """curves maps a corner to (freq_hz, model_db, transistor_db)."""
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for index, (corner, (freq, model_db, transistor_db)) in enumerate(curves.items()):
        colour = _colour(corner, index)
        axes.plot(np.asarray(freq) / 1e6, transistor_db, color=colour, label=f"{corner}, transistors")
        axes.plot(np.asarray(freq) / 1e6, model_db, color=colour, linestyle="--", label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    top = max(float(np.max(curve[2])) for curve in curves.values())
    axes.set_ylim(top - 50, top + 20)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    _save(figure, path)


# ------------------------------------------------------------------------------
# Inductor real part
# ------------------------------------------------------------------------------

def inductor_re(curves, path):
    """curves maps (corner, gm code) to (freq_hz, re_ohm)."""
    figure, axes = plt.subplots(figsize=SIZE_IN)
    corners = list(dict.fromkeys(corner for corner, _ in curves))
    for (corner, code), (freq, re_ohm) in curves.items():
        axes.plot(np.asarray(freq) / 1e6, re_ohm, color=_colour(corner, corners.index(corner)),
                  linestyle="-" if code == 0 else "--", label=f"{corner}, gm {code}")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xscale("log")
    # Linear within 1 ohm of zero, so that both the few-ohm minimum and a
    # negative excursion stay visible beside the kilohm peak.
    axes.set_yscale("symlog", linthresh=1)
    least = min(float(np.min(re_ohm)) for _, re_ohm in curves.values())
    most = max(float(np.max(re_ohm)) for _, re_ohm in curves.values())
    axes.set_ylim(min(-1.0, 2 * least), 2 * most)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Re(Z) (ohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    _save(figure, path)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def compression(amplitude_in, amplitude_out, point_out_v, path):
    amplitude_in = np.asarray(amplitude_in) * 1e3
    amplitude_out = np.asarray(amplitude_out) * 1e3
    linear = amplitude_out[0] / amplitude_in[0] * amplitude_in
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(amplitude_in, amplitude_out, marker="o", markersize=3, label="output")
    axes.plot(amplitude_in, linear, color="grey", linestyle=":", label="small-signal gain")
    axes.axhline(point_out_v * 1e3, color="tab:red", linewidth=0.8,
                 label=f"1 dB compression, {point_out_v * 1e3:.1f} mV")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Source amplitude (mV peak)")
    axes.set_ylabel("Output amplitude (mV peak)")
    axes.set_ylim(amplitude_out[0] / 2, amplitude_out[-1] * 4)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    _save(figure, path)


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def trim_codes(codes, corner_count, path):
    """codes maps a corner or crossing to its gm, ca and cb codes; None is a failed trim."""
    names = list(codes)
    places = np.arange(len(names))
    figure, (gm_axes, bank_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for axes, keys, top in ((gm_axes, ("gm",), 7), (bank_axes, ("ca", "cb"), 15)):
        for index, (key, marker) in enumerate(zip(keys, ("o", "s"))):
            heights = [np.nan if codes[name][key] is None else codes[name][key] for name in names]
            offset = (index - (len(keys) - 1) / 2) * 0.2
            axes.plot(places + offset, heights, linestyle="none", marker=marker, label=key)
        axes.set_ylim(-0.5, top + 0.5)
        axes.set_ylabel("Code")
        axes.axvline(corner_count - 0.5, color="black", linewidth=0.8)
        axes.grid(True, axis="y", alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    gm_axes.set_yticks(range(0, 8))
    bank_axes.set_yticks(range(0, 16, 3))
    bank_axes.set_xticks(places)
    bank_axes.set_xticklabels(names, rotation=35, ha="right", fontsize=7)
    _save(figure, path)
