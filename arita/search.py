# ==============================================================================
# search.py   Trim code search over measured responses
# ==============================================================================

TARGET_MHZ = 200.0
TARGET_BW_MHZ = 30.0
CAP_CODES = range(16)
GM_CODES = range(8)
NOMINAL = {"gm": 4, "ca": 7, "cb": 7}

# Centre error is weighed in MHz and bandwidth error in units of 3 MHz, so a
# 1 MHz centre error costs as much as a 3 MHz bandwidth error.
BW_WEIGHT_MHZ = 3.0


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


def cost(centre, bandwidth, target=TARGET_MHZ, target_bw=TARGET_BW_MHZ):
    return (centre - target) ** 2 + ((bandwidth - target_bw) / BW_WEIGHT_MHZ) ** 2


def pick_cap_pair(band_by_point):
    """Bank pair with the least cost; band_by_point maps (ca, cb) to (centre, bandwidth)."""
    band_by_point = _checked(band_by_point)
    return min(sorted(band_by_point), key=lambda point: cost(*band_by_point[point]))


def error_pct(centre, target=TARGET_MHZ):
    return 100.0 * (centre - target) / target


def code_bits(code, width):
    """Binary bits of a code, most significant first."""
    if not 0 <= code < 2 ** width:
        raise SearchError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]
