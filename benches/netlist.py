# ==============================================================================
# netlist.py  SPICE hierarchy walk for device paths
# ==============================================================================

import re

NMOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"(\s\$\s.*|;.*)$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """{subcircuit: [(instance, model)]} with '' holding the top level."""
    circuits = {"": []}
    stack = [""]
    control = False
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        if control:
            continue
        if first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            stack.append(words[1])
            circuits.setdefault(words[1], [])
        elif first == ".ends":
            if len(stack) == 1:
                raise NetlistError(f".ends without .subckt: {line!r}")
            stack.pop()
        elif first[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if "params:" in plain:
                plain = plain[:plain.index("params:")]
            if not plain:
                raise NetlistError(f"instance without a model: {line!r}")
            circuits[stack[-1]].append((first, plain[-1]))
    if len(stack) != 1:
        raise NetlistError(f"subcircuit {stack[-1]} is never closed")
    return circuits


def device_paths(text, models=NMOS_MODELS):
    """ngspice names (m.x1.x2.mMODEL) of every instance of the given kit models below the top level."""
    return [path for path, _, _ in devices(text, models)]


def sense_path(text, circuit, instance, models=NMOS_MODELS):
    """The one device named `instance` inside subcircuit `circuit`."""
    found = [path for path, parent, name in devices(text, models) if parent == circuit and name == instance]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} devices {instance} in {circuit}, expected one")
    return found[0]


def devices(text, models=NMOS_MODELS):
    """(ngspice name, parent subcircuit, instance) of every instance of the given kit models."""
    circuits = parse(text)
    found = []

    def walk(circuit, prefix, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy deeper than 20 at {prefix}")
        for instance, model in circuits[circuit]:
            path = f"{prefix}.{instance}" if prefix else instance
            if model in models:
                found.append((f"m.{path}.m{model}", circuit, instance))
            elif model in circuits:
                walk(model, path, depth + 1)

    walk("", "", 0)
    return found
