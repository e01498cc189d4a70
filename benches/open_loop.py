"""Loop gain of the V2I or replica loop, broken for AC at one device's gate.

A copy of the block's subcircuit puts a series voltage source between the
named device's gate and its driving net, and a current source at the gate.
Both are zero at DC, so the operating point is the closed loop's, and the
gate stays on its driving net, which keeps carrying its capacitance.  One AC
run injects through the series source, a second through the current source,
and the loop gain follows from the two (measure.double_injection).
The whole macro's DC solution can fail or land on a state with the loads off,
so a transient from enable runs first, and its final node voltages seed the
operating point as nodesets.  The ring's outputs are caught mid-swing and
are left unseeded, because a DC-only short across each stage's outputs holds
the ring at balance; its tails are seeded at their mean, and every other
node, the converter's included, from the transient.
"""

import argparse
import os
import re
import subprocess

import numpy as np

from benches import measure

LOOPS = {
    "v2i": ("bosrin_v2i", ("xfollow",)),
    # at the amplifier's input, which every path from vbpr back to rl passes: the ring's common
    # mode also reaches rl through vbn and the replica's tail, and a break at the replica's loads
    # leaves that path closed, with a right half-plane pole in the broken loop at four crossings
    "replica": ("bosrin_replica", ("xinrl",)),
}

GATE = 1
# the current source's AC magnitude in the second run (A)
INJECTED = 1.0
SETTLE = 4e-6
RING = ("xtop.xcore.out", "xtop.outp", "xtop.outn")
TAILS = ("xtop.xcore.tail",)
# a DC short across each stage's outputs holds the ring at balance in the operating point,
# and is open above a few hertz (1e9 H is 6e10 Ohm at 10 Hz against a 5 kOhm load)
BALANCE = """lbalance1 xtop.xcore.out1p xtop.xcore.out1n 1e9
lbalance2 xtop.xcore.out2p xtop.xcore.out2n 1e9
lbalance3 xtop.xcore.out3p xtop.xcore.out3n 1e9
lbalance4 xtop.outp xtop.outn 1e9
"""

SETTINGS = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

MACRO = """
.param vctrl={vctrl}
{core}.include {root}/circuits/bosrin.spice
vsupply vdd 0 {{vdd}}
vground vss 0 0
venable enable 0 {enable}
renable enable en 1k
vcontrol ctrlsource 0 {{vctrl}}
rcontrol ctrlsource vctrl 10k
vhigh trimhigh 0 {{vdd}}
{trims}
xtop vdd vss en vctrl trim5 trim4 trim3 trim2 trim1 trim0 clk ready bosrin
cload clk vss 0.5p

* ready into one gate
xreadyp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
"""


def trim_pins(code):
    """Trim pins through 1 kOhm to vdd or vss, most significant first."""
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"trim code {code} is outside 0 to 63")
    return "\n".join(f"rtrim{bit} {'trimhigh' if (code >> bit) & 1 else 'vss'} trim{bit} 1k"
                     for bit in range(5, -1, -1))


def macro(netlist, vctrl, root, enable, code=32):
    """The macro around the netlist, with the schematic core unless the netlist holds a drawn one."""
    drawn = re.search(r"^\.subckt\s+bosrin_core\s", netlist, re.M | re.I)
    core = "" if drawn else f".include {root}/circuits/bosrin_core.spice\n"
    return MACRO.format(vctrl=vctrl, root=root, enable=enable, core=core, trims=trim_pins(code))


SETTLING = """
.control
set filetype=ascii
tran 1n {stop} {last}
write state.raw
.endc
.end
"""

LOOP = """
.option itl1=1000 itl6=500
{balance}{nodesets}
.control
set wr_singlescale
set wr_vecnames
op
let vbpdc = v(xtop.vbp)
echo "vbp_dc = $&vbpdc"
{injections}
.endc
.end
"""

