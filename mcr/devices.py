"""Kit device geometry for the MCR cells."""

import math

from .equations import SizingError

GRID = 5e-9

# cap_cmim at typical: area and fringe terms of the kit model, series plate resistance
CMIM_AREA = 1.5e-3
CMIM_FRINGE = 40e-12
CMIM_SERIES = 0.055
CMIM_MIN_SIDE = 2e-6
CMIM_MAX_SIDE = 75e-6

# rsil at typical: sheet, contact and substrate terms of the kit model
RSIL_SHEET = 7.0
RSIL_CONTACT = 9e-6
RSIL_WIDTH_GROWTH = 0.02e-6
RSIL_AREA_C = 90e-18 / 1e-12
RSIL_PERIMETER_C = 25e-18 / 1e-6
RSIL_HEAD = 0.86e-6
RSIL_WIDTH = 1e-6
RSIL_MIN_LENGTH = 0.5e-6


def snap(length):
    return round(length / GRID) * GRID


def cmim_capacitance(width, length):
    return CMIM_AREA * width * length + CMIM_FRINGE * 2 * (width + length)


def cmim_side(capacitance):
    """Side of the square cap_cmim that gives this capacitance."""
    if not capacitance > 0:
        raise SizingError(f"capacitance must be positive, got {capacitance!r}")
    a, b, c = CMIM_AREA, 4 * CMIM_FRINGE, -capacitance
    side = snap((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    if not CMIM_MIN_SIDE <= side <= CMIM_MAX_SIDE:
        raise SizingError(
            f"cap_cmim of {capacitance * 1e15:.2f} fF needs a side of "
            f"{side * 1e6:.2f} um, outside {CMIM_MIN_SIDE * 1e6:g} to "
            f"{CMIM_MAX_SIDE * 1e6:g} um")
    return side


def cmim_min():
    return cmim_capacitance(CMIM_MIN_SIDE, CMIM_MIN_SIDE)


def rsil_resistance(length, width=RSIL_WIDTH):
    return RSIL_CONTACT / width + RSIL_SHEET * length / (width + RSIL_WIDTH_GROWTH)


def rsil_end_capacitance(length, width=RSIL_WIDTH):
    """Capacitance from each end of a straight rsil to its body."""
    area = 0.5 * (length + RSIL_HEAD) * width
    perimeter = length + RSIL_HEAD + width
    return RSIL_AREA_C * area + RSIL_PERIMETER_C * perimeter


def rsil_length(resistance, width=RSIL_WIDTH):
    """Length of a straight rsil of this width that gives this resistance."""
    if not resistance > 0:
        raise SizingError(f"resistance must be positive, got {resistance!r}")
    length = snap((resistance - RSIL_CONTACT / width) * (width + RSIL_WIDTH_GROWTH) / RSIL_SHEET)
    if length < RSIL_MIN_LENGTH:
        raise SizingError(f"rsil of {resistance:.1f} ohm is too short at width "
                          f"{width * 1e6:g} um")
    return length
