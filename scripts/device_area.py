"""device_area.py -- area estimate of a block from its devices.

Sums the footprints of every device of a subcircuit, the subcircuits that
it instantiates included, from the netlists named on the command line. A
MOS finger row takes (ng (L + 0.48 um) + 0.48 um) x (W/ng + 0.6 um): the
gate and a shared contacted diffusion per finger, and the poly end caps. A
cap_cmim takes (w + 1 um)(l + 1 um), a poly resistor (w + 0.8 um)(l + 0.8
um), a dpantenna w x l, and a kit standard cell its LEF size. With --scale
every footprint but the dpantenna clamps (each one large square, drawn at
its own size) is multiplied by a layout factor, the drawn core's area over
its own footprint, to estimate a drawn area.

    python3 scripts/device_area.py [--scale K] CELL NETLIST...
"""

import argparse
import re
import sys

STDCELL_UM2 = {  # sg13g2_stdcell LEF sizes
    "sg13g2_inv_1": 1.44 * 3.78,
    "sg13g2_buf_1": 1.92 * 3.78,
    "sg13g2_and2_1": 2.40 * 3.78,
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rhigh", "rppd", "rsil")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class AreaError(Exception):
    """A netlist that cannot give an area."""


def microns(text):
    """A SPICE length (2u, 0.13u, 150u, 1.5e-6) in um."""
    m = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.lower())
    if not m:
        raise AreaError(f"not a length: {text!r}")
    value = float(m.group(1))
    if m.group(2) == "" and "e" in m.group(1):
        return value * 1e6
    return value * SCALE[m.group(2)]


def read_subckts(paths):
    """{name: [device or instance lines]} of every subcircuit in the files."""
    subckts, current = {}, None
    for path in paths:
        with open(path) as fh:
            lines = fh.read().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                subckts[current] = []
            elif key == ".ends":
                current = None
            elif current is not None and key[0] == "x":
                subckts[current].append(words)
    return subckts


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def device_um2(words):
    """Footprint of one device line, or None for a subcircuit instance."""
    plain = [w for w in words[1:] if "=" not in w]
    model = plain[-1]
    p = params(words)
    mult = float(p.get("m", "1"))
    if model in MOS:
        w, length = microns(p["w"]), microns(p["l"])
        ng = int(p.get("ng", "1"))
        return mult * (ng * (length + 0.48) + 0.48) * (w / ng + 0.6)
    if model == "cap_cmim":
        return mult * (microns(p["w"]) + 1) * (microns(p["l"]) + 1)
    if model in RESISTORS:
        return mult * (microns(p["w"]) + 0.8) * (microns(p["l"]) + 0.8)
    if model == "dpantenna":
        return mult * microns(p["w"]) * microns(p["l"])
    if model in STDCELL_UM2:
        return mult * STDCELL_UM2[model]
    return None


def footprint(cell, subckts, scale=1.0, seen=()):
    if cell not in subckts:
        raise AreaError(f"no subcircuit {cell}")
    if cell in seen:
        raise AreaError(f"subcircuit {cell} instantiates itself")
    total = 0.0
    for words in subckts[cell]:
        area = device_um2(words)
        plain = [w for w in words[1:] if "=" not in w]
        if area is None:
            total += footprint(plain[-1], subckts, scale, seen + (cell,))
        elif plain[-1] == "dpantenna":
            total += area
        else:
            total += area * scale
    return total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("cell")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv[1:])
    try:
        area = footprint(args.cell, read_subckts(args.netlists), args.scale)
    except (AreaError, OSError, KeyError, ValueError) as err:
        print(f"device_area.py: {err!r}", file=sys.stderr)
        return 1
    print(f"{args.cell} = {area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
