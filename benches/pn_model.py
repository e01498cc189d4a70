"""Phase noise at 1 MHz: Abidi's ring term from .noise of one stage, plus the bias path as FM.

The ring is first trimmed to 32 MHz: the trim search runs in Icarus on the
frequency model of this run (its own process and mismatch sample) at 27 C and
1.8 V, and every run below uses the code found.  The figure is an estimate
from .noise, because ngspice has no periodic noise analysis.  The ring term takes the channel-noise factors and overdrives of the
pair and tail of stage 1 at the macro's balanced operating point.  The bias
term is the .noise density of f = f0 + s_n vbn + s_p vbp at that point, with
the sensitivities s_n and s_p measured on the transistors of the core with the
other bias held, so that the correlation of vbn and vbp is kept.  vswref
reaches the ring only through the replica and vbp, so its term is printed
beside the others and is already inside the bias term.

The spread of the phase noise under mismatch follows Khalek, Mostafa and Anis
(section 3.1, eqs. 4 to 8): the derivatives of Abidi's expression with respect
to the pair and tail thresholds at this run's operating point, times sigma Vth
= A_VT / sqrt(W L).  A_VT is measured in the same run from copies of stage 1's
pair and tail devices at their balanced bias, so that it comes from the kit's
mismatch models at the run's own seed.  A run without mismatch has no spread
to measure and gives no model sigma.

pn_spectrum.csv holds the phase noise from 10 kHz to 10 MHz: the ring term
falls as 1/offset^2, and the bias term comes from a .noise sweep of the same
bias path, flicker noise included.
"""

import csv
import math
import os
import re

import numpy as np

from benches import measure, model_parameters, open_loop, trim
from model import abidi

OFFSET = 1e6
SETTLE = 2.5e-6
STEP_VBN = 5e-3
STEP_VBP = 10e-3
STAGES = 4
COPIES = 64
NO_SPREAD = 1e-6
SETTLED = 5e-3
SWEEP = (10, 1e4, 1e7)
SPECTRUM = "pn_spectrum.csv"
STAGE = "xtop.xcore.xstage1"
DAC = "xtop.xcore.xdac1"
NFET = "msky130_fd_pr__nfet_01v8"
SOURCE = "v.xtop.vinjectref"

NOISE = """
ebiasn proben 0 xtop.vbn 0 {sn:.6e}
ebiasp probe proben xtop.vbp 0 {sp:.6e}
.option itl1=1000 itl6=500
{balance}{nodesets}
.control
op
{prints}
noise v(probe) {source} lin 1 {offset} {offset}
print noise1.onoise_spectrum
noise v(xtop.vbn) {source} lin 1 {offset} {offset}
print noise2.onoise_spectrum
noise v(xtop.vbp) {source} lin 1 {offset} {offset}
print noise3.onoise_spectrum
noise v(xtop.vswref) {source} lin 1 {offset} {offset}
print noise4.onoise_spectrum
ac lin 1 {offset} {offset}
let probe_ac = mag(v(probe))
print probe_ac
noise v(probe) {source} dec {sweep[0]} {sweep[1]} {sweep[2]}
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata bias_spectrum.data onoise_spectrum
.endc
.end
"""

DEVICE = """pn_model channel noise of {name}
{header}
vdrain drain 0 {vds:.6f}
vmeasure drain inner 0
hcurrent current 0 vmeasure 1
vgate gate 0 {vgs:.6f} ac 1
vsource source 0 0
vbulk bulk 0 {vbs:.6f}
xdevice inner gate source bulk {device}
.control
op
print @m.xdevice.{model}[gm]
noise v(current) vgate lin 1 {offset} {offset} 1
print all
.endc
.end
"""

MISMATCH = """pn_model threshold spread of stage 1's pair and tail
{header}
{sources}
{devices}
.control
op
{prints}
.endc
.end
"""

OPERATING = ("gm", "id", "vgs", "vth", "vds", "vbs")


