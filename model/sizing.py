"""Tail and pair sizes of the delay cell from the phase-noise variability model.

Every candidate is biased in ngspice at its own current.  The tail unit is
taken with the largest overdrive that keeps its headroom at ss_cold and its
share of the vbn capacitance, because the tail term dominates both the noise
and its spread.  The pair is taken with the largest overdrive that still
steers the whole tail current with the swing, since a larger overdrive lowers
the noise but leaves the pair half on.  Its gain and gate capacitance are
also bounded for the tuning line: the ring's frequency follows its tail
current only while each stage switches and the pair's own gate charge, which
changes with the current, is a small part of the node's.
"""

import argparse
import itertools
import math
import sys

from model import abidi, kit

# ring
STAGES = 4
F0 = 32e6
OFFSET = 1e6
V_SWING = 0.35
UNITS_NOMINAL = 100
UNIT_CURRENT = 20e-6 / 28
TAIL_CURRENT = UNITS_NOMINAL * UNIT_CURRENT
VBN_UNITS = 5 * (68 + 63)

# white-noise factors of the pair and tail at the ring's balanced point, the
# largest over the three corners in the pn_model bench (ff_hot)
GAMMA_PAIR = 2.18
GAMMA_TAIL = 2.23

# threshold matching, sw_mm_vth0 of the kit's models_global.spice, in V*um
A_VT_NFET = 3.356e-3

# limits of the choice
VDD_MIN = 1.62
MARGIN = 0.1
CURRENT_MAX = 2.6
VBN_CAP_MAX = 12e-12
STEER = 0.75
# tuning runs at tt on the schematic core, least-squares line over 16 to 48 MHz:
# 16/1 (gain 1.64, 81 fF) 1.79%, 32/1 (2.15, 155 fF) 1.60%, 8/0.5 (1.61, 20 fF)
# 1.55%, 16/0.5 (2.11, 39 fF) 1.07%
PAIR_CAP_MAX = 50e-15

# small-signal stage gain at the top of the tuning range; four single-pole
# stages need 1.41 to start from noise, and the tuning line needs 2
GAIN_MIN = 2.0
GAIN_CURRENT = 1.8
# share of V_sw/I that the triode load presents at balance, from the ring's
# operating point at tt (gm/(gds + gload) 1.57 against gm V_sw/I 1.84)
LOAD_SHARE = 0.85
SIGMA_SHARE = 0.1
BODY_BIAS = 0.65

TAIL_WIDTHS = (0.42, 0.5, 0.75, 1.0)
TAIL_LENGTHS = (1.0, 2.0, 4.0, 8.0)
PAIR_WIDTHS = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 24.0, 32.0)
PAIR_LENGTHS = (0.15, 0.25, 0.5, 1.0)


def kit_sigma_vth(width, length):
    """sigma Vth with the kit's narrow and short device factors on top of eq. 1."""
    geometry = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                * (0.001 * 56 / (width * length) + 0.999))
    return abidi.sigma_vth(A_VT_NFET, width, length) * geometry


def characterise():
    tail = {}
    pair = {}
    devices_tt = []
    devices_ss = []
    for width, length in itertools.product(TAIL_WIDTHS, TAIL_LENGTHS):
        key = f"t{len(tail)}"
        tail[key] = (width, length)
        devices_tt.append((key + "a", "nfet_01v8", width, length, UNIT_CURRENT))
        devices_tt.append((key + "b", "nfet_01v8", width, length, 1.1 * UNIT_CURRENT))
        devices_ss.append((key + "m", "nfet_01v8", width, length, CURRENT_MAX * UNIT_CURRENT))
    for width, length in itertools.product(PAIR_WIDTHS, PAIR_LENGTHS):
        key = f"p{len(pair)}"
        pair[key] = (width, length)
        devices_tt.append((key + "a", "nfet_01v8", width, length, TAIL_CURRENT / 2))
        devices_tt.append((key + "g", "nfet_01v8", width, length, GAIN_CURRENT * TAIL_CURRENT / 2))
        devices_ss.append((key + "m", "nfet_01v8", width, length, CURRENT_MAX * TAIL_CURRENT))
    tt = kit.operating_points(devices_tt, "tt", body=pair_body(pair))
    ss = kit.operating_points(devices_ss, "ss_cold", body=pair_body(pair))
    return tail, pair, tt, ss


def pair_body(pair):
    return {key + suffix: -BODY_BIAS for key in pair for suffix in ("a", "g", "m")}


def alpha(low, high, ratio=1.1):
    """alpha of I = k (Vgs - Vth)^alpha from two currents a ratio apart."""
    return math.log(ratio) / math.log((high["vgs"] - high["vth"]) / (low["vgs"] - low["vth"]))


