"""Merges the transistor fingers of an extracted netlist into multi-finger devices.

Magic writes one device for every gate finger, so the extracted core holds five times the
transistors of its schematic and every bench of the whole mixer runs about twice as long. Fingers
with the same gate, bulk, length and model whose drain and source join the same two nets are
one transistor: their widths and junction areas and perimeters add, and ng counts them, which
is how the kit's model takes a multi-finger device. Capacitors and resistors are kept as they
are.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    if match[2] == "meg":
        return float(match[1]) * 1e6
    return float(match[1]) * SCALE[match[2]]


def parse_device(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], params


def merge(text):
    """The netlist with every set of parallel fingers written as one device."""
    out, groups, order = [], {}, []
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0][0] in "xX":
            out.append(line)
            continue
        name, nets, model, params = parse_device(line)
        if not MOS.match(model):
            out.append(line)
            continue
        if len(nets) != 4:
            raise NetlistError(f"{name}: a transistor needs four nets, found {len(nets)}")
        if int(float(params.get("ng", "1"))) != 1:
            raise NetlistError(f"{name}: already has ng={params['ng']}")
        drain, gate, source, bulk = nets
        flipped = drain > source
        key = (min(drain, source), max(drain, source), gate, bulk, model.lower(), params["l"].lower(),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l",))))
        values = {k: number(params[k]) for k in SUMMED if k in params}
        if "w" not in values:
            raise NetlistError(f"{name}: no w")
        if flipped:
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        for k in SUMMED:
            group[k] += values.get(k, 0.0)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            low, high, gate, bulk, model, length, others = item
            extra = " ".join(f"{k}={v}" for k, v in others)
            sizes = " ".join(f"{k}={group[k]:.6g}" for k in SUMMED)
            lines.append(f"{group['name']} {low} {gate} {high} {bulk} {model} {sizes} l={length} "
                         f"ng={group['fingers']} {extra}".rstrip())
        else:
            lines.append(item)
    return "\n".join(lines), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text, devices = merge(Path(args.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("* transistor fingers merged by flerm/merge_fingers.py\n" + text)
    print(f"{devices} transistors written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