# the first run injects through the series source, the second through the current source
INJECTIONS = """ac dec {points} {start} {stop}
let drivere = real(v({probe}.loopdrive))
let driveim = imag(v({probe}.loopdrive))
let gatere = real(v({probe}.loopgate))
let gateim = imag(v({probe}.loopgate))
wrdata {prefix}voltage.data drivere driveim gatere gateim
alter @v.{probe}.vloopinject[acmag]=0
alter @i.{probe}.iloopinject[acmag]={injected}
ac dec {points} {start} {stop}
let probere = real(i(v.{probe}.vloopinject))
let probeim = imag(i(v.{probe}.vloopinject))
wrdata {prefix}current.data probere probeim"""


def injections(probe, prefix="loop", points=40, start=10, stop=10e9):
    """Control lines of the two AC runs, the instance path of the broken subcircuit given."""
    return INJECTIONS.format(probe=probe, prefix=prefix, points=points, start=start, stop=stop,
                             injected=INJECTED)


def loop_gain(folder, prefix="loop"):
    """Frequencies and loop gain from the two runs' files in folder."""
    voltage = measure.read_columns(os.path.join(folder, prefix + "voltage.data"),
                                   ["frequency", "drivere", "driveim", "gatere", "gateim"])
    current = measure.read_columns(os.path.join(folder, prefix + "current.data"),
                                   ["frequency", "probere", "probeim"])
    freq = voltage["frequency"]
    if freq.size != current["frequency"].size or not np.allclose(freq, current["frequency"], rtol=1e-9):
        raise measure.MeasureError("the two injections ran at different frequencies")
    loop = measure.double_injection(voltage["drivere"] + 1j * voltage["driveim"],
                                    voltage["gatere"] + 1j * voltage["gateim"],
                                    current["probere"] + 1j * current["probeim"], INJECTED)
    return freq, loop


