"""MOS devices of a SPICE hierarchy with their terminal nets as ngspice names them."""

import dataclasses
import re

from titlna.measure import MeasurementError

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple  # (instance name, nodes, model)


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: dict  # terminal letter -> flat net name, "0" for ground


def _lines(text):
    """Logical lines in lower case, comments dropped, continuations joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    # keep "w = 1u" and "{a + b}" as one token each
    tidy = []
    for line in lines:
        line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line)
        tidy.append(re.sub(r"\s*=\s*", "=", line))
    return tidy


def _nodes_and_model(line, tokens):
    if "params:" in tokens:
        tokens = tokens[:tokens.index("params:")]
    words = [token for token in tokens if "=" not in token]
    if len(words) < 2:
        raise MeasurementError(f"instance needs nodes and a subcircuit: {line}")
    return words[:-1], words[-1]


def parse(text, title=False):
    """Subcircuit definitions and the top-level X instances of a netlist text.

    Returns ({name: Subckt}, [(instance, nodes, model)]). Lines inside a
    .control block and dot cards other than .subckt and .ends are skipped.
    With ``title`` the first line is a deck's title and is skipped too.
    """
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    subckts, top_level, stack, in_control = {}, [], [], False
    for line in _lines(text):
        tokens = line.split()
        card = tokens[0]
        if card == ".control":
            in_control = True
        elif card == ".endc":
            in_control = False
        elif in_control:
            continue
        elif card == ".subckt":
            if len(tokens) < 2:
                raise MeasurementError(f"subcircuit with no name: {line}")
            ports = [token for token in tokens[2:] if "=" not in token]
            if "params:" in ports:
                ports = ports[:ports.index("params:")]
            stack.append((tokens[1], tuple(ports), []))
        elif card == ".ends":
            if not stack:
                raise MeasurementError(f".ends with no open subcircuit: {line}")
            name, ports, instances = stack.pop()
            if len(tokens) > 1 and tokens[1] != name:
                raise MeasurementError(f".ends {tokens[1]} closes subcircuit {name}")
            if name in subckts and subckts[name] != Subckt(name, ports, tuple(instances)):
                raise MeasurementError(f"subcircuit {name} is defined twice, differently")
            subckts[name] = Subckt(name, ports, tuple(instances))
        elif card.startswith("."):
            continue
        elif card[0] in "mn":
            # a MOS outside an X instance would go unchecked
            raise MeasurementError(f"device {card} is not an X instance, cannot name its terminals: {line}")
        elif card[0] == "x":
            nodes, model = _nodes_and_model(line, tokens[1:])
            (stack[-1][2] if stack else top_level).append((card, tuple(nodes), model))
    if stack:
        raise MeasurementError(f"subcircuit {stack[-1][0]} has no .ends")
    return subckts, top_level


def merge(*parsed):
    """Join the subcircuits of several parsed texts; a name defined twice must match."""
    subckts = {}
    for definitions, _ in parsed:
        for name, subckt in definitions.items():
            if name in subckts and subckts[name] != subckt:
                raise MeasurementError(f"subcircuit {name} is defined twice, differently")
            subckts[name] = subckt
    return subckts


def mos_devices(subckts, instance, nodes, model, global_nets=()):
    """Every MOS under a top-level instance, with ngspice's flat name of each terminal net."""
    found = []

    def flat(net, path, ports):
        if net in GROUND:
            return "0"
        if net in ports:
            return ports[net]
        if net in global_nets:
            return net
        return f"{path}.{net}"

    def walk(path, model, nets, depth):
        if MOS_MODEL.fullmatch(model):
            if len(nets) != 4:
                raise MeasurementError(f"MOS {path} has {len(nets)} terminals, not 4")
            found.append(Device(path, model, dict(zip(TERMINALS, nets))))
            return
        if model not in subckts:
            return  # a kit primitive such as cap_cmim or rhigh
        if depth > 50:
            raise MeasurementError(f"subcircuit nesting too deep at {path}")
        subckt = subckts[model]
        if len(nets) != len(subckt.ports):
            raise MeasurementError(f"{path} has {len(nets)} nodes, subcircuit {model} has {len(subckt.ports)} ports")
        ports = dict(zip(subckt.ports, nets))
        for name, inner, inner_model in subckt.instances:
            walk(f"{path}.{name}", inner_model, [flat(net, path, ports) for net in inner], depth + 1)

    top_nets = ["0" if net in GROUND else net for net in nodes]
    walk(instance, model, top_nets, 0)
    return found


def devices_under(netlists, deck, instance):
    """MOS devices under ``instance``, an X instance at the top of the deck.

    The subcircuits may be defined in the deck or in any of the netlist texts.
    """
    texts = [*netlists, deck]
    parsed = [*(parse(text) for text in netlists), parse(deck, title=True)]
    subckts = merge(*parsed)
    matches = [entry for _, top in parsed for entry in top if entry[0] == instance.lower()]
    if len(matches) != 1:
        raise MeasurementError(f"{len(matches)} top-level instances named {instance}, need exactly 1")
    _, nodes, model = matches[0]
    if model not in subckts:
        raise MeasurementError(f"instance {instance} is of subcircuit {model}, which no netlist defines")

    global_nets = set()
    for text in texts:
        for line in _lines(text):
            if line.startswith(".global"):
                global_nets |= set(line.split()[1:])

    devices = mos_devices(subckts, instance.lower(), nodes, model, global_nets)
    if not devices:
        raise MeasurementError(f"no MOS device under {instance}")
    return devices
