"""Frequency error after a one-time trim at 27 C and 1.8 V, at the row's supply and temperature.

The frequency model takes its parameters from block runs at the row's process,
27 C and 1.8 V, and the trim search (rtl/bosrin_trim.sv) runs in Icarus on the
model's frequencies.  The whole macro then runs at the code found, at the
row's supply and temperature, from its settled operating point.
"""

import os
import re

from benches import logic_bench, measure, model_parameters, open_loop
from model import frequency as model

TARGET = 32e6
WINDOW = 0.8e-6
CLOCK_SWING = 0.8
DECK = "benches/fixed_code.sp"
REFERENCE_VDD = 1.8


def reference_header(text):
    """The corner's header with its supply and temperature moved to 1.8 V and 27 C."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", ".temp 27", text, flags=re.M)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", ".param vdd=1.8", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise measure.MeasureError("the header does not set exactly one .temp and one vdd")
    return text


def deck(header, netlist, code, vctrl, root):
    with open(os.path.join(root, DECK)) as handle:
        body = handle.read().split("\n", 1)[1]
    body, found = re.subn(r"^\.param vctrl=\S+ code=\S+$", f".param vctrl={vctrl} code={code}",
                          body, flags=re.M)
    if found != 1:
        raise measure.MeasureError(f"{DECK} has no line setting vctrl and code")
    with open(netlist) as handle:
        defined = {name.lower() for name in
                   re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I)}
    lines = []
    for line in body.splitlines():
        if line.startswith(".include circuits/"):
            # a cell that the signoff netlist defines (a listed or drawn one) is not included twice
            if os.path.splitext(os.path.basename(line.split()[1]))[0].lower() in defined:
                continue
            line = line.replace(".include circuits/", f".include {root}/circuits/")
        lines.append(line)
    return f"whole macro at code {code}\n{header}\n.include {netlist}\n" + "\n".join(lines) + "\n"


def frequency(folder, name, text, vdd):
    """Frequency of the whole macro's clock output."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
        handle.write(open_loop.SETTINGS)
    open_loop.ngspice(run_folder, "run.sp", text)
    wave = measure.read_columns(os.path.join(run_folder, "fixed_code.data"), ["time", "v(clk)"])
    return float(measure.live_frequency(wave["time"], wave["v(clk)"], vdd / 2, WINDOW, CLOCK_SWING * vdd))


def trimmed_code(folder, header_text, netlist, vctrl, root):
    """The code that the search finds on the model at this process, 27 C and 1.8 V."""
    reference = os.path.join(folder, "reference")
    os.makedirs(reference, exist_ok=True)
    header = os.path.join(reference, "header.spice")
    with open(header, "w") as handle:
        handle.write(reference_header(header_text))
    blocks = model_parameters.Blocks(reference, f".include {header}", netlist, vctrl, root)
    parameters, _ = model_parameters.parameters(blocks, REFERENCE_VDD)
    table = model.table(parameters)
    code = logic_bench.search(os.path.join(folder, "search"), table)
    return code, parameters, table


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "0.3"))
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()

    code, parameters, table = trimmed_code(folder, header, netlist, vctrl, root)
    point = frequency(folder, "point", deck(header, netlist, code, vctrl, root), vdd)

    print(model_parameters.describe(parameters, "model_"))
    print(f"model_mhz = {table[code] / 1e6:.4f}")
    print(f"code = {code}")
    print(f"freq_mhz = {point / 1e6:.4f}")
    print(f"freq_error_pct = {100 * (point / TARGET - 1):.4f}")


if __name__ == "__main__":
    measure.run(main, "trim")
