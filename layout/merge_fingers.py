#!/usr/bin/env python3
import sys
from pathlib import Path

MOSFETS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
AVERAGED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parameters(fields, number):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"line {number}: '{field}' is not a parameter")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: '{field}' is not a number")
    return values


def merge(lines):
    """The netlist with fingers that share gate, body, width, length and their pair of diffusion nets
    joined into one device of m fingers.

    Drain and source may be swapped between fingers, as they are across shared diffusion. The finger
    stays the device, because the kit's model bins stop at widths far below a whole driver, and its
    junction areas and perimeters are the mean over the fingers. Every other line is kept as it is."""
    out, devices = [], {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOSFETS:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model = fields[:6]
        values = parameters(fields[6:], number)
        if "w" not in values or "l" not in values:
            raise MergeError(f"line {number}: {name} has no w or l")
        count = values.pop("m", 1.0)
        key = (model, tuple(sorted((drain, source))), gate, body, values["w"], values["l"])
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, body), "values": values, "m": count}
            out.append(key)
        else:
            device = devices[key]
            for parameter in AVERAGED:
                total = device["values"].get(parameter, 0.0) * device["m"] + values.get(parameter, 0.0) * count
                device["values"][parameter] = total / (device["m"] + count)
            device["m"] += count
    text = []
    for item in out:
        if isinstance(item, tuple):
            device = devices[item]
            values = " ".join(f"{name}={value:.6g}" for name, value in device["values"].items())
            text.append(f"{device['name']} {' '.join(device['nets'])} {item[0]} {values} m={device['m']:g}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"merge_fingers: no netlist {source}", file=sys.stderr)
        return 1
    try:
        text = merge(source.read_text().splitlines())
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
