# ==============================================================================
# search.py   Trim code search over measured responses
# ==============================================================================

TARGET_MHZ = 200.0
TARGET_BW_MHZ = 30.0
CAP_CODES = range(16)
GM_CODES = range(8)
NOMINAL = {"gm": 4, "ca": 7, "cb": 7}

# Half-widths of the specification's windows about each target. A pick is
# judged by the smaller of its two margins, each as a share of its window.
CENTRE_WINDOW_MHZ = 4.0
BW_WINDOW_MHZ = 6.0


class SearchError(ValueError):
    pass


def _checked(results):
    if not results:
        raise SearchError("no measured points")
    for key, value in results.items():
        if value is None:
            raise SearchError(f"point {key} has no measurement")
    return results


def pick_gm_code(centre_by_code, target=TARGET_MHZ):
    """gm code whose centre lies nearest the target; the lower code wins a tie."""
    centre_by_code = _checked(centre_by_code)
    return min(sorted(centre_by_code), key=lambda code: abs(centre_by_code[code] - target))


def common_cap_points(span=CAP_CODES):
    """Both banks stepped together."""
    return [(code, code) for code in span]


def pick_common_cap(centre_by_point, target=TARGET_MHZ):
    """Common bank code whose centre lies nearest the target."""
    centre_by_point = _checked(centre_by_point)
    return min(sorted(centre_by_point), key=lambda point: abs(centre_by_point[point] - target))


def local_cap_points(start, reach=3, span=CAP_CODES):
    """Every pair of bank codes within reach of a starting pair."""
    codes = list(span)
    ca0, cb0 = start
    return [
        (ca, cb)
        for ca in codes if abs(ca - ca0) <= reach
        for cb in codes if abs(cb - cb0) <= reach
    ]


def margins(centre, bandwidth, target=TARGET_MHZ, target_bw=TARGET_BW_MHZ):
    """Centre and bandwidth margins, each a share of its window (1 on target, 0 at the edge)."""
    return (1.0 - abs(centre - target) / CENTRE_WINDOW_MHZ,
            1.0 - abs(bandwidth - target_bw) / BW_WINDOW_MHZ)


def score(centre, bandwidth):
    """The smaller margin first, then the larger, so a higher score is a safer pick."""
    centre_margin, bandwidth_margin = margins(centre, bandwidth)
    return (min(centre_margin, bandwidth_margin), max(centre_margin, bandwidth_margin))


def pick_cap_pair(band_by_point):
    """Bank pair whose smaller margin is largest; band_by_point maps (ca, cb) to (centre, bandwidth)."""
    band_by_point = _checked(band_by_point)
    return max(sorted(band_by_point), key=lambda point: score(*band_by_point[point]))


def steps_to_end(code, span=CAP_CODES):
    """Codes left before the nearer end stop of a bank."""
    if code not in span:
        raise SearchError(f"code {code} lies outside {span.start} to {span.stop - 1}")
    return min(code - span.start, span.stop - 1 - code)


def error_pct(centre, target=TARGET_MHZ):
    return 100.0 * (centre - target) / target


def code_bits(code, width):
    """Binary bits of a code, most significant first."""
    if not 0 <= code < 2 ** width:
        raise SearchError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]
