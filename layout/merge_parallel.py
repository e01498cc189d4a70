"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts each finger of the drawn core as its own device: 704 of them,
which simulate four to six times slower than the schematic. Fingers that share
model, gate, bulk, the same two diffusion nets and the same length and finger
width are one device with nf fingers:

    w = sum(w_i)    nf = sum(nf_i)    ad, as, pd, ps = sums, taken by net

The kit's models read w as the total width and bin on w / nf, and scale their
mismatch by 1 / sqrt(l w mult), so the merged device has the same currents,
capacitances and mismatch statistics as its fingers. Dummies with drain, gate,
source and bulk on one net carry no current and are dropped; their junction
capacitance sits on a supply. Every capacitor, MIM and wiring line is kept.

    python3 -m layout.merge_parallel EXTRACTED MERGED
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SUMMED = ("ad", "as", "pd", "ps")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (1.5k, 2meg, 0.3u)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def parse_device(line):
    """Name, nets, model and parameters of one X line of Magic's netlist."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key.lower()] = spice_number(value)
            except ValueError:
                raise MergeError(f"unreadable parameter {word} in: {line}") from None
    if len(positional) != 6:
        raise MergeError(f"not a four-terminal device: {line}")
    name, drain, gate, source, bulk, model = positional
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    params.setdefault("nf", 1.0)
    for key in SUMMED:
        params.setdefault(key, 0.0)
    return name, drain, gate, source, bulk, model, params


def number(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist with parallel fingers merged and shorted dummies dropped."""
    out = []
    groups = {}
    order = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower().startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            for key in order:
                out.append(write(groups[key]))
            out.append(line)
            inside = False
            continue
        if not (inside and words and words[0][0] in "Xx" and MOS.search(line)):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_device(line)
        if drain == gate == source == bulk:
            continue
        finger = round(params["w"] / params["nf"], 6)
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], finger)
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk],
                           "model": model, "params": dict(params)}
            order.append(key)
            continue
        merged = groups[key]
        params = dict(params)
        if drain != merged["nets"][0]:
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        for field in ("w", "nf") + SUMMED:
            merged["params"][field] += params[field]
    if inside:
        raise MergeError("no .ends after the last .subckt")
    return "\n".join(out) + "\n"


def write(device):
    p = device["params"]
    fields = " ".join(f"{key}={number(p[key])}" for key in ("w", "l", "nf") + SUMMED)
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {fields}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m layout.merge_parallel EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    try:
        merged = merge(text)
    except MergeError as error:
        sys.exit(f"merge_parallel: {error}")
    header = ("* written by layout/merge_parallel.py from " + sys.argv[1]
              + ": parallel fingers merged, shorted dummies dropped\n")
    with open(sys.argv[2], "w") as handle:
        handle.write(header + merged)


if __name__ == "__main__":
    main()
