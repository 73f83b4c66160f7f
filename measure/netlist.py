"""Flattens a SPICE deck far enough to list every MOS device with the nets on its terminals."""

import dataclasses
import os
import re
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
GROUND = {"0", "gnd", "gnd!"}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str        # flattened, such as xdut.xcts.xm1
    model: str
    terminals: dict  # d, g, s, b: flattened net names, ground as 0


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = dataclasses.field(default_factory=list)


def _logical_lines(path, seen=()):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    text = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", text)
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$(?=\s|$)|;).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        include = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            name = os.path.expandvars(include[1])
            other = Path(name) if Path(name).is_absolute() else path.parent / name
            # A save list is generated from this very deck, so it is not read back.
            if other.suffix != ".save" and other.resolve() not in seen:
                yield from _logical_lines(other, (*seen, path.resolve()))
        else:
            yield line.lower()


def read(path, cells=()):
    """(top-level lines, {name: Subcircuit}) of a deck, the files it includes and any cell netlists given. Model
    libraries (.lib) are not read."""
    top, parts, inside = [], {}, []
    lines = [line for source in (path, *cells) for line in _logical_lines(source)]
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: a .subckt line has no name")
            inside.append(Subcircuit(words[1], [word for word in words[2:] if "=" not in word and word != "params:"]))
        elif words[0] == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends with no .subckt")
            part = inside.pop()
            parts.setdefault(part.name, part)
        elif inside:
            inside[-1].lines.append(words)
        else:
            top.append(words)
    if inside:
        raise NetlistError(f"{path}: .subckt {inside[-1].name} has no .ends")
    return top, parts


def _instance(words):
    """(nodes, subcircuit name) of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise NetlistError(f"the instance {words[0]} names no nodes and subcircuit")
    return plain[:-1], plain[-1]


def devices(path, cells=()):
    """Every MOS device under the deck's top level, flattened."""
    top, parts = read(path, cells)
    found = []

    def walk(lines, prefix, nets):
        for words in lines:
            if words[0][0] != "x":
                continue
            nodes, kind = _instance(words)
            mapped = [net_name(node, prefix, nets) for node in nodes]
            name = prefix + words[0]
            if MOS.match(kind):
                if len(mapped) != 4:
                    raise NetlistError(f"{name}: a MOS needs four nodes, not {len(mapped)}")
                found.append(Device(name, kind, dict(zip("dgsb", mapped))))
            elif kind in parts:
                part = parts[kind]
                if len(part.ports) != len(mapped):
                    raise NetlistError(f"{name}: {len(mapped)} nodes for the {len(part.ports)} ports of {kind}")
                walk(part.lines, name + ".", dict(zip(part.ports, mapped)))

    walk(top, "", {})
    if not found:
        raise NetlistError(f"{path}: no MOS device under the top level")
    return found


def net_name(node, prefix, nets):
    if node in GROUND:
        return "0"
    return nets.get(node, prefix + node)


def under(found, prefixes):
    """The devices inside any of the instances named by prefixes (flattened names, such as xdut.xclkgen)."""
    chosen = [device for device in found if any(device.name.startswith(prefix + ".") for prefix in prefixes)]
    if not chosen:
        raise NetlistError(f"no MOS device under {', '.join(prefixes)}")
    return chosen


def save_list(found):
    """The nets to save for a stress check, ground left out."""
    return sorted({net for device in found for net in device.terminals.values() if net != "0"})


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Write the .save cards that a stress check of the deck needs.")
    parser.add_argument("deck")
    parser.add_argument("--extra", nargs="*", default=[], help="more nets to save")
    parser.add_argument("--cells", nargs="*", default=[], help="netlists of the leaf cells that the deck leaves out")
    parser.add_argument("--under", nargs="*", default=[], help="check only the devices inside these instances")
    args = parser.parse_args()
    found = devices(args.deck, args.cells)
    if args.under:
        found = under(found, [prefix.lower() for prefix in args.under])
    nets = sorted(set(save_list(found)) | {net.lower() for net in args.extra})
    print("* Generated by python3 -m measure.netlist from " + args.deck + "; do not edit.")
    for start in range(0, len(nets), 8):
        print(".save " + " ".join(f"v({net})" for net in nets[start:start + 8]))


if __name__ == "__main__":
    main()
