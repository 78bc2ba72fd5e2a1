# ==============================================================================
# netlist.py  --  subcircuits and devices of a SPICE netlist
# ==============================================================================
import re
from dataclasses import dataclass

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    master: str
    width_um: float = 0.0


def _cards(text):
    """Lines with continuations joined, comments and control blocks dropped."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def _width_um(words):
    """Total gate width of an instance line in um: w times m, 0 without a w."""
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "w" not in values:
        return 0.0
    match = re.fullmatch(r"([0-9.e+-]+)(meg|[munp]?)", values["w"])
    if not match or match.group(2) == "meg":
        raise ValueError(f"unreadable w on {words[0]}: {values['w']}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)] * float(values.get("m", "1"))
    except ValueError:
        raise ValueError(f"unreadable w or m on {words[0]}") from None


def subcircuits(text):
    """{name: (ports, [Instance])} for every .subckt in the text; names in lower case."""
    found, current = {}, None
    for line in _cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = tuple(word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:")
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current and head[0] == "x":
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if len(positional) >= 2:
                found[current][1].append(Instance(head, tuple(positional[:-1]), positional[-1], _width_um(words)))
    return found


def mos_devices(text, top, prefix):
    """(OP-variable path, model, nodes, block, width in um) of every sg13_lv MOS below
    subcircuit top, placed at instance path prefix. Nodes (drain, gate, source, bulk)
    are named inside the device's own block."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, path, block):
        for instance in cells[name][1]:
            if instance.master in MOS_MODELS:
                devices.append((f"@n.{path}.{instance.name}.n{instance.master}", instance.master, instance.nodes, block,
                                instance.width_um))
            elif instance.master in cells:
                walk(instance.master, f"{path}.{instance.name}", instance.master if name == top.lower() else block)

    walk(top.lower(), prefix, top.lower())
    return devices
