"""Operating points of kit devices from ngspice, for the sizing model."""

import os
import re
import subprocess
import tempfile

CONTINUOUS = "libs.tech/combined/continuous"
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", 1.8, 27.0),
    "ss_cold": ("ss", "high", "high", "high", 1.62, 0.0),
    "ff_hot": ("ff", "low", "low", "low", 1.98, 70.0),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A")
    if not os.path.isdir(path):
        raise RuntimeError(f"no sky130A under {root}")
    return path


def header(corner):
    """Model includes of one corner, as the kit's combined library lists them."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    process, res, cap, rescap, vdd, temp = CORNERS[corner]
    base = os.path.join(kit_root(), "libs.tech/combined")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in
              ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice" for part in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {os.path.join(base, name)}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def run(deck):
    """Run a deck in batch mode and return its output; fail on any ngspice error."""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise RuntimeError("ngspice failed:\n" + text[-2000:])
    return text


def operating_points(devices, corner="tt", body=None):
    """Each device diode-connected at a set current: name -> {vgs, vth, vdsat, cgg, gm}.

    devices is a list of (name, model, width, length, current).  The drain is
    the gate, so vds equals vgs, which is near the tail's and the pair's own.
    body maps a device name to its bulk voltage, for the pair's body effect.
    """
    body = body or {}
    lines = ["* sizing operating points", header(corner)]
    for name, model, width, length, current in devices:
        bulk = "0"
        if name in body:
            bulk = f"b{name}"
            lines.append(f"v{bulk} {bulk} 0 {body[name]}")
        lines.append(f"i{name} 0 g{name} {current:.6e}")
        lines.append(f"x{name} g{name} g{name} 0 {bulk} sky130_fd_pr__{model} "
                     f"w={width} l={length}")
    keys = ("vgs", "vth", "vdsat", "cgg", "gm")
    prints = []
    for name, model, *_ in devices:
        prints += [f"@m.x{name}.msky130_fd_pr__{model}[{key}]" for key in keys]
    lines += [".control", "op"]
    lines += [f"print {item}" for item in prints]
    lines += [".endc", ".end", ""]
    text = run("\n".join(lines))
    values = {}
    for name, model, *_ in devices:
        entry = {}
        for key in keys:
            pattern = (r"@m\.x" + re.escape(name) + r"\.msky130_fd_pr__" + re.escape(model)
                       + r"\[" + key + r"\]\s*=\s*([-+0-9.eE]+)")
            match = re.search(pattern, text)
            if not match:
                raise RuntimeError(f"no {key} for {name} in the ngspice output")
            entry[key] = float(match.group(1))
        values[name] = entry
    return values
