"""Headroom of every conducting device of the macro at the tuning crossings and the extremes.

The margin is the distance of |Vds| from |Vdsat|, on either side, so that a
saturated device and a triode one are both judged by how far they are from
the edge between the two regions.  Devices that are off, MOS capacitors
with drain and source joined, and closed switches (under 50 mV across them)
are left out.  The macro's own DC solution falls back to a transient snapshot
of the oscillating ring, so each case first settles from enable and seeds the
operating point with its final voltages, the ring's nodes at their mean.
"""

import os
import re
import sys
import tempfile

from benches import measure, open_loop
from model import kit

# the plan's two extremes, then the 48 and 16 MHz crossings of the tuning
# bench at code 32 (vctrl interpolated between its points at ss_cold and ff_hot
# in the signoff run of commit 7ab6033, extracted core)
CASES = (
    ("ss_cold", 0.60, 63),
    ("ff_hot", 0.10, 0),
    ("ss_cold", 0.5586, 32),
    ("ff_hot", 0.1048, 32),
)
MARGIN = 0.1
SWITCH = 0.05
TOP = ("bosrin", "circuits/bosrin.spice")
LEVELS = ("circuits/bosrin_core.spice", "circuits/bosrin.spice")
LEAVES = ("bias", "v2i", "replica", "replica_dac", "delay", "dac", "conv")
KEYS = ("vds", "vgs", "vth", "vdsat", "id")

# logic gates, comparators and timer switches, which sit at a rail or at their trip point
LOGIC = {
    "bosrin_bias": (r"xeninv|xs\d|xb\d|xdet|xrun|xrinv|xmov|xcrit|xcinv|xd1|xtailinv|xsd"
                    r"|xfallcopy|xfallsink|xrisecopy|xrisesink|xstart[pn]|xtailsense|xtailref"
                    r"|xrcopy|xrref|xslope|xfollow(src|park)|xvbpfollow"
                    r"|xdwell(sw|clr|hold)|xbt(end|reset|hold)|xtimersw|xtreset|xtboost|xthold"),
    "bosrin_v2i": r"xeninv|xstinv|xbsinv|xkick",
    "bosrin_replica": r"xstinv|xbsinv|xdly|xboostpass|xboostoff|xpboostoff|xpcasboostoff|xfoldsw",
    "bosrin_conv": r"xgate|xbuf|xrun|xsample|xhold|xready",
}


def subcircuits():
    cells = {}
    for path in [f"circuits/bosrin_{leaf}.spice" for leaf in LEAVES] + list(LEVELS):
        name, body = None, []
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0] == ".subckt":
                    name, body = words[1], []
                elif words[0] == ".ends":
                    cells[name] = body
                elif name:
                    body.append(words)
    return cells


def devices(cells, cell="bosrin", path="xtop", block=""):
    """(block, instance path, model) of every MOS device below cell."""
    found = []
    for words in cells[cell]:
        if not words[0].startswith("x"):
            continue
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model and ("fet" in model):
            drain, gate, source = words[1:4]
            logic = cell in LOGIC and re.match(LOGIC[cell], words[0])
            if drain != source and not logic:
                found.append((block, f"{path}.{words[0]}", model))
        elif not model:
            child = [w for w in words[1:] if "=" not in w][-1]
            found += devices(cells, child, f"{path}.{words[0]}", child)
    return found


def deck(case, enable, control):
    corner, vctrl, code = case
    bits = [(code >> k) & 1 for k in range(6)]
    lines = [f"* headroom at {corner}", kit.header(corner)]
    lines += [f".include {os.path.abspath(p)}" for p in
              [f"circuits/bosrin_{leaf}.spice" for leaf in LEAVES] + list(LEVELS)]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"venable enable 0 {enable}",
        "renable enable en 1k",
        f"vcontrol ctrlsource 0 {vctrl}",
        "rcontrol ctrlsource vctrl 10k",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vtrim{k} trim{k} 0 {'{vdd}' if bit else 0}")
    lines += ["xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk ready bosrin",
              "cload clk 0 0.5p", "cready ready 0 2f", control, ".end", ""]
    return "\n".join(lines)


def balanced(case, listing):
    """Device operating points of one case, the DC solution seeded from a settling transient."""
    prints = [".control", "op"]
    for _, path, model in listing:
        name = f"@m.{path}.m{model}"
        prints += [f"print {name}[{key}]" for key in KEYS]
    prints.append(".endc")
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(open_loop.SETTINGS)
        settling = open_loop.SETTLING.format(stop=open_loop.SETTLE, last=open_loop.SETTLE - 10e-9)
        open_loop.ngspice(folder, "settling.sp", deck(case, "pwl(0 0 100n 0 101n {vdd})",
                                                     settling.replace(".end\n", "")))
        state = open_loop.final_voltages(os.path.join(folder, "state.raw"))
        open_loop.check_running(state)
        seeds = open_loop.nodesets(state)
        control = ".option itl1=1000 itl6=500\n" + open_loop.BALANCE + seeds + "\n" + "\n".join(prints)
        return open_loop.ngspice(folder, "balanced.sp", deck(case, "{vdd}", control))


def margins(case, listing):
    text = balanced(case, listing)
    rows = []
    for block, path, model in listing:
        values = {}
        for key in KEYS:
            pattern = re.escape(f"@m.{path}.m{model}[{key}]") + r"\s*=\s*([-+0-9.eE]+)"
            match = re.search(pattern, text)
            if not match:
                raise RuntimeError(f"no {key} of {path} in the ngspice output")
            values[key] = abs(float(match.group(1)))
        if values["vgs"] < values["vth"] or values["id"] < 1e-8 or values["vds"] < SWITCH:
            continue
        region = "sat" if values["vds"] >= values["vdsat"] else "triode"
        rows.append((abs(values["vds"] - values["vdsat"]), block, path, region, values))
    return sorted(rows)


def main():
    cells = subcircuits()
    listing = devices(cells)
    print("| case | block | device | region | Vds (V) | Vdsat (V) | margin (V) |")
    print("|---|---|---|---|---|---|---|")
    short = 0
    for case in CASES:
        rows = margins(case, listing)
        shown = {}
        for margin, block, path, region, values in rows:
            if shown.get(block, 0) >= 2:
                continue
            shown[block] = shown.get(block, 0) + 1
            flag = "" if margin >= MARGIN else " (short)"
            short += margin < MARGIN
            corner, vctrl, code = case
            print(f"| {corner}, vctrl {vctrl:.4g} V, code {code} | {block} | "
                  f"{path.removeprefix('xtop.')} | {region} | {values['vds']:.3f} | "
                  f"{values['vdsat']:.3f} | {margin:.3f}{flag} |")
    return short


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, measure.MeasureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
