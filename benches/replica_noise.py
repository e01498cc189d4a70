"""Noise density on the ring loads' gate from the whole replica path.

The macro is first settled by a transient from enable, and its final node
voltages seed the operating point, so that .noise runs with the ring at
balance (the plain DC solution falls back to a snapshot of the oscillating
ring).  The output is vbp at the core, after the replica's low-pass filter.
"""

import math
import os

from benches import measure, open_loop

OFFSET = 1e6
# frequency against vbp, measured on the transistors at tt with vbn held
SENSITIVITY = -89e6

# .noise needs an input source with an AC value, which feeds nothing here
NOISE = """
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
.option itl1=1000 itl6=500
.options sparse
{nodesets}
.control
set wr_singlescale
set wr_vecnames
noise v(xtop.vbp) vreference dec 20 10k 10meg
setplot noise1
wrdata noise.data onoise_spectrum
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    # the nominal control voltage unless the run sets one
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "0.3"))
    header = f".include {os.environ['SIGNOFF_HEADER']}\n"
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    settings = os.path.join(folder, ".spiceinit")
    if not os.path.exists(settings):
        with open(settings, "w") as handle:
            handle.write(open_loop.SETTINGS)

    macro = open_loop.macro(text, vctrl, os.getcwd(), "pwl(0 0 100n 0 101n {vdd})")
    open_loop.ngspice(folder, "settling.sp", f"vbp noise settling from enable\n{header}"
                      f".include {netlist}\n{macro}"
                      + open_loop.SETTLING.format(stop=open_loop.SETTLE,
                                                  last=open_loop.SETTLE - 10e-9))
    seeds = open_loop.nodesets(open_loop.final_voltages(os.path.join(folder, "state.raw")))

    macro = open_loop.macro(text, vctrl, os.getcwd(), "{vdd}")
    open_loop.ngspice(folder, "noise.sp", f"vbp noise at balance\n{header}"
                      f".include {netlist}\n{macro}" + NOISE.format(nodesets=seeds))

    data = measure.read_columns(os.path.join(folder, "noise.data"),
                                ["frequency", "onoise_spectrum"])
    density = measure.density_at(data["frequency"], data["onoise_spectrum"], OFFSET)
    phase_noise = 10 * math.log10((SENSITIVITY * density) ** 2 / (2 * OFFSET ** 2))
    print(f"vbp_noise_nv = {density / 1e-9:.3f}")
    print(f"vbp_pn_dbc = {phase_noise:.2f}")


if __name__ == "__main__":
    measure.run(main, "replica_noise")
