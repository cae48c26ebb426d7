import re

from .errors import InputError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def quantity(text, unit, option):
    """'1p' or '1pF' -> 1e-12, for the given unit letter(s)."""
    pattern = rf"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(meg|[fpnumk]?)\s*(?:{unit})?\s*"
    match = re.fullmatch(pattern, text, flags=re.IGNORECASE)
    if not match:
        raise InputError(f"{option} {text}: not a value in {unit}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def decibels(text, option):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*dB\s*", text, flags=re.IGNORECASE)
    if not match:
        raise InputError(f"{option} {text}: not a gain in dB")
    return float(match.group(1))


def significant(value, digits=4):
    return float(f"{value:.{digits}g}")

