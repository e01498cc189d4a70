"""Frequency of the CML ring against the control voltage and the trim code.

With its swing held at V_sw the ring runs at

    f = I_tail / (2 N ln2 C_node V_sw)

C_node is the one that the stage delay, measured at the reference code and
control voltage, gives.  The ring does not switch fully, so the frequency
grows more slowly than the tail current, and less so as the current rises.
The trim code adds tail devices at a fixed vbn, while vctrl moves vbn and so
the tail's overdrive and the tail node's swing, so the two axes have their
own corrections.  With x = ln(I_tail(code) / I_ref) at the reference control
voltage and v = ln(T(vctrl) / T(vctrl_ref)), T being the V2I transfer as the
tail current at the reference code,

    f = I_tail / (2 N ln2 C_node V_sw) exp((a - 1) x + c x^2) exp((a_v - 1) v + c_v v^2)
"""

import bisect
import math
from dataclasses import dataclass

STAGES = 4
TAIL_UNITS = 68
BITS = 6
CODES = range(2 ** BITS)
TARGET = 32e6


def _number(name, value, positive=True):
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if positive and not value > 0:
        raise ValueError(f"{name} must be positive, not {value!r}")


@dataclass(frozen=True)
class Parameters:
    swing: float              # V_sw = vdd - vswref, V
    tail: float               # 68-unit tail of one stage, A
    segments: tuple           # DAC segments of one stage, A, bit 0 first
    reference_code: int       # code of the stage-delay run
    reference_vctrl: float    # control voltage of the stage-delay run, V
    reference_frequency: float  # 1 / (2 N t_d) of the extracted core, Hz
    exponent: float           # a, d ln f / d ln I_tail along the code
    curvature: float          # c
    transfer: tuple           # V2I transfer, ((vctrl, I_tail at the reference code), ...) rising in vctrl
    tuning_exponent: float    # a_v, d ln f / d ln I_tail along vctrl
    tuning_curvature: float   # c_v

    def __post_init__(self):
        for name in ("swing", "tail", "reference_frequency", "exponent", "tuning_exponent"):
            _number(name, getattr(self, name))
        _number("reference_vctrl", self.reference_vctrl)
        _number("curvature", self.curvature, positive=False)
        _number("tuning_curvature", self.tuning_curvature, positive=False)
        if len(self.segments) != BITS:
            raise ValueError(f"six DAC segment currents are needed, not {self.segments!r}")
        for current in self.segments:
            _number("segment", current)
        if self.reference_code not in CODES:
            raise ValueError(f"reference code {self.reference_code} is outside 0 to 63")
        if len(self.transfer) < 2:
            raise ValueError("the V2I transfer needs at least two points")
        for point in self.transfer:
            _number("transfer vctrl", point[0])
            _number("transfer current", point[1])
        controls = [point[0] for point in self.transfer]
        if controls != sorted(set(controls)):
            raise ValueError("the V2I transfer must rise in vctrl without repeats")
        if not controls[0] <= self.reference_vctrl <= controls[-1]:
            raise ValueError(f"the reference vctrl {self.reference_vctrl} is outside the V2I transfer")


def bits(code):
    if code not in CODES:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(BITS)]


def tail_current(parameters, code):
    """I_tail = I_68 + sum of the segments that the code switches in, at the reference vctrl."""
    return parameters.tail + sum(b * s for b, s in zip(bits(code), parameters.segments))


def transfer(parameters, vctrl):
    """T(vctrl), the tail current at the reference code, linear between the measured points."""
    controls = [point[0] for point in parameters.transfer]
    if not controls[0] <= vctrl <= controls[-1]:
        raise ValueError(f"vctrl {vctrl} is outside the measured V2I transfer "
                         f"({controls[0]} to {controls[-1]} V)")
    index = min(max(bisect.bisect_right(controls, vctrl) - 1, 0), len(controls) - 2)
    (low, current_low), (high, current_high) = parameters.transfer[index:index + 2]
    return current_low + (current_high - current_low) * (vctrl - low) / (high - low)


def node_capacitance(parameters):
    """C_node that the measured stage delay gives at the reference code and vctrl."""
    current = tail_current(parameters, parameters.reference_code)
    return current / (2 * STAGES * math.log(2) * parameters.swing * parameters.reference_frequency)


def frequency(parameters, code, vctrl=None):
    vctrl = parameters.reference_vctrl if vctrl is None else vctrl
    x = math.log(tail_current(parameters, code) / tail_current(parameters, parameters.reference_code))
    v = math.log(transfer(parameters, vctrl) / transfer(parameters, parameters.reference_vctrl))
    current = tail_current(parameters, code) * math.exp(v)
    ideal = current / (2 * STAGES * math.log(2) * node_capacitance(parameters) * parameters.swing)
    return (ideal * math.exp((parameters.exponent - 1) * x + parameters.curvature * x ** 2)
            * math.exp((parameters.tuning_exponent - 1) * v + parameters.tuning_curvature * v ** 2))


def table(parameters, vctrl=None):
    return [frequency(parameters, code, vctrl) for code in CODES]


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