def choose(tail, pair, tt, ss):
    tails = []
    for key, (width, length) in tail.items():
        low, high, worst = tt[key + "a"], tt[key + "b"], ss[key + "m"]
        tails.append({
            "width": width, "length": length,
            "v_eff": low["vgs"] - low["vth"], "alpha": alpha(low, high),
            "vdsat_worst": worst["vdsat"], "vgs_worst": worst["vgs"],
            "vbn_cap": VBN_UNITS * low["cgg"],
            "sigma_vth": kit_sigma_vth(width, length) / math.sqrt(UNITS_NOMINAL),
        })
    pairs = []
    for key, (width, length) in pair.items():
        point, top, worst = tt[key + "a"], tt[key + "g"], ss[key + "m"]
        pairs.append({
            "width": width, "length": length,
            "v_eff": point["vgs"] - point["vth"], "cap": point["cgg"],
            "gain": LOAD_SHARE * top["gm"] * V_SWING / (GAIN_CURRENT * TAIL_CURRENT),
            "vgs_worst": worst["vgs"],
            "sigma_vth": kit_sigma_vth(width, length),
        })

    steer_limit = STEER * V_SWING / math.sqrt(2.0)
    pair_ok = [p for p in pairs if p["v_eff"] <= steer_limit and p["cap"] <= PAIR_CAP_MAX
               and p["gain"] >= GAIN_MIN]
    if not pair_ok:
        raise RuntimeError("no pair candidate steers the tail with gain within the capacitance limit")
    best_pair = max(pair_ok, key=lambda p: (round(p["v_eff"], 2), -p["sigma_vth"],
                                            -p["width"] * p["length"]))

    def tail_fits(t):
        tail_node = VDD_MIN - best_pair["vgs_worst"]
        return (t["vdsat_worst"] + MARGIN <= tail_node and t["vbn_cap"] <= VBN_CAP_MAX)

    for t in tails:
        t["fits"] = tail_fits(t)
        t["sigma_db"] = ring_sigma(t, best_pair, trimmed=True)
        t["pn_dbc"] = abidi.phase_noise_dbc(TAIL_CURRENT, GAMMA_PAIR, best_pair["v_eff"],
                                            t["v_eff"], V_SWING, F0, OFFSET, gamma_tail=GAMMA_TAIL)
    tail_ok = [t for t in tails if t["fits"] and t["sigma_db"] <= SIGMA_SHARE]
    if not tail_ok:
        raise RuntimeError("no tail candidate keeps its headroom and vbn capacitance")
    best_tail = max(tail_ok, key=lambda t: (round(t["v_eff"], 2), -t["width"] * t["length"]))
    return best_tail, best_pair, tails, pairs


def ring_sigma(t, p, trimmed):
    tail = (abidi.tail_sensitivity(t["alpha"], GAMMA_PAIR, p["v_eff"], t["v_eff"], V_SWING, trimmed,
                                   gamma_tail=GAMMA_TAIL), t["sigma_vth"])
    pair = (abidi.pair_sensitivity(GAMMA_PAIR, p["v_eff"], t["v_eff"], V_SWING, gamma_tail=GAMMA_TAIL),
            p["sigma_vth"])
    return abidi.sigma_db(STAGES, tail, pair)


def report(best_tail, best_pair, tails, out):
    print("tail unit candidates (0.714 uA a unit, 100 units a stage at code 32)", file=out)
    print(f"{'w_um':>6} {'l_um':>5} {'veff_v':>7} {'alpha':>6} {'vdsat_ss_v':>10} "
          f"{'vbn_pf':>7} {'pn_dbc':>8} {'sigma_db':>9} fits", file=out)
    for t in sorted(tails, key=lambda t: (t["width"], t["length"])):
        print(f"{t['width']:6.2f} {t['length']:5.1f} {t['v_eff']:7.3f} {t['alpha']:6.2f} "
              f"{t['vdsat_worst']:10.3f} {t['vbn_cap'] * 1e12:7.2f} {t['pn_dbc']:8.1f} "
              f"{t['sigma_db']:9.4f} {'yes' if t['fits'] else 'no'}", file=out)
    untrimmed = ring_sigma(best_tail, best_pair, trimmed=False)
    trimmed = ring_sigma(best_tail, best_pair, trimmed=True)
    pn = abidi.phase_noise_dbc(TAIL_CURRENT, GAMMA_PAIR, best_pair["v_eff"], best_tail["v_eff"],
                               V_SWING, F0, OFFSET, gamma_tail=GAMMA_TAIL)
    print("", file=out)
    print(f"tail_unit_w_um = {best_tail['width']}", file=out)
    print(f"tail_unit_l_um = {best_tail['length']}", file=out)
    print(f"tail_veff_v = {best_tail['v_eff']:.3f}", file=out)
    print(f"pair_w_um = {best_pair['width']}", file=out)
    print(f"pair_l_um = {best_pair['length']}", file=out)
    print(f"pair_veff_v = {best_pair['v_eff']:.3f}", file=out)
    print(f"pair_gain_top = {best_pair['gain']:.2f}", file=out)
    print(f"pn_1mhz_dbc = {pn:.1f}", file=out)
    print(f"sigma_untrimmed_db = {untrimmed:.4f}", file=out)
    print(f"sigma_trimmed_db = {trimmed:.4f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    tail, pair, tt, ss = characterise()
    best_tail, best_pair, tails, _ = choose(tail, pair, tt, ss)
    report(best_tail, best_pair, tails, sys.stdout)


if __name__ == "__main__":
    main()
