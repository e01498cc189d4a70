"""Block simulations that give model/frequency.py its parameters at one corner.

The bias path (bias, V2I, replica and its DAC, without the ring) gives vbn,
vbp and the swing at its operating point with en high, at three codes and
along vctrl.  The ring core, with vbn and vbp from sources at those values and
the converter as its load, gives its tail and DAC currents at balance, the V2I
transfer as its tail current along vctrl, and its stage delay at the reference
point and at the ends of both axes.  Nothing here runs the whole macro.
"""

import os
import re

from benches import measure, open_loop
from model import frequency

# the core at held biases oscillates steadily within 0.3 us of its kick: over the 420 ring runs
# of a clean-clone signoff run, the last 0.3 us of 0.6 us gave every frequency within 0.0014%
# of the last 0.6 us of 1.2 us
RING_RUN = 0.6e-6
RING_WINDOW = 0.3e-6
RING_SWING = 0.1
SLOPE_CODES = (0, 63)
REFERENCE_CODE = 32
TUNING = (0.10, 0.60, 0.05)

# the operating point with en high, as the macro's own benches start from it
BIAS_PATH = """model block: bias path
{header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vground vss 0 0
venable enable 0 {{vdd}}
renable enable en 1k
vcontrol ctrlsource 0 {vctrl}
rcontrol ctrlsource vctrl 10k
{trims}
vready ready 0 {{vdd}}
xbias en ready vbn vbp vswref ibv ibr settle boost settled vdd vss bosrin_bias
xv2i vctrl ibv en settle boost vbn vdd vss bosrin_v2i
xreplica vswref ibr vbn vbp rtail en boost settle vdd vss bosrin_replica
xrdac rtail vbn trim0 trim1 trim2 trim3 trim4 trim5 vss bosrin_replica_dac
cwirevbn vbn vss 60f
cwirevbp vbp vss 40f
cwirevswref vswref vss 30f
.option itl1=1000
.control
set wr_singlescale
set wr_vecnames
{cases}
{reference_trims}
dc vcontrol {start} {stop} {step}
wrdata transfer.data v(vbn) v(vbp)
.endc
.end
"""

BIAS_CASE = """{alters}
op
let vbnop = v(vbn)
let vbpop = v(vbp)
let swingop = v(vdd) - v(vswref)
echo "vbn_{code} = $&vbnop"
echo "vbp_{code} = $&vbpop"
echo "swing_{code} = $&swingop"
"""

