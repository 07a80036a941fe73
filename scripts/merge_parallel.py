#!/usr/bin/env python3
"""Merge parallel MOS fingers of a flat extracted netlist into one device each.

    merge_parallel.py IN.spice OUT.spice

Magic's capacitance-only extraction of khc_core writes every drawn finger as a
device of its own (1340 MOS, where the schematic has about 150 with ng), and
ngspice spends its time evaluating them. Fingers that share gate, bulk, model,
length and width per finger, and whose drain and source are the same two nets
(either way round), are one transistor: they become one line with the summed
w, ng, ad, as, pd and ps (a finger turned round gives its as to the drain).
Every other line (capacitors, resistors, the subcircuit lines) is copied as it
is, so the capacitance of each net stays Magic's.

Mismatch: the kit's threshold and mobility draws scale as 1/sqrt(w*l) of
the device that the model sees, so one merged device draws the sigma of
its fingers' mean, as the fingers drawn apart would. Its width and length
draws (4 and 2 nm for the thin-oxide devices) are absolute and taken once
for the merged device, so their share is understated by sqrt(fingers): for
a 0.6/36 um trim unit that share is about 0.7 % of its current against
about 1.4 % from the threshold. The schematic's ng devices take a single
draw in the same way.

Fails (exit 1) on a device line it cannot read, a continuation line, or a file
with no subcircuit; it never drops a line silently.
"""

import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


def parse_value(text):
    """SPICE number with an optional scale suffix (f p n u m k meg)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    low = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * scale[suffix]
    return float(low)


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) or None if not a MOS line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    params = {}
    for tok in tokens[6:]:
        if "=" not in tok:
            raise ValueError(f"device parameter without '=': {line.strip()}")
        key, val = tok.split("=", 1)
        params[key.lower()] = val
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"MOS line without {key}: {line.strip()}")
    return tokens[0], tokens[1:5], tokens[5], params


def merge(lines):
    """Return the merged netlist lines and (devices in, devices out)."""
    out = []
    groups = {}          # key -> index into out of the merged record
    records = []         # [name, d, g, s, b, model, sums, others]
    n_in = 0
    saw_subckt = False
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not read: " + line.strip())
        if line.lower().startswith(".subckt"):
            saw_subckt = True
        if not line[:1] in ("X", "x"):
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        n_in += 1
        name, (d, g, s, b), model, params = mos
        ng = parse_value(params.get("ng", "1"))
        w = parse_value(params["w"])
        finger_w = w / ng
        others = tuple(sorted((k, v) for k, v in params.items()
                              if k not in SUMMED))
        key = (model, g, b, frozenset((d, s)), round(finger_w * 1e12), others)
        sums = {k: parse_value(params.get(k, "0")) for k in SUMMED}
        sums["ng"] = ng
        sums["w"] = w
        if key in groups:
            rec = records[groups[key]]
            if d != rec[1]:          # turned round: its source side is our drain
                sums["ad"], sums["as"] = sums["as"], sums["ad"]
                sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
            for k in SUMMED:
                rec[6][k] += sums[k]
            continue
        groups[key] = len(records)
        records.append([name, d, g, s, b, model, sums, others])
        out.append(len(records) - 1)   # placeholder, written below
    if not saw_subckt:
        raise ValueError("no .subckt line: not an extracted cell")
    text = []
    for item in out:
        if isinstance(item, int):
            name, d, g, s, b, model, sums, others = records[item]
            fields = [f"{name} {d} {g} {s} {b} {model}",
                      f"w={sums['w']:.6g}", f"ng={int(round(sums['ng']))}",
                      f"ad={sums['ad']:.6g}", f"as={sums['as']:.6g}",
                      f"pd={sums['pd']:.6g}", f"ps={sums['ps']:.6g}"]
            fields += [f"{k}={v}" for k, v in others]
            text.append(" ".join(fields) + "\n")
        else:
            text.append(item)
    return text, n_in, len(records)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    with open(argv[1]) as f:
        lines = f.readlines()
    try:
        text, n_in, n_out = merge(lines)
    except ValueError as err:
        sys.stderr.write(f"merge_parallel: {argv[1]}: {err}\n")
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* generated by scripts/merge_parallel.py from {argv[1]}: "
                f"{n_in} MOS fingers merged into {n_out} devices\n")
        f.writelines(text)
    print(f"merge_parallel: {n_in} MOS fingers -> {n_out} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