def value(text, name):
    """The number that ngspice printed as 'name = number'."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise measure.MeasureError(f"ngspice printed no {name}")
    return float(found[-1])


def injected(text):
    """bosrin with a 0 V source between the bias block's vswref and its loads."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "xbias":
            if "vswref" not in words:
                raise measure.MeasureError("xbias drives no vswref")
            words[words.index("vswref")] = "vswrefbias"
            lines[number] = " ".join(words)
            lines.insert(number + 1, "vinjectref vswrefbias vswref dc 0 ac 1")
            return "\n".join(lines) + "\n"
    raise measure.MeasureError("bosrin has no xbias")


def slope(high, low, step):
    if step <= 0:
        raise measure.MeasureError("a sensitivity needs a positive step")
    return (high - low) / (2.0 * step)


def device_line(netlist, cell, instance):
    """Model and parameters of one device of a subcircuit, as the netlist gives them."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and words[0] == instance:
            return " ".join(words[5:]), words[5]
    raise measure.MeasureError(f"no {instance} in {cell}")


def gamma(folder, header, netlist, instance, point, temp_c):
    device, model = device_line(netlist, "bosrin_delay", instance)
    text = open_loop.ngspice(folder, f"gamma_{instance}.sp", DEVICE.format(
        name=instance, header=header, device=device, model="m" + model, offset=OFFSET,
        vds=point["vds"], vgs=point["vgs"], vbs=point["vbs"]))
    gm = value(text, f"@m.xdevice.m{model}[gm]")
    thermal = value(text, f"onoise.m.xdevice.m{model}.id")
    return abidi.channel_noise_factor(thermal, gm, temp_c)


def dbc(ratio):
    return abidi.DB * math.log(ratio)


def check_settled(state, balanced, tolerance=SETTLED):
    """Fail when the settling run ends away from the operating point that .noise uses.

    The sensitivities are taken at the settled biases, so a slow bias would
    pair the noise of one state with the frequency of another.
    """
    for node, level in balanced.items():
        if node not in state:
            raise measure.MeasureError(f"the settling run has no {node}")
        if abs(state[node] - level) > tolerance:
            raise measure.MeasureError(f"{node} ends the settling run {1e3 * (state[node] - level):+.1f} mV "
                                       f"from its operating point")


def geometry(device):
    """Width and length in um from a device's parameters."""
    sizes = {}
    for word in device.split()[1:]:
        name, _, number = word.partition("=")
        if name.lower() in ("w", "l"):
            try:
                sizes[name.lower()] = float(number)
            except ValueError as error:
                raise measure.MeasureError(f"{word} is not a size in um") from error
    if set(sizes) != {"w", "l"} or not min(sizes.values()) > 0:
        raise measure.MeasureError(f"no width and length in {device}")
    return sizes["w"], sizes["l"]


def tail_area(netlist, code):
    """W L of one stage's tail in um^2: the main tail and the DAC segments that the code turns on."""
    width, length = geometry(device_line(netlist, "bosrin_delay", "xtail")[0])
    area = width * length
    for bit in range(6):
        if (code >> bit) & 1:
            width, length = geometry(device_line(netlist, "bosrin_dac", f"xseg{bit}")[0])
            area += width * length
    return area


def mismatch_enabled(header):
    """Whether the run's model header switches the kit's mismatch on."""
    found = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header, re.M | re.I)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise measure.MeasureError("the header sets MC_MM_SWITCH to neither 0 nor 1 exactly once")
    return found[0] == "1"


