#!/usr/bin/env python3
"""Merges the parallel MOS fingers of an extracted netlist into one device each: merge_fingers.py IN OUT."""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with every group of MOS fingers on the same four nets, length and finger width as one device."""
    out, groups, order = [], {}, []
    subcircuits = 0
    for number, line in enumerate(joined_lines(text), 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuits += 1
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            out.append(line)
            continue
        where = f"line {number}"
        drain, gate, source, bulk, model = fields[1:6]
        params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise MergeError(f"{where}: {field!r} is not a parameter")
            key, text_value = field.split("=", 1)
            params[key.lower()] = text_value
        for key in SUMMED + ("l",):
            if key not in params:
                raise MergeError(f"{where}: no {key}")
        fingers = int(value(params.get("ng", "1"), where))
        width = value(params["w"], where) / fingers
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, value(params["l"], where), round(width * 1e9))
        if key not in groups:
            groups[key] = {"fingers": 0, **{name: 0.0 for name in SUMMED}, "extra": {}, "at": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["fingers"] += fingers
        for name in SUMMED:
            group[name] += value(params[name], where)
        group["extra"].update({k: v for k, v in params.items() if k not in SUMMED + ("l", "ng", "m")})
        if value(params.get("m", "1"), where) != 1:
            raise MergeError(f"{where}: m other than 1")
    if subcircuits != 1:
        raise MergeError(f"{subcircuits} subcircuits, expected one")
    if not groups:
        raise MergeError("no MOS device")
    for index, key in enumerate(order):
        model, gate, bulk, (first, second), length, _ = key
        group = groups[key]
        extra = " ".join(f"{k}={v}" for k, v in sorted(group["extra"].items()))
        out[group["at"]] = (f"XM{index} {first} {gate} {second} {bulk} {model} w={group['w']:.6g} l={length:.6g}"
                            f" ng={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g}"
                            f" pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}").rstrip()
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN OUT")
    try:
        with open(argv[1]) as source:
            text = source.read()
        merged = merge(text)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write(f"* fingers merged by layout/merge_fingers.py from {argv[1]}\n" + merged)


if __name__ == "__main__":
    main(sys.argv)
