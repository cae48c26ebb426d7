import re
from decimal import Decimal

from .errors import InputError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}

# SPICE NUMBERS
# Suffixes are case-insensitive, and "meg" is tried before "m".
EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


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



def spice_number(text):
    """'2.25u' -> 2.25e-6, rounded once from the decimal value, so that a size reads back as written."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value = value.scaleb(EXPONENTS[match.group(2).lower()])
    return float(value)
