"""Frequency of the model against the whole macro at the corner.

The model's parameters come from block runs at the corner (model_parameters);
the whole macro, with the drawn core, runs at code 32 and at the code that the
trim search finds on the model at this process, 27 C and 1.8 V, and at points
between those that the law is measured at: codes 16 and 48, and vctrl 0.20 and
0.45 V at code 32.  The figure is the worst of these errors.  With the argument table, the bench writes the
model's 64 frequencies at the run's own conditions instead (make
model-reference).
"""

import argparse
import csv
import os

from benches import measure, model_parameters, trim
from model import frequency as model

CODE = 32
BETWEEN = ((16, None), (48, None), (CODE, 0.20), (CODE, 0.45))


def error_pct(predicted, measured):
    if not (predicted > 0 and measured > 0):
        raise measure.MeasureError("an error needs two positive frequencies")
    return 100 * (predicted / measured - 1)


def worse(*errors):
    """The error of the largest magnitude, with its sign."""
    if not errors:
        raise measure.MeasureError("no error to compare")
    return max(errors, key=abs)


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "frequency_hz"])
        for code, value in enumerate(table):
            writer.writerow([code, f"{value:.1f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", choices=["check", "table"], default="check")
    args = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "0.3"))
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()

    # model at the corner
    corner = os.path.join(folder, "corner")
    os.makedirs(corner, exist_ok=True)
    blocks = model_parameters.Blocks(corner, f".include {os.environ['SIGNOFF_HEADER']}", netlist,
                                     vctrl, root)
    parameters, _ = model_parameters.parameters(blocks, vdd)
    print(model_parameters.describe(parameters))
    if args.mode == "table":
        table = model.table(parameters)
        write_table(os.path.join(folder, "model_table.csv"), table)
        print(f"model_code32_mhz = {table[CODE] / 1e6:.4f}")
        return

    # whole macro at code 32 and at the trimmed code
    code, _, _ = trim.trimmed_code(folder, header, netlist, vctrl, root)
    points = [("code32", CODE, vctrl), ("trimmed", code, vctrl)]
    points += [(f"code{c}" if v is None else f"vctrl{round(v * 100):03d}", c, vctrl if v is None else v)
               for c, v in BETWEEN]
    errors = []
    for name, value, control in points:
        measured = trim.frequency(folder, f"macro_{name}",
                                  trim.deck(header, netlist, value, control, root), vdd)
        predicted = model.frequency(parameters, value, control)
        errors.append(error_pct(predicted, measured))
        if name == "trimmed":
            print(f"trimmed_code = {value}")
        print(f"{name}_model_mhz = {predicted / 1e6:.4f}")
        print(f"{name}_macro_mhz = {measured / 1e6:.4f}")
        print(f"{name}_error_pct = {errors[-1]:.4f}")
    print(f"freq_error_pct = {worse(*errors):.4f}")


if __name__ == "__main__":
    measure.run(main, "model_check")
