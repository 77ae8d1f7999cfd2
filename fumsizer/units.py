# ----------------------------------------------------------------------------
# units.py    SPICE-style values such as 100p and 1meg
# ----------------------------------------------------------------------------

import math
import re

# SPICE reads m as milli and meg as mega, and so does this
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

VALUE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)\s*$", re.I)


def parse_value(text):
    """The number that a value such as 100p, 1meg or 2.5e-3 stands for."""
    match = VALUE.match(str(text))
    if not match:
        raise ValueError(f"{text!r} is not a number with an optional f, p, n, u, m, k, meg, g or t")
    value = float(match[1]) * SCALES[match[2].lower()]
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def format_value(value, unit=""):
    """A value with an engineering prefix, such as 6.396 uA."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}".strip()
    prefixes = [(1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
    for scale, prefix in prefixes:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}".strip()
    return f"{value:.4g} {unit}".strip()
