"""Block simulations that give model/frequency.py its parameters at one corner.

The bias path (bias, V2I, replica and its DAC, without the ring) settles from
enable and gives vbn, vbp and the swing.  The ring core, with vbn and vbp from
sources at those values and the converter as its load, gives its tail and DAC
currents at balance and its stage delay.  Nothing here runs the whole macro.
"""

import os
import re

from benches import measure, open_loop
from model import frequency

SETTLE = 5e-6
RING_RUN = 1.2e-6
RING_WINDOW = 0.6e-6
SLOPE_CODES = (0, 63)

BIAS_PATH = """model block: bias path at code {code}
{header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
venable enable 0 pwl(0 0 100n 0 101n {{vdd}})
renable enable en 1k
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k
{trims}
xbias en vswref ibv ibr settle boost vdd vss bosrin_bias
xv2i vctrl ibv en settle boost vbn vdd vss bosrin_v2i
xreplica vswref ibr vbn vbp rtail en settle vdd vss bosrin_replica
xrdac rtail vbn trim0 trim1 trim2 trim3 trim4 trim5 vss bosrin_replica_dac
cwirevbn vbn vss 60f
cwirevbp vbp vss 40f
cwirevswref vswref vss 30f
cwireibv ibv vss 30f
cwireibr ibr vss 30f
cwiresettle settle vss 40f
cwireboost boost vss 40f
.control
save v(vbn) v(vbp) v(vswref) v(vdd)
tran 1n {stop} {last}
let vbnend = v(vbn)[length(v(vbn)) - 1]
let vbpend = v(vbp)[length(v(vbp)) - 1]
let vswrefend = v(vswref)[length(v(vswref)) - 1]
let vddend = v(vdd)[length(v(vdd)) - 1]
echo "vbn = $&vbnend"
echo "vbp = $&vbpend"
echo "vswref = $&vswrefend"
echo "vdd = $&vddend"
.endc
.end
"""

CORE_HEAD = """model block: ring core {what}
{header}
.include {netlist}
{core}vsupply vdd 0 {{vdd}}
vground vss 0 0
vnbias vbn 0 {vbn:.6f}
vpbias vbp 0 {vbp:.6f}
{trims}
xcore outp outn vbp vbn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss bosrin_core
"""

CURRENTS = """{nodesets}
.option itl1=1000 itl6=500
.control
{cases}
.endc
.end
"""

CURRENT_CASE = """{alters}
op
let stage = -i(vsupply) / 4
echo "stage_current_{name} = $&stage"
"""

DELAY = """venable en 0 {{vdd}}
xconv outp outn en clk vdd vss bosrin_conv
cload clk vss 0.5p
cwireoutp outp vss 20f
cwireoutn outn vss 20f
.ic v(xcore.out1p)={kick:.4f}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n {run} 0 0.2n
wrdata ring.data v(outp) v(outn)
.endc
.end
"""

RING_NODES = ("outp", "outn", "xcore.out1p", "xcore.out1n", "xcore.out2p", "xcore.out2n",
              "xcore.out3p", "xcore.out3n")


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {'{vdd}' if b else 0}"
                     for bit, b in enumerate(frequency.bits(code)))


