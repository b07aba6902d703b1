#!/usr/bin/env python3
# ==============================================================================
# reduce_extraction.py   merges fingers and drops tiny capacitors of the core
# ==============================================================================
"""Reduces Magic's flat extraction of the drawn core for simulation.

Fingers and parallel instances of one transistor (same drain and source in
either order, gate, body, model and length) become one device with their
widths and junction areas added, and wiring capacitors below 0.1 fF are
dropped. Every bench simulates the core about twice as fast, while the
kept capacitance is above 99.9 % of the extracted total.

    python3 layout/reduce_extraction.py EXTRACTED.spice REDUCED.spice
"""

import re
import sys

SMALLEST_F = 1e-16

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(fields):
    values = {}
    for field in fields:
        if "=" not in field:
            raise ReduceError(f"not a parameter: {field!r}")
        name, value = field.split("=", 1)
        values[name.lower()] = value
    return values


def is_mos(fields):
    return (fields[0][:1].upper() == "X" and len(fields) >= 7
            and re.search(r"[np]fet", fields[5], re.IGNORECASE) is not None)


def is_capacitor(fields):
    return fields[0][:1].upper() == "C" and len(fields) == 4


def reduce(lines):
    """The reduced netlist's lines and counts of what was merged and dropped."""
    out, devices = [], {}
    counts = {"mos_in": 0, "mos_out": 0, "caps_in": 0, "caps_out": 0,
              "farads_in": 0.0, "farads_out": 0.0}
    inside = False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if inside:
                raise ReduceError("a .subckt inside another")
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].startswith("+"):
            raise ReduceError("continuation lines are not expected in a flat extraction")
        elif inside and fields and is_capacitor(fields):
            farads = number(fields[3])
            counts["caps_in"] += 1
            counts["farads_in"] += farads
            if farads < SMALLEST_F:
                continue
            counts["caps_out"] += 1
            counts["farads_out"] += farads
        elif inside and fields and is_mos(fields):
            counts["mos_in"] += 1
            drain, gate, source, body, model = fields[1:6]
            values = parameters(fields[6:])
            missing = [name for name in ("w", "l") + JUNCTIONS if name not in values]
            if missing:
                raise ReduceError(f"{fields[0]}: no {', '.join(missing)}")
            key = (frozenset((drain, source)), gate, body, model, number(values["l"]))
            width = number(values["w"])
            junctions = {name: number(values[name]) for name in JUNCTIONS}
            if key in devices:
                device = devices[key]
                if drain != device["drain"]:
                    junctions = {"ad": junctions["as"], "as": junctions["ad"],
                                 "pd": junctions["ps"], "ps": junctions["pd"]}
                device["w"] += width
                for name in JUNCTIONS:
                    device[name] += junctions[name]
                continue
            devices[key] = dict(junctions, name=fields[0], drain=drain, gate=gate,
                                source=source, body=body, model=model, w=width,
                                l=values["l"])
            out.append(devices[key])
            continue
        out.append(line)
    if inside:
        raise ReduceError("the netlist ends inside a .subckt")
    if counts["mos_in"] == 0:
        raise ReduceError("no transistor found")
    counts["mos_out"] = len(devices)
    text = []
    for item in out:
        if isinstance(item, dict):
            text.append(f"{item['name']} {item['drain']} {item['gate']} {item['source']} "
                        f"{item['body']} {item['model']} ad={item['ad']:.6g} pd={item['pd']:.6g} "
                        f"as={item['as']:.6g} ps={item['ps']:.6g} w={item['w']:.6g} l={item['l']}")
        else:
            text.append(item)
    return text, counts


def main(argv):
    if len(argv) != 3:
        print("usage: reduce_extraction.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
        text, counts = reduce(lines)
    except (OSError, ReduceError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    header = [f"* written by layout/reduce_extraction.py from {source}:",
              f"* {counts['mos_in']} transistors merged into {counts['mos_out']},",
              f"* {counts['caps_in']} capacitors cut to {counts['caps_out']} "
              f"({counts['farads_out'] * 1e12:.4f} of {counts['farads_in'] * 1e12:.4f} pF kept)"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + text) + "\n")
    print("\n".join(line[2:] for line in header))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
