"""Merges the parallel fingers of an extracted netlist into one instance each, with m.

Magic extracts a transistor of nine fingers as nine instances, and ngspice evaluates the model
nine times. Fingers that share every net, the model, W and L (a source and drain swapped between
neighbouring fingers included) become one instance with m = the number of fingers. Each junction's
area and perimeter is the sum over the fingers of what touches that net, divided by m, so that
ngspice's m scaling gives back the drawn totals. MIM units in parallel merge the same way.
Capacitors and every other line pass unchanged.

    python3 layout/merge.py IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAP = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
PARAM = re.compile(r"^(\w+)=(\S+)$")


class NetlistError(ValueError):
    pass


def _joined(text):
    """Lines with '+' continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _params(words, line):
    params = {}
    for word in words:
        found = PARAM.match(word)
        if not found:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        params[found.group(1).lower()] = found.group(2)
    return params


def _number(params, key, line):
    try:
        return float(params.get(key, "0"))
    except ValueError:
        raise NetlistError(f"{key} is not a number in {line!r}") from None


def merge(text):
    """Returns the netlist with parallel fingers merged, and the counts before and after."""
    out = []
    groups = {}
    before = 0
    for line in _joined(text):
        words = line.split()
        if not words or not words[0][:1].upper() == "X":
            out.append(line)
            continue
        model_at = next((i for i, w in enumerate(words) if MOS.match(w) or CAP.match(w)), None)
        if model_at is None:
            out.append(line)
            continue
        before += 1
        model = words[model_at]
        nets = words[1:model_at]
        params = _params(words[model_at + 1:], line)
        multiplier = _number(params, "m", line) or 1.0
        if MOS.match(model):
            if len(nets) != 4:
                raise NetlistError(f"a transistor needs four nets: {line!r}")
            drain, gate, source, body = nets
            key = (model, tuple(sorted((drain, source))), gate, body, params.get("w"), params.get("l"))
            if key not in groups:
                groups[key] = {"nets": nets, "m": 0.0, "area": {}, "perimeter": {}}
                out.append(key)
            group = groups[key]
            group["m"] += multiplier
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + multiplier * _number(params, area, line)
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + multiplier * _number(params, perimeter, line)
        else:
            if len(nets) != 2:
                raise NetlistError(f"a capacitor needs two nets: {line!r}")
            # a MIM's top plate comes first, so the order of its nets is kept
            key = (model, tuple(nets), params.get("w"), params.get("l"))
            if key not in groups:
                groups[key] = {"nets": nets, "m": 0.0}
                out.append(key)
            groups[key]["m"] += multiplier

    lines = []
    counter = 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        counter += 1
        model = item[0]
        m = group["m"]
        count = round(m)
        if MOS.match(model):
            drain, gate, source, body = group["nets"]
            w, l = item[4], item[5]
            if drain == source:
                # both sides on one net: the areas are that net's, shared between the two sides
                ad = as_ = group["area"][drain] / (2 * m)
                pd = ps = group["perimeter"][drain] / (2 * m)
            else:
                ad, as_ = group["area"][drain] / m, group["area"][source] / m
                pd, ps = group["perimeter"][drain] / m, group["perimeter"][source] / m
            lines.append(f"XM{counter} {drain} {gate} {source} {body} {model} "
                         f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={w} l={l} m={count:g}")
        else:
            top, bottom = group["nets"]
            lines.append(f"XC{counter} {top} {bottom} {model} w={item[2]} l={item[3]} m={count:g}")
    return "\n".join(lines) + "\n", before, counter


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{source}: no .subckt in the netlist")
    try:
        merged, before, after = merge(text)
    except NetlistError as problem:
        sys.exit(f"{source}: {problem}")
    target.write_text(f"* {target.name}: generated by layout/merge.py from {source.name}, "
                      f"{before} device instances merged into {after}\n" + merged)
    print(f"merge.py: {source.name}, {before} device instances into {after}")


if __name__ == "__main__":
    main(sys.argv)
