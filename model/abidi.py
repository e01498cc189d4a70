"""White-noise phase noise of a differential CML ring and its threshold sensitivity.

The expression is Abidi's for the differential ring, as used in Khalek, Mostafa
and Anis, "Statistical Model for Ring Oscillator Phase Noise Variability
Accounting for within-Die Process Variation" (section 3, eq. 3); the derivatives
follow section 3.1 (eqs. 4 to 8) and sigma Vth follows section 2 (eq. 1).
"""

import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DB = 10.0 / math.log(10.0)


def positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")


def bracket(gamma, v_eff_pair, v_eff_tail, v_swing, gamma_tail=None):
    """Noise of pair, tail and load as a sum of conductance ratios; the tail may have its own gamma."""
    gamma_tail = gamma if gamma_tail is None else gamma_tail
    positive(gamma=gamma, gamma_tail=gamma_tail, v_eff_pair=v_eff_pair, v_eff_tail=v_eff_tail,
             v_swing=v_swing)
    return gamma * 0.75 / v_eff_pair + gamma_tail / v_eff_tail + 1.0 / v_swing


def phase_noise(current, gamma, v_eff_pair, v_eff_tail, v_swing, f0, offset, temp_c=27.0,
                gamma_tail=None):
    """L(offset) as a power ratio (eq. 3); current is the tail current of one stage."""
    positive(current=current, f0=f0, offset=offset)
    kt = BOLTZMANN * (temp_c + KELVIN)
    return (2.0 * kt / (current * math.log(2.0))
            * bracket(gamma, v_eff_pair, v_eff_tail, v_swing, gamma_tail)
            * (f0 / offset) ** 2)


def frequency_modulation(density, offset):
    """L(offset) as a power ratio from a frequency noise density in Hz/rtHz (narrowband FM)."""
    positive(offset=offset)
    if not density >= 0:
        raise ValueError(f"density must not be negative, not {density}")
    return density ** 2 / (2.0 * offset ** 2)


def channel_noise_factor(density, gm, temp_c):
    """gamma of S_id = 4 k T gamma gm, from a drain current noise density in A/rtHz."""
    positive(density=density, gm=gm)
    return density ** 2 / (4.0 * BOLTZMANN * (temp_c + KELVIN) * gm)


def phase_noise_dbc(*args, **kwargs):
    return DB * math.log(phase_noise(*args, **kwargs))


def sigma_vth(a_vt, width, length):
    """Threshold sigma of one device (eq. 1); a_vt in V*um, width and length in um."""
    positive(a_vt=a_vt, width=width, length=length)
    return a_vt / math.sqrt(width * length)


def tail_sensitivity(alpha, gamma, v_eff_pair, v_eff_tail, v_swing, trimmed, gamma_tail=None):
    """d ln L / d Vth of the tail (eqs. 4 and 5), in 1/V.

    At a fixed tail gate voltage a threshold shift moves both the tail current
    (alpha-power law, I = k (Vgs - Vth)^alpha) and the tail overdrive.  After
    the trim has restored the frequency, the current term is taken out and only
    the overdrive term is left.
    """
    gamma_tail = gamma if gamma_tail is None else gamma_tail
    b = bracket(gamma, v_eff_pair, v_eff_tail, v_swing, gamma_tail)
    overdrive = gamma_tail / (v_eff_tail ** 2 * b)
    if trimmed:
        return overdrive
    return alpha / v_eff_tail + overdrive


def pair_sensitivity(gamma, v_eff_pair, v_eff_tail, v_swing, gamma_tail=None):
    """d ln L / d Vth of the pair (eq. 6): only the pair term of the bracket moves."""
    b = bracket(gamma, v_eff_pair, v_eff_tail, v_swing, gamma_tail)
    return gamma * 0.75 / (v_eff_pair ** 2 * b)


def sigma_db(stages, tail, pair, trimmed=True):
    """Phase-noise sigma in dB of a ring of identical stages (eq. 8).

    tail and pair are (sensitivity in 1/V, sigma Vth in V).  Every stage adds
    its own noise and draws its own mismatch, so the ring's relative sigma is
    that of one stage divided by sqrt(stages).  The two pair devices of a stage
    each carry half of the time, so the pair's sigma Vth is divided by sqrt(2).
    """
    tail_term = tail[0] * tail[1]
    pair_term = pair[0] * pair[1] / math.sqrt(2.0)
    relative = math.sqrt(tail_term ** 2 + pair_term ** 2) / math.sqrt(stages)
    return DB * relative