def spread(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a spread needs two or more finite values")
    return float(np.std(values, ddof=1))


def mismatch_deck(header, devices, point, copies):
    """Copies of each device at its own bias; devices maps an instance to (group, line)."""
    sources = []
    for group in sorted({group for group, _ in devices.values()}):
        bias = point[group]
        sources += [f"v{group}drain {group}drain 0 {bias['vds']:.6f}",
                    f"v{group}gate {group}gate 0 {bias['vgs']:.6f}",
                    f"v{group}bulk {group}bulk 0 {bias['vbs']:.6f}"]
    lines = []
    prints = []
    for instance, (group, device) in devices.items():
        model = device.split()[0]
        for copy in range(copies):
            name = f"{instance}c{copy}"
            lines.append(f"{name} {group}drain {group}gate 0 {group}bulk {device}")
            prints.append(f"print @m.{name}.m{model}[vth]")
    return MISMATCH.format(header=header, sources="\n".join(sources), devices="\n".join(lines),
                           prints="\n".join(prints))


def thresholds(text, devices, copies):
    """Printed vth of every copy, gathered by group."""
    found = {group: [] for group, _ in devices.values()}
    for instance, (group, device) in devices.items():
        model = device.split()[0]
        found[group] += [value(text, f"@m.{instance}c{copy}.m{model}[vth]") for copy in range(copies)]
    return found


def threshold_spread(found, mismatch):
    """sigma Vth of each group of copies, or None in a run without mismatch, whose copies must agree."""
    sigma = {group: spread(values) for group, values in found.items()}
    differing = [group for group, deviation in sigma.items() if deviation > NO_SPREAD]
    if mismatch and len(differing) != len(sigma):
        raise measure.MeasureError("the copies of a mismatch sample have the same threshold")
    if not mismatch and differing:
        raise measure.MeasureError("the copies differ in a run without mismatch")
    return sigma if mismatch else None


def at_offset(offsets, values, offset):
    """The value of a sweep at one of its own points."""
    offsets = np.asarray(offsets, dtype=float)
    index = np.flatnonzero(np.isclose(offsets, offset, rtol=1e-6, atol=0.0))
    if index.size != 1:
        raise measure.MeasureError(f"the sweep has no single point at {offset:g} Hz")
    return float(np.asarray(values, dtype=float)[index[0]])


def spectrum(offsets, densities, ring, reference):
    """Rows of offset, ring, bias and total in dBc/Hz.

    ring is the ring term as a power ratio at the reference offset, and falls
    as 1/offset^2; densities are the frequency noise of the bias path in Hz/rtHz.
    """
    offsets = np.asarray(offsets, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != densities.shape:
        raise measure.MeasureError("a spectrum needs as many densities as offsets")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("the offsets do not increase")
    rows = []
    for offset, density in zip(offsets, densities):
        ring_term = ring * (reference / offset) ** 2
        bias_term = abidi.frequency_modulation(density, offset)
        rows.append((offset, dbc(ring_term), dbc(bias_term), dbc(ring_term + bias_term)))
    return rows


def write_spectrum(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("offset_hz", "ring_dbc", "bias_dbc", "total_dbc"))
        for offset, ring, bias, total in rows:
            writer.writerow((f"{offset:.6g}", f"{ring:.2f}", f"{bias:.2f}", f"{total:.2f}"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "0.3"))
    header_path = os.environ["SIGNOFF_HEADER"]
    with open(header_path) as handle:
        header_text = handle.read()
    mismatch = mismatch_enabled(header_text)
    header = f".include {header_path}"
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    with open(netlist_path) as handle:
        netlist = handle.read()
    root = os.getcwd()
    settings = os.path.join(folder, ".spiceinit")
    if not os.path.exists(settings):
        with open(settings, "w") as handle:
            handle.write(open_loop.SETTINGS)

    # trimmed to 32 MHz by the search on this run's own model at 27 C and 1.8 V
    code, _, table = trim.trimmed_code(folder, header_text, netlist_path, vctrl, root)

    # balanced state from a settling transient
    macro = open_loop.macro(netlist, vctrl, root, "pwl(0 0 100n 0 101n {vdd})", code)
    open_loop.ngspice(folder, "settling.sp", f"pn_model settling from enable\n{header}\n"
                      f".include {netlist_path}\n{macro}"
                      + open_loop.SETTLING.format(stop=SETTLE, last=SETTLE - 10e-9))
    state = open_loop.final_voltages(os.path.join(folder, "state.raw"))
    open_loop.check_running(state)
    seeds = open_loop.nodesets(state)
    vbn, vbp = state["xtop.vbn"], state["xtop.vbp"]

    # sensitivities on the core's transistors
    points = [(vbn, vbp), (vbn + STEP_VBN, vbp), (vbn - STEP_VBN, vbp),
              (vbn, vbp + STEP_VBP), (vbn, vbp - STEP_VBP)]
    blocks = model_parameters.Blocks(folder, header, netlist_path, vctrl, root)
    freq = [blocks.ring(n, p, code, vdd, f"sensitivity_{k}") for k, (n, p) in enumerate(points)]
    f0 = freq[0]
    s_n = slope(freq[1], freq[2], STEP_VBN)
    s_p = slope(freq[3], freq[4], STEP_VBP)

    # noise of the bias path at the balanced point
    with open(os.path.join(root, "circuits/bosrin.spice")) as handle:
        top = injected(handle.read())
    top_path = os.path.join(folder, "bosrin_injected.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    macro = open_loop.macro(netlist, vctrl, root, "{vdd}", code).replace(
        f".include {root}/circuits/bosrin.spice", f".include {top_path}")
    devices = {"pair": f"{STAGE}.xpair1", "tail": f"{STAGE}.xtail"}
    prints = ["print v(vdd) v(xtop.vswref) v(xtop.vbn) v(xtop.vbp)"]
    for path in devices.values():
        prints += [f"print @m.{path}.{NFET}[{key}]" for key in OPERATING]
    segments = [f"{DAC}.xseg{bit}" for bit in range(6) if (code >> bit) & 1]
    prints += [f"print @m.{path}.{NFET}[id]" for path in segments]
    text = open_loop.ngspice(folder, "noise.sp", f"pn_model bias-path noise\n{header}\n"
                             f".include {netlist_path}\n{macro}" + NOISE.format(
                                 sn=s_n / 1e6, sp=s_p / 1e6, balance=open_loop.BALANCE, nodesets=seeds, offset=OFFSET, source=SOURCE,
                                 prints="\n".join(prints), sweep=SWEEP))
    check_settled(state, {node: value(text, f"v({node})") for node in ("xtop.vbn", "xtop.vbp")})
    point = {name: {key: value(text, f"@m.{path}.{NFET}[{key}]") for key in OPERATING}
             for name, path in devices.items()}
    densities = re.findall(r"^\s*noise\d\.onoise_spectrum\s*=\s*([-+0-9.eE]+)", text, re.M)
    if len(densities) != 4:
        raise measure.MeasureError(f"{len(densities)} of 4 noise densities were printed")
    probe, noise_vbn, noise_vbp, noise_vswref = (float(d) for d in densities)
    s_ref = value(text, "probe_ac") * 1e6
    swing = value(text, "v(vdd)") - value(text, "v(xtop.vswref)")
    current = point["tail"]["id"] + sum(value(text, f"@m.{path}.{NFET}[id]") for path in segments)
    sweep = measure.read_columns(os.path.join(folder, "bias_spectrum.data"),
                                 ["frequency", "onoise_spectrum"])
    if not math.isclose(at_offset(sweep["frequency"], sweep["onoise_spectrum"], OFFSET), probe,
                        rel_tol=1e-3):
        raise measure.MeasureError("the bias sweep disagrees with the bias noise at 1 MHz")

    # ring term, with gamma from .noise of the stage's own devices
    gamma_pair = gamma(folder, header, netlist, "xpair1", point["pair"], temp_c)
    gamma_tail = gamma(folder, header, netlist, "xtail", point["tail"], temp_c)
    v_eff_pair = point["pair"]["vgs"] - point["pair"]["vth"]
    v_eff_tail = point["tail"]["vgs"] - point["tail"]["vth"]
    ring = abidi.phase_noise(current, gamma_pair, v_eff_pair, v_eff_tail, swing, f0, OFFSET,
                             temp_c, gamma_tail=gamma_tail)
    bias = abidi.frequency_modulation(probe * 1e6, OFFSET)
    total = ring + bias
    write_spectrum(os.path.join(folder, SPECTRUM),
                   spectrum(sweep["frequency"], sweep["onoise_spectrum"] * 1e6, ring, OFFSET))

    # threshold spread of the stage's devices at their balanced bias
    copied = {name: ("pair", device_line(netlist, "bosrin_delay", name)[0]) for name in ("xpair1", "xpair2")}
    copied["xtail"] = ("tail", device_line(netlist, "bosrin_delay", "xtail")[0])
    sizes = {}
    for group, line in copied.values():
        sizes.setdefault(group, set()).add(geometry(line))
    if any(len(size) != 1 for size in sizes.values()):
        raise measure.MeasureError("the pair devices of a stage differ in size")
    text = open_loop.ngspice(folder, "mismatch.sp", mismatch_deck(header, copied, point, COPIES))
    sigma = threshold_spread(thresholds(text, copied, COPIES), mismatch)

    # eq. 8 for a trimmed ring
    sensitivity_tail = abidi.tail_sensitivity(None, gamma_pair, v_eff_pair, v_eff_tail, swing,
                                              trimmed=True, gamma_tail=gamma_tail)
    sensitivity_pair = abidi.pair_sensitivity(gamma_pair, v_eff_pair, v_eff_tail, swing,
                                              gamma_tail=gamma_tail)

    print(f"code = {code}")
    print(f"model_mhz = {table[code] / 1e6:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"tail_ua = {current / 1e-6:.3f}")
    print(f"swing_v = {swing:.4f}")
    print(f"gamma_pair = {gamma_pair:.3f}")
    print(f"gamma_tail = {gamma_tail:.3f}")
    print(f"veff_pair_v = {v_eff_pair:.4f}")
    print(f"veff_tail_v = {v_eff_tail:.4f}")
    print(f"dfdvbn_mhz_per_v = {s_n / 1e6:.3f}")
    print(f"dfdvbp_mhz_per_v = {s_p / 1e6:.3f}")
    print(f"dfdvswref_1mhz_mhz_per_v = {s_ref / 1e6:.3f}")
    print(f"vbn_nv_rthz = {noise_vbn / 1e-9:.3f}")
    print(f"vbp_nv_rthz = {noise_vbp / 1e-9:.3f}")
    print(f"vswref_nv_rthz = {noise_vswref / 1e-9:.3f}")
    print(f"vbn_term_dbc = {dbc(abidi.frequency_modulation(abs(s_n) * noise_vbn, OFFSET)):.2f}")
    print(f"vbp_term_dbc = {dbc(abidi.frequency_modulation(abs(s_p) * noise_vbp, OFFSET)):.2f}")
    print(f"vswref_term_dbc = {dbc(abidi.frequency_modulation(abs(s_ref) * noise_vswref, OFFSET)):.2f}")
    print(f"ring_dbc = {dbc(ring):.2f}")
    print(f"bias_dbc = {dbc(bias):.2f}")
    print(f"pn_1mhz_dbc = {dbc(total):.2f}")
    print("pn_1mhz_dbc is an estimate from .noise at the balanced operating point, "
          "not a periodic noise analysis")
    print(f"dlnl_dvth_pair_per_v = {sensitivity_pair:.3f}")
    print(f"dlnl_dvth_tail_per_v = {sensitivity_tail:.3f}")
    if sigma:
        a_vt = {group: sigma[group] * math.sqrt(w * l) for group, ((w, l),) in sizes.items()}
        # the segments that the code turns on share the tail's current and its gate
        sigma_tail = a_vt["tail"] / math.sqrt(tail_area(netlist, code))
        model = abidi.sigma_db(STAGES, (sensitivity_tail, sigma_tail),
                               (sensitivity_pair, sigma["pair"]))
        print(f"sigma_vth_pair_mv = {sigma['pair'] / 1e-3:.4f}")
        print(f"sigma_vth_tail_mv = {sigma['tail'] / 1e-3:.4f}")
        print(f"avt_pair_mv_um = {a_vt['pair'] / 1e-3:.3f}")
        print(f"avt_tail_mv_um = {a_vt['tail'] / 1e-3:.3f}")
        print(f"model_sigma_db = {model:.4f}")
    else:
        print("this run has no mismatch, so it gives no threshold spread, A_VT or model sigma")


if __name__ == "__main__":
    measure.run(main, "pn_model")
