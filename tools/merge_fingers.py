"""Magic's extraction of a drawn cell with each transistor's fingers merged back into one device.

Magic writes every finger, and every dummy, as a transistor of its own, which made the whole-filter
transients with ota_fc extracted about 1.7 times as costly. Fingers with the same model, gate,
bulk, length and the same pair of source and drain nets become one device with their widths added
and nf set to their count, as the schematic draws them; each net keeps the junction area and
perimeter of every finger that touches it, and the first finger read names the drain. A device whose four terminals are one net (a dummy
tied off) carries no current and loads no node, so it is left out. Capacitors and all other lines
pass unchanged.

    python3 tools/merge_fingers.py build/extracted/ota_fc.spice build/extracted/ota_fc_merged.spice
"""

import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line starts the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, drain, gate, source, bulk, model, {param: float}) of an X line of a transistor."""
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise NetlistError(f"not a four-terminal device: {line!r}")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"a parameter without a value: {line!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"a parameter that is not a number: {line!r}") from None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key}: {line!r}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The merged netlist, and the numbers of devices read, written and left out."""
    out, groups, order = [], {}, []
    read = dropped = 0
    for line in logical_lines(text):
        if not line.upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_device(line)
        read += 1
        if drain == gate == source == bulk:
            dropped += 1
            continue
        first, second = sorted((drain, source))
        key = (model, gate, bulk, params["l"], first, second)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": [], "area": {first: 0.0, second: 0.0}, "perim": {first: 0.0, second: 0.0}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"].append(params["w"])
        group["area"][drain] += params.get("ad", 0.0)
        group["perim"][drain] += params.get("pd", 0.0)
        group["area"][source] += params.get("as", 0.0)
        group["perim"][source] += params.get("ps", 0.0)
    for key in order:
        widths = groups[key]["w"]
        if max(widths) - min(widths) > 1e-6 * max(widths):
            raise NetlistError(f"fingers of unequal width on {key}: {widths}")
    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, gate, bulk, length = entry[:4]
        group = groups[entry]
        drain, source, a, p = group["drain"], group["source"], group["area"], group["perim"]
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={sum(group['w']):.6g} l={length:.6g} "
                     f"nf={len(group['w'])} ad={a[drain]:.6g} pd={p[drain]:.6g} as={a[source]:.6g} ps={p[source]:.6g}")
    return "\n".join(lines) + "\n", read, len(order), dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("merge_fingers: usage: merge_fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        text, read, written, dropped = merge(Path(argv[0]).read_text())
        if not read:
            raise NetlistError(f"{argv[0]}: no transistor")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(f"* {Path(argv[0]).name} with its fingers merged, written by tools/merge_fingers.py\n" + text)
    print(f"merge_fingers: {read} transistors read, {written} written, {dropped} tied-off dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