def final_voltages(path):
    """Node voltages at the last point of an ngspice ASCII rawfile."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise measure.MeasureError(f"{path} is not an ngspice ASCII rawfile") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        name = words[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append((name, words[2]))
    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(values) < count or len(values) % count:
        raise measure.MeasureError(f"{path} holds {len(values)} values for {count} vectors")
    last = values[-count:]
    return {name: float(value) for (name, kind), value in zip(names, last) if kind == "voltage"}


def nodesets(voltages):
    ring = [value for name, value in voltages.items() if name.startswith(RING)]
    if not ring:
        raise measure.MeasureError("the settling run has no ring node")
    # the outputs' mean lies off their balanced level, 8 mV at tt with the 16/0.5 pair,
    # and seeded there one mismatch sample's operating point failed and fell back to a
    # transient one with stage 1 off balance, so the balance shorts alone place them.
    # the tails are caught mid-swing too, and a stage seeded from its own snapshot can
    # settle off balance (stage 1 of a mismatch sample at tt carried 1.3 uA of 69 uA)
    tails = [value for name, value in voltages.items() if name.startswith(TAILS)]
    tail = sum(tails) / len(tails) if tails else None
    seeds = []
    for name, value in sorted(voltages.items()):
        if not name.startswith("xtop.") or name.startswith(RING):
            continue
        if name.startswith(TAILS):
            value = tail
        seeds.append(f"v({name})={value:.6g}")
    if not seeds:
        raise measure.MeasureError("the settling run left no node to seed")
    return "\n".join(".nodeset " + seed for seed in seeds)


def check_running(voltages):
    """Fail when a settling run ends before start-up: settle high, the vbp bypass closed, or settled low.

    While settle is high the bypasses short the vbn, vbp and vswref filters, and
    the vbp bypass stays closed until the replica's ramp after settle has run
    (sdelb high opens it), so an operating point seeded from such a state has
    loops and noise that the running macro does not have.
    """
    for name in ("xtop.settle", "xtop.xreplica.sdelb", "xtop.settled", "vdd"):
        if name not in voltages:
            raise measure.MeasureError(f"the settling run has no {name}")
    half = voltages["vdd"] / 2
    if voltages["xtop.settle"] > half:
        raise measure.MeasureError(f"the settling run ends with settle at {voltages['xtop.settle']:.3f} V")
    if voltages["xtop.xreplica.sdelb"] < half:
        raise measure.MeasureError("the settling run ends with the vbp bypass closed, sdelb at "
                                   f"{voltages['xtop.xreplica.sdelb']:.3f} V")
    if voltages["xtop.settled"] < half:
        raise measure.MeasureError(f"the settling run ends with settled at {voltages['xtop.settled']:.3f} V")


def ngspice(folder, name, text):
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    # ngspice reports errors of its control section on stderr and still exits 0
    if run.returncode != 0 or re.search(r"^Error|singular matrix|aborted", run.stdout + run.stderr, re.M | re.I):
        raise measure.MeasureError(f"ngspice failed on {deck}, see {log}")
    return run.stdout


def open_netlist(text, cell, instances):
    """The netlist with the gates of the named devices fed through the injection probe.

    Every named device must have its gate on the same net, as the two halves
    of a stacked load do.  The gates move onto loopgate, which a series
    voltage source (vloopinject, AC 1 in the first run) ties to the driving
    net and a current source (iloopinject, AC 1 in the second run) feeds;
    loopdrive follows the driving net through a source that carries no current.
    """
    names = (instances,) if isinstance(instances, str) else tuple(instances)
    lines = text.splitlines()
    inside = False
    found = []
    net = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            missing = [name for name in names if name not in found]
            if missing:
                raise measure.MeasureError(f"{cell} has no instance {', '.join(missing)}")
            lines[number:number] = [
                f"vloopinject {net} loopgate dc 0 ac 1",
                "iloopinject 0 loopgate dc 0 ac 0",
                f"vloopsense {net} loopdrive dc 0",
            ]
            return "\n".join(lines) + "\n", net
        elif inside and words[0].lower() in names:
            if net is not None and words[1 + GATE] != net:
                raise measure.MeasureError(
                    f"{words[0]} has its gate on {words[1 + GATE]}, not on {net}")
            net = words[1 + GATE]
            words[1 + GATE] = "loopgate"
            lines[number] = " ".join(words)
            found.append(words[0].lower())
    raise measure.MeasureError(f"no subcircuit {cell} in the netlist")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop", choices=sorted(LOOPS))
    args = parser.parse_args()
    cell, instances = LOOPS[args.loop]
    folder = os.environ["SIGNOFF_DIR"]
    vctrl = float(os.environ["SIGNOFF_VCTRL"])
    header = f".include {os.environ['SIGNOFF_HEADER']}\n"
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    settings = os.path.join(folder, ".spiceinit")
    if not os.path.exists(settings):
        with open(settings, "w") as handle:
            handle.write(SETTINGS)

    closed = os.path.join(folder, "closed.spice")
    with open(closed, "w") as handle:
        handle.write(text)
    macro_text = macro(text, vctrl, os.getcwd(), "pwl(0 0 100n 0 101n {vdd})")
    ngspice(folder, "settling.sp", f"{args.loop} loop settling from enable\n{header}"
            f".include {closed}\n{macro_text}"
            + SETTLING.format(stop=SETTLE, last=SETTLE - 10e-9))
    state = final_voltages(os.path.join(folder, "state.raw"))
    check_running(state)
    seeds = nodesets(state)

    netlist, _ = open_netlist(text, cell, instances)
    opened = os.path.join(folder, "open.spice")
    with open(opened, "w") as handle:
        handle.write(netlist)
    probe = {"bosrin_v2i": "xtop.xv2i", "bosrin_replica": "xtop.xreplica"}[cell]
    macro_text = macro(text, vctrl, os.getcwd(), "{vdd}")
    output = ngspice(folder, "loop.sp", f"{args.loop} loop broken at {' and '.join(instances)}\n{header}"
                     f".include {opened}\n{macro_text}"
                     + LOOP.format(balance=BALANCE, nodesets=seeds, injections=injections(probe)))

    margin, unity = measure.phase_margin(*loop_gain(folder))
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.4f}")
    if args.loop == "replica":
        found = re.search(r"^vbp_dc = (\S+)", output, re.M)
        if not found:
            raise measure.MeasureError("no operating point of vbp in loop.log")
        print(f"vbp_v = {float(found.group(1)):.4f}")

if __name__ == "__main__":
    measure.run(main, "open_loop")
