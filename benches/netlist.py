# SPICE hierarchy reading

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, master)])} of every subcircuit, keeping the first definition as ngspice does."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current[0]}")
                current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None and keyword[0] == "x":
                plain = [word.lower() for word in words if "=" not in word]
                if len(plain) < 3:
                    raise NetlistError(f"{path}: instance '{line[:60]}' has no nodes")
                current[2].append((plain[0], plain[1:-1], plain[-1]))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} is never closed")
    return found


def find_devices(subcircuits, top, path, nets, model, gate, channel):
    """ngspice paths of the instances of model, anywhere below top, whose gate is the net gate and whose drain and
    source are the two nets of channel; nets maps top's ports to the nets of the level above."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} is defined")
    ports, instances = subcircuits[top]
    if len(nets) != len(ports):
        raise NetlistError(f"{top} has {len(ports)} ports, not {len(nets)}")
    outer = dict(zip(ports, nets))
    found = []
    for name, nodes, master in instances:
        # With wire resistance, Magic names the pieces of a net NET__something; they are one net here.
        bases = [node.split("__")[0] if "__" in node.strip("_") else node for node in nodes]
        mapped = [outer.get(node, outer.get(base, f"{path}.{base}")) for node, base in zip(nodes, bases)]
        if master == model:
            if len(mapped) != 4:
                raise NetlistError(f"{path}.{name} of {model} has {len(mapped)} nodes, not 4")
            drain, node_gate, source, _ = mapped
            if node_gate == gate and {drain, source} == set(channel):
                found.append(f"{path}.{name}")
        elif master in subcircuits:
            found += find_devices(subcircuits, master, f"{path}.{name}", mapped, model, gate, channel)
    return found