def echoed(text, name):
    found = re.findall(r"^" + re.escape(name) + r" = ([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise measure.MeasureError(f"ngspice printed no {name}")
    return float(found[-1])


def core_include(netlist_text, root):
    """The schematic core unless the netlist holds a drawn one."""
    drawn = re.search(r"^\.subckt\s+bosrin_core\s", netlist_text, re.M | re.I)
    return "" if drawn else f".include {root}/circuits/bosrin_core.spice\n"


class Blocks:
    """One corner's block runs, each in its own subfolder of folder."""

    def __init__(self, folder, header, netlist, vctrl, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vctrl = vctrl
        self.root = root
        with open(netlist) as handle:
            self.core = core_include(handle.read(), root)
        settings = os.path.join(folder, ".spiceinit")
        if not os.path.exists(settings):
            with open(settings, "w") as handle:
                handle.write(open_loop.SETTINGS)

    def bias_path(self, code):
        """vbn, vbp and the swing that the bias path settles to at a code."""
        text = open_loop.ngspice(self.folder, f"bias_path_{code}.sp", BIAS_PATH.format(
            code=code, header=self.header, netlist=self.netlist, vctrl=self.vctrl,
            trims=trim_sources(code), stop=SETTLE, last=SETTLE - 20e-9))
        vdd = echoed(text, "vdd")
        return {"vbn": echoed(text, "vbn"), "vbp": echoed(text, "vbp"),
                "swing": vdd - echoed(text, "vswref")}

    def currents(self, vbn, vbp, vdd):
        """The 68-unit tail and each DAC segment of one stage, at balance."""
        balance = vdd - 0.2
        nodesets = "\n".join(f".nodeset v({node})={balance:.4f}" for node in RING_NODES)
        cases = [CURRENT_CASE.format(alters="", name="tail")]
        for bit in range(frequency.BITS):
            alters = "\n".join(f"alter vtrim{other} dc = {vdd if other == bit else 0}"
                               for other in range(frequency.BITS))
            cases.append(CURRENT_CASE.format(alters=alters, name=f"bit{bit}"))
        deck = CORE_HEAD.format(what="currents at balance", header=self.header, netlist=self.netlist,
                                core=self.core, vbn=vbn, vbp=vbp, trims=trim_sources(0))
        text = open_loop.ngspice(self.folder, "currents.sp", deck + CURRENTS.format(
            nodesets=nodesets, cases="".join(cases)))
        tail = echoed(text, "stage_current_tail")
        segments = tuple(echoed(text, f"stage_current_bit{bit}") - tail for bit in range(frequency.BITS))
        return tail, segments

    def ring(self, vbn, vbp, code, vdd, name=None):
        """1 / (2 N t_d) of the core at held biases."""
        name = name or f"ring_{code}"
        run_folder = os.path.join(self.folder, name)
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
            handle.write(open_loop.SETTINGS)
        deck = CORE_HEAD.format(what=f"stage delay at code {code}", header=self.header,
                                netlist=self.netlist, core=self.core, vbn=vbn, vbp=vbp,
                                trims=trim_sources(code))
        open_loop.ngspice(run_folder, "ring.sp", deck + DELAY.format(
            kick=vdd - 0.05, run=RING_RUN))
        wave = measure.read_columns(os.path.join(run_folder, "ring.data"), ["time", "v(outp)", "v(outn)"])
        edges = measure.crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0, "rise")
        return float(measure.frequency(edges, RING_WINDOW))


def parameters(blocks, vdd, reference_code=32):
    """The model's parameters at the blocks' corner, and what they were taken from."""
    points = {code: blocks.bias_path(code) for code in (reference_code,) + SLOPE_CODES}
    reference = points[reference_code]
    tail, segments = blocks.currents(reference["vbn"], reference["vbp"], vdd)
    rings = {code: blocks.ring(point["vbn"], point["vbp"], code, vdd) for code, point in points.items()}
    measured = frequency.Parameters(swing=reference["swing"], tail=tail, segments=segments,
                                    reference_code=reference_code,
                                    reference_frequency=rings[reference_code],
                                    exponent=1.0, curvature=0.0)
    low, high = ((frequency.tail_current(measured, code), rings[code]) for code in SLOPE_CODES)
    exponent, curvature = frequency.slope(
        (frequency.tail_current(measured, reference_code), rings[reference_code]), low, high)
    return (frequency.Parameters(swing=reference["swing"], tail=tail, segments=segments,
                                 reference_code=reference_code, reference_frequency=rings[reference_code],
                                 exponent=exponent, curvature=curvature),
            {"points": points, "rings": rings})


def describe(parameters, prefix=""):
    """The parameters as name = number lines."""
    lines = [f"{prefix}swing_v = {parameters.swing:.5f}",
             f"{prefix}tail_ua = {parameters.tail / 1e-6:.4f}"]
    lines += [f"{prefix}segment{bit}_ua = {current / 1e-6:.4f}"
              for bit, current in enumerate(parameters.segments)]
    lines += [f"{prefix}reference_mhz = {parameters.reference_frequency / 1e6:.4f}",
              f"{prefix}node_capacitance_pf = {frequency.node_capacitance(parameters) / 1e-12:.4f}",
              f"{prefix}exponent = {parameters.exponent:.4f}",
              f"{prefix}curvature = {parameters.curvature:.4f}"]
    return "\n".join(lines)
