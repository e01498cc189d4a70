"""Frequency of the CML ring against its tail current, from block parameters.

With its swing held at V_sw the ring runs at

    f = I_tail / (2 N ln2 C_node V_sw)

The ring does not switch fully, so the frequency grows more slowly than the
tail current, and less so as the current rises.  With x = ln(I_tail / I_ref)
the correction is exp((a - 1) x + c x^2): a is the exponent of f in I_tail at
the point where the stage delay was measured, which also gives C_node, and c
its change with ln I_tail.
"""

import math
from dataclasses import dataclass

STAGES = 4
TAIL_UNITS = 68
BITS = 6
CODES = range(2 ** BITS)
TARGET = 32e6


@dataclass(frozen=True)
class Parameters:
    swing: float          # V_sw = vdd - vswref, V
    tail: float           # 68-unit tail of one stage, A
    segments: tuple       # DAC segments of one stage, A, bit 0 first
    reference_code: int   # code of the stage-delay run
    reference_frequency: float  # 1 / (2 N t_d) of the extracted core, Hz
    exponent: float       # a, d ln f / d ln I_tail at the reference code
    curvature: float      # c, half the change of a with ln I_tail

    def __post_init__(self):
        for name in ("swing", "tail", "reference_frequency", "exponent"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.curvature, (int, float)) and math.isfinite(self.curvature)):
            raise ValueError(f"curvature must be a number, not {self.curvature!r}")
        if len(self.segments) != BITS or not all(s > 0 for s in self.segments):
            raise ValueError(f"six positive DAC segment currents are needed, not {self.segments!r}")
        if self.reference_code not in CODES:
            raise ValueError(f"reference code {self.reference_code} is outside 0 to 63")


def bits(code):
    if code not in CODES:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(BITS)]


def tail_current(parameters, code):
    """I_tail = I_68 + sum of the segments that the code switches in."""
    return parameters.tail + sum(b * s for b, s in zip(bits(code), parameters.segments))


def node_capacitance(parameters):
    """C_node that the measured stage delay gives at the reference code."""
    current = tail_current(parameters, parameters.reference_code)
    return current / (2 * STAGES * math.log(2) * parameters.swing * parameters.reference_frequency)


def frequency(parameters, code):
    current = tail_current(parameters, code)
    reference = tail_current(parameters, parameters.reference_code)
    ideal = current / (2 * STAGES * math.log(2) * node_capacitance(parameters) * parameters.swing)
    x = math.log(current / reference)
    return ideal * math.exp((parameters.exponent - 1) * x + parameters.curvature * x ** 2)


def table(parameters):
    return [frequency(parameters, code) for code in CODES]


def slope(reference, low, high):
    """a and c through the reference point and one point on each side.

    Each point is (I_tail, f); ln(f / f_ref) = a x + c x^2 at both.
    """
    for current, freq in (reference, low, high):
        if not (current > 0 and freq > 0):
            raise ValueError("the law needs positive currents and frequencies")
    x_low, x_high = (math.log(point[0] / reference[0]) for point in (low, high))
    y_low, y_high = (math.log(point[1] / reference[1]) for point in (low, high))
    if not x_low < 0 < x_high:
        raise ValueError("the law needs one current below the reference and one above")
    determinant = x_low * x_high ** 2 - x_high * x_low ** 2
    a = (y_low * x_high ** 2 - y_high * x_low ** 2) / determinant
    c = (x_low * y_high - x_high * y_low) / determinant
    return a, c
