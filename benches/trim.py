"""Frequency error after a one-time trim at 27 C and 1.8 V, at the row's supply and temperature.

At the row's process the macro runs at 27 C and 1.8 V at code 32 and at a
second code on the side of the target, and a law f = k I^a with I in tail
units (68 + code) is fitted to the two points.  The code that the law puts
nearest 32 MHz is then run at the row's supply and temperature.  Every run
is the fixed_code deck, from its settled operating point.
"""

import math
import os
import re

from benches import measure, open_loop

TARGET = 32e6
UNITS = 68
CODES = (0, 63)
FIRST = 32
BELOW, ABOVE = 16, 48
WINDOW = 0.8e-6
DECK = "benches/fixed_code.sp"


def exponent(code_a, freq_a, code_b, freq_b):
    """a of f = k (68 + code)^a through two points."""
    if code_a == code_b or not (freq_a > 0 and freq_b > 0):
        raise measure.MeasureError("the law needs two codes and two positive frequencies")
    power = math.log(freq_b / freq_a) / math.log((UNITS + code_b) / (UNITS + code_a))
    if not power > 0:
        raise measure.MeasureError(f"the frequency does not rise with the code (a = {power:.3f})")
    return power


def predicted(code, code_a, freq_a, power):
    return freq_a * ((UNITS + code) / (UNITS + code_a)) ** power


def nearest_code(code_a, freq_a, power, target=TARGET):
    """The code whose predicted frequency lies nearest the target, within the DAC's range."""
    exact = (UNITS + code_a) * (target / freq_a) ** (1.0 / power) - UNITS
    low = min(max(math.floor(exact), CODES[0]), CODES[1])
    high = min(max(math.ceil(exact), CODES[0]), CODES[1])
    return min((low, high), key=lambda c: (abs(predicted(c, code_a, freq_a, power) / target - 1), c))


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
    return f"trim run at code {code}\n{header}\n.include {netlist}\n" + "\n".join(lines) + "\n"


def frequency(folder, name, text, vdd):
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
        handle.write(open_loop.SETTINGS)
    open_loop.ngspice(run_folder, "run.sp", text)
    wave = measure.read_columns(os.path.join(run_folder, "fixed_code.data"), ["time", "v(clk)"])
    edges = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    return measure.frequency(edges, WINDOW)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "0.3"))
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    reference = reference_header(header)

    first = frequency(folder, f"reference_{FIRST}", deck(reference, netlist, FIRST, vctrl, root), 1.8)
    second_code = BELOW if first > TARGET else ABOVE
    second = frequency(folder, f"reference_{second_code}",
                       deck(reference, netlist, second_code, vctrl, root), 1.8)
    power = exponent(FIRST, first, second_code, second)
    code = nearest_code(FIRST, first, power)
    point = frequency(folder, "point", deck(header, netlist, code, vctrl, root), vdd)

    print(f"reference_{FIRST}_mhz = {first / 1e6:.4f}")
    print(f"reference_{second_code}_mhz = {second / 1e6:.4f}")
    print(f"law_exponent = {power:.4f}")
    print(f"code = {code}")
    print(f"freq_mhz = {point / 1e6:.4f}")
    print(f"freq_error_pct = {100 * (point / TARGET - 1):.4f}")


if __name__ == "__main__":
    measure.run(main, "trim")