CORE_HEAD = """model block: ring core {what}
{header}
.include {netlist}
{core}vsupply vdd 0 {{vdd}}
vground vss 0 0
vnbias vbn 0 {vbn:.6f}
vpbias vbp 0 {vbp:.6f}
{trims}
* the bias path unpowered ahead of the core, so that a mismatch sample draws the core's devices as the macro does
xbias vss vss vss vss vss vss vss vss vss vss vss vss bosrin_bias
xv2i vss vss vss vss vss vss vss vss bosrin_v2i
xreplica vss vss vss vss vss vss vss vss vss vss bosrin_replica
xrdac vss vss vss vss vss vss vss vss vss bosrin_replica_dac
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
xconv outp outn en en clk ready vdd vss bosrin_conv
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

    def bias_path(self, codes, vdd):
        """vbn, vbp and the swing at each code, and vbn and vbp along vctrl at the reference code."""
        cases = []
        for code in codes:
            alters = "\n".join(f"alter vtrim{bit} dc = {vdd if b else 0}"
                               for bit, b in enumerate(frequency.bits(code)))
            cases.append(BIAS_CASE.format(alters=alters, code=code))
        reference = "\n".join(f"alter vtrim{bit} dc = {vdd if b else 0}"
                              for bit, b in enumerate(frequency.bits(REFERENCE_CODE)))
        text = open_loop.ngspice(self.folder, "bias_path.sp", BIAS_PATH.format(
            header=self.header, netlist=self.netlist, vctrl=self.vctrl, trims=trim_sources(REFERENCE_CODE),
            cases="".join(cases), reference_trims=reference, start=TUNING[0], stop=TUNING[1],
            step=TUNING[2]))
        points = {}
        for code in codes:
            point = {name: echoed(text, f"{name}_{code}") for name in ("vbn", "vbp", "swing")}
            if not (0.3 < point["vbn"] < 1.3 and 0.15 < point["swing"] < 0.6):
                raise measure.MeasureError(f"the bias path is not running at code {code}: {point}")
            points[code] = point
        sweep = measure.read_columns(os.path.join(self.folder, "transfer.data"),
                                     ["v-sweep", "v(vbn)", "v(vbp)"])
        tuning = list(zip(sweep["v-sweep"], sweep["v(vbn)"], sweep["v(vbp)"]))
        expected = round((TUNING[1] - TUNING[0]) / TUNING[2]) + 1
        if len(tuning) != expected:
            raise measure.MeasureError(f"the vctrl sweep gave {len(tuning)} points, not {expected}")
        return points, tuning

    def currents(self, vbn, vbp, vdd, tuning=()):
        """The 68-unit tail and each DAC segment of one stage at balance, and the stage at
        the reference code at each (vbn, vbp) of tuning."""
        balance = vdd - 0.2
        nodesets = "\n".join(f".nodeset v({node})={balance:.4f}" for node in RING_NODES)
        cases = [CURRENT_CASE.format(alters="", name="tail")]
        for bit in range(frequency.BITS):
            alters = "\n".join(f"alter vtrim{other} dc = {vdd if other == bit else 0}"
                               for other in range(frequency.BITS))
            cases.append(CURRENT_CASE.format(alters=alters, name=f"bit{bit}"))
        reference = "\n".join(f"alter vtrim{bit} dc = {vdd if b else 0}"
                              for bit, b in enumerate(frequency.bits(REFERENCE_CODE)))
        for index, (n, p) in enumerate(tuning):
            cases.append(CURRENT_CASE.format(
                alters=f"{reference}\nalter vnbias dc = {n:.6f}\nalter vpbias dc = {p:.6f}",
                name=f"tuning{index}"))
        deck = CORE_HEAD.format(what="currents at balance", header=self.header, netlist=self.netlist,
                                core=self.core, vbn=vbn, vbp=vbp, trims=trim_sources(0))
        text = open_loop.ngspice(self.folder, "currents.sp", deck + CURRENTS.format(
            nodesets=nodesets, cases="".join(cases)))
        tail = echoed(text, "stage_current_tail")
        segments = tuple(echoed(text, f"stage_current_bit{bit}") - tail for bit in range(frequency.BITS))
        return tail, segments, [echoed(text, f"stage_current_tuning{index}") for index in range(len(tuning))]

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
        return float(measure.live_frequency(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0,
                                            RING_WINDOW, RING_SWING))


def parameters(blocks, vdd):
    """The model's parameters at the blocks' corner, and what they were taken from."""
    points, tuning = blocks.bias_path((REFERENCE_CODE,) + SLOPE_CODES, vdd)
    reference = points[REFERENCE_CODE]
    tail, segments, stage = blocks.currents(reference["vbn"], reference["vbp"], vdd,
                                            [(n, p) for _, n, p in tuning])
    transfer = tuple((round(float(v), 4), current) for (v, _, _), current in zip(tuning, stage))

    rings = {code: blocks.ring(point["vbn"], point["vbp"], code, vdd) for code, point in points.items()}
    ends = {}
    for name, (v, n, p) in (("low", tuning[0]), ("high", tuning[-1])):
        ends[name] = (v, blocks.ring(n, p, REFERENCE_CODE, vdd, f"ring_vctrl_{v:.2f}"))

    measured = frequency.Parameters(
        swing=reference["swing"], tail=tail, segments=segments, reference_code=REFERENCE_CODE,
        reference_vctrl=blocks.vctrl, reference_frequency=rings[REFERENCE_CODE], exponent=1.0,
        curvature=0.0, transfer=transfer, tuning_exponent=1.0, tuning_curvature=0.0)
    f_ref = rings[REFERENCE_CODE]
    i_ref = frequency.tail_current(measured, REFERENCE_CODE)
    low, high = ((frequency.tail_current(measured, code), rings[code]) for code in SLOPE_CODES)
    exponent, curvature = frequency.slope((i_ref, f_ref), low, high)
    t_ref = frequency.transfer(measured, blocks.vctrl)
    low, high = ((frequency.transfer(measured, v), f) for v, f in (ends["low"], ends["high"]))
    tuning_exponent, tuning_curvature = frequency.slope((t_ref, f_ref), low, high)
    result = frequency.Parameters(
        swing=reference["swing"], tail=tail, segments=segments, reference_code=REFERENCE_CODE,
        reference_vctrl=blocks.vctrl, reference_frequency=f_ref, exponent=exponent, curvature=curvature,
        transfer=transfer, tuning_exponent=tuning_exponent, tuning_curvature=tuning_curvature)
    return result, {"points": points, "rings": rings, "ends": ends}


def describe(parameters, prefix=""):
    """The parameters as name = number lines."""
    lines = [f"{prefix}swing_v = {parameters.swing:.5f}",
             f"{prefix}tail_ua = {parameters.tail / 1e-6:.4f}"]
    lines += [f"{prefix}segment{bit}_ua = {current / 1e-6:.4f}"
              for bit, current in enumerate(parameters.segments)]
    lines += [f"{prefix}reference_mhz = {parameters.reference_frequency / 1e6:.4f}",
              f"{prefix}node_capacitance_pf = {frequency.node_capacitance(parameters) / 1e-12:.4f}",
              f"{prefix}exponent = {parameters.exponent:.4f}",
              f"{prefix}curvature = {parameters.curvature:.4f}",
              f"{prefix}tuning_exponent = {parameters.tuning_exponent:.4f}",
              f"{prefix}tuning_curvature = {parameters.tuning_curvature:.4f}"]
    lines += [f"{prefix}transfer_{round(v * 100):03d}_ua = {current / 1e-6:.3f}"
              for v, current in parameters.transfer[::2]]
    return "\n".join(lines)
