"""Loop gain of the V2I or replica loop, broken for AC at one device's gate.

A copy of the block's subcircuit replaces the gate net of the named device by
a node that a large inductor feeds from the driving net, so that the operating
point is the closed loop's, while a large capacitor injects the AC test signal.
"""

import argparse
import os
import re
import subprocess
import sys

from benches import measure

LOOPS = {
    "v2i": ("bosrin_v2i", "xfollow"),
    "replica": ("bosrin_replica", "xload"),
}

GATE = 1

SETTINGS = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

STIMULUS = """
.param vctrl={vctrl}
.include {root}/circuits/bosrin_core.spice
.include {root}/circuits/bosrin.spice
vsupply vdd 0 {{vdd}}
vground vss 0 0
venable enable 0 {{vdd}}
renable enable en 1k
vcontrol ctrlsource 0 {{vctrl}}
rcontrol ctrlsource vctrl 10k
vhigh trimhigh 0 {{vdd}}
rtrim5 trimhigh trim5 1k
rtrim4 vss trim4 1k
rtrim3 vss trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk bosrin
cload clk vss 0.5p
.control
set wr_singlescale
set wr_vecnames
op
let vbpdc = v(xtop.vbp)
echo "vbp_dc = $&vbpdc"
ac dec 40 10 10g
let loop = -v({probe}.loopprobe)/v({probe}.loopgate)
let loopre = real(loop)
let loopim = imag(loop)
wrdata loop.data loopre loopim
.endc
.end
"""


def open_netlist(text, cell, instance):
    """The netlist with the instance's gate moved onto the test node."""
    lines = text.splitlines()
    inside = False
    found = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            if found is None:
                raise measure.MeasureError(f"{cell} has no instance {instance}")
            lines[number:number] = [
                f"lloopbreak {net} loopgate 1e9",
                "cloopbreak loopgate loopsource 1",
                "vloopbreak loopsource 0 dc 0 ac 1",
                f"vloopprobe {net} loopprobe dc 0",
            ]
            return "\n".join(lines) + "\n", net
        elif inside and words[0].lower() == instance:
            net = words[1 + GATE]
            words[1 + GATE] = "loopgate"
            lines[number] = " ".join(words)
            found = number
    raise measure.MeasureError(f"no subcircuit {cell} in the netlist")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop", choices=sorted(LOOPS))
    args = parser.parse_args()
    cell, instance = LOOPS[args.loop]
    folder = os.environ["SIGNOFF_DIR"]
    vctrl = float(os.environ["SIGNOFF_VCTRL"])

    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist, _ = open_netlist(handle.read(), cell, instance)
    with open(os.path.join(folder, "open.spice"), "w") as handle:
        handle.write(netlist)
    probe = {"bosrin_v2i": "xtop.xv2i", "bosrin_replica": "xtop.xreplica"}[cell]
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(f"{args.loop} loop broken at {instance}\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.path.join(folder, 'open.spice')}\n")
        handle.write(STIMULUS.format(vctrl=vctrl, root=os.getcwd(), probe=probe))

    settings = os.path.join(folder, ".spiceinit")
    if not os.path.exists(settings):
        with open(settings, "w") as handle:
            handle.write(SETTINGS)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|singular matrix|aborted", run.stdout, re.M | re.I):
        raise measure.MeasureError(f"ngspice failed on {deck}, see loop.log")

    data = measure.read_columns(os.path.join(folder, "loop.data"), ["frequency", "loopre", "loopim"])
    margin, unity = measure.phase_margin(data["frequency"], data["loopre"] + 1j * data["loopim"])
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.4f}")
    if args.loop == "replica":
        found = re.search(r"^vbp_dc = (\S+)", run.stdout, re.M)
        if not found:
            raise measure.MeasureError("no operating point of vbp in loop.log")
        print(f"vbp_v = {float(found.group(1)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"open_loop: {error}", file=sys.stderr)
        sys.exit(1)
