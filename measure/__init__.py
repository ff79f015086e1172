# ==============================================================================
# __init__.py  rein-tap waveform measurements
# ==============================================================================

import re


class MeasureError(Exception):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?:s|v)?")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
