# ==============================================================================
# netlist.py  SPICE hierarchy walk for device and node names
# ==============================================================================

import re
from dataclasses import dataclass, field

NMOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFET_MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
GROUND = ("0", "gnd")
MAX_DEPTH = 20

# nodes of the elements other than subcircuit calls, by first letter
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
                 "q": 3, "j": 3, "z": 3, "m": 4, "e": 4, "g": 4, "s": 4, "t": 4}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str


@dataclass
class Circuit:
    name: str
    ports: tuple = ()
    instances: list = field(default_factory=list)
    nets: set = field(default_factory=set)


@dataclass(frozen=True)
class Leaf:
    """A device below the top level: its ngspice path, its parent's name and its nodes as ngspice names."""
    path: str
    parent: str
    instance: str
    model: str
    nodes: tuple


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, in lower case, with 'a = b' closed up."""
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
    return [_tidy(line.lower()) for line in lines]


def _tidy(line):
    line = re.sub(r"\{[^{}]*\}", lambda match: match[0].replace(" ", ""), line)
    return re.sub(r"\s*=\s*", "=", line)


def netlist_lines(text):
    """Logical lines outside .control sections."""
    kept, control = [], False
    for line in logical_lines(text):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif not control:
            kept.append(line)
    return kept


def _plain(words):
    plain = [word for word in words if "=" not in word]
    if "params:" in plain:
        plain = plain[:plain.index("params:")]
    return plain


def _number(word):
    return bool(re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", word))


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def circuits(text):
    """{name: Circuit} with '' holding the top level. A repeated subcircuit keeps its first definition, as ngspice does."""
    found = {"": Circuit("")}
    stack, skipping = [found[""]], 0
    for line in netlist_lines(text):
        words = line.split()
        first = words[0]
        if first == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            if skipping or words[1] in found:
                skipping += 1
                continue
            circuit = Circuit(words[1], tuple(_plain(words[2:])))
            circuit.nets.update(circuit.ports)
            found[words[1]] = circuit
            stack.append(circuit)
        elif first == ".ends":
            if skipping:
                skipping -= 1
            elif len(stack) == 1:
                raise NetlistError(f".ends without .subckt: {line!r}")
            else:
                stack.pop()
        elif skipping or first.startswith("."):
            continue
        elif first[0] == "x":
            plain = _plain(words[1:])
            if not plain:
                raise NetlistError(f"instance without a model: {line!r}")
            stack[-1].instances.append(Instance(first, tuple(plain[:-1]), plain[-1]))
            stack[-1].nets.update(plain[:-1])
        elif first[0] in ELEMENT_NODES:
            plain = _plain(words[1:])
            count = ELEMENT_NODES[first[0]]
            if len(plain) < count:
                raise NetlistError(f"element with too few nodes: {line!r}")
            stack[-1].nets.update(plain[:count])
            # a kit device written as an element keeps its model, so that a search can see it
            if first[0] in "rcm" and len(plain) > count and not _number(plain[count]):
                stack[-1].instances.append(Instance(first, tuple(plain[:count]), plain[count]))
    if len(stack) != 1 or skipping:
        raise NetlistError(f"subcircuit {stack[-1].name} is never closed")
    return found


def parse(text):
    """{subcircuit: [(instance, model)]} with '' holding the top level."""
    return {name: [(one.name, one.model) for one in circuit.instances] for name, circuit in circuits(text).items()}


# ------------------------------------------------------------------------------
# Hierarchy walk
# ------------------------------------------------------------------------------

class Hierarchy:
    """The instances reached from the top level of a netlist, with every net under its ngspice name.

    top_lines are instance lines of a bench's own top level; those already in the text count once.
    """

    def __init__(self, text, top_lines=()):
        self.circuits = circuits(text)
        top = self.circuits[""]
        extra = circuits("\n".join(top_lines))
        if len(extra) > 1:
            raise NetlistError("top_lines hold a subcircuit definition")
        known = {one.name: one for one in top.instances}
        for one in extra[""].instances:
            if one.name in known and known[one.name] != one:
                raise NetlistError(f"{one.name} is at the top level twice, with other nodes or model")
            if one.name not in known:
                top.instances.append(one)
                known[one.name] = one
        top.nets |= extra[""].nets
        self.globals = {word for line in netlist_lines(text) if line.startswith(".global") for word in line.split()[1:]}

    def name(self, prefix, bindings, net):
        """ngspice name of a net seen inside the instance at prefix; None for ground."""
        if net in GROUND:
            return None
        if net in bindings:
            return bindings[net]
        if net in self.globals or not prefix:
            return net
        return f"{prefix}.{net}"

    def levels(self):
        """(prefix, circuit, bindings) of the top level and every subcircuit instance below it."""
        found = []

        def visit(circuit, prefix, bindings, depth):
            if depth > MAX_DEPTH:
                raise NetlistError(f"hierarchy deeper than {MAX_DEPTH} at {prefix}")
            found.append((prefix, circuit, bindings))
            for one in circuit.instances:
                child = self.circuits.get(one.model)
                if child is None:
                    continue
                if len(one.nodes) != len(child.ports):
                    raise NetlistError(f"{prefix + '.' if prefix else ''}{one.name} gives {len(one.nodes)} nodes to"
                                       f" {one.model}, which has {len(child.ports)} ports")
                path = f"{prefix}.{one.name}" if prefix else one.name
                inner = {port: self.name(prefix, bindings, node) for port, node in zip(child.ports, one.nodes)}
                visit(child, path, inner, depth + 1)

        visit(self.circuits[""], "", {}, 0)
        return found

    def leaves(self):
        """Every instance of a model that is no subcircuit of the text."""
        found = []
        for prefix, circuit, bindings in self.levels():
            for one in circuit.instances:
                if one.model in self.circuits:
                    continue
                path = f"{prefix}.{one.name}" if prefix else one.name
                nodes = tuple(self.name(prefix, bindings, node) for node in one.nodes)
                found.append(Leaf(path, circuit.name, one.name, one.model, nodes))
        return found

    def node(self, path):
        """ngspice name of a net given by its schematic path (xdut.xcore.xptat.sr), or None if the netlist has none.

        Below an instance that the netlist has flattened, the rest of the path is looked up as one net joined by
        underscores, as the extraction names it (xdut.xcore.xptat_sr).
        """
        words = path.lower().split(".")
        prefix, circuit, bindings = "", self.circuits[""], {}
        for index, word in enumerate(words[:-1]):
            one = next((one for one in circuit.instances if one.name == word), None)
            child = self.circuits.get(one.model) if one else None
            if child is None:
                net = "_".join(words[index:])
                return self.name(prefix, bindings, net) if net in circuit.nets else None
            bindings = {port: self.name(prefix, bindings, node) for port, node in zip(child.ports, one.nodes)}
            prefix = f"{prefix}.{word}" if prefix else word
            circuit = child
        return self.name(prefix, bindings, words[-1]) if words[-1] in circuit.nets else None


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def devices(text, models=NMOS_MODELS):
    """(ngspice name, parent subcircuit, instance) of every subcircuit call of the given kit models."""
    return [(f"m.{leaf.path}.m{leaf.model}", leaf.parent, leaf.instance)
            for leaf in Hierarchy(text).leaves() if leaf.model in models and leaf.instance.startswith("x")]


def device_paths(text, models=NMOS_MODELS):
    """ngspice names (m.x1.x2.mMODEL) of every instance of the given kit models below the top level."""
    return [path for path, _, _ in devices(text, models)]


def device_count(text, models=NMOS_MODELS):
    """Instances of the given models counted line by line, each line times the copies of its subcircuit.

    This count reads every element line that names a model, so that a device which the walk cannot reach as
    a subcircuit call (an M line, a model it misread) shows as a difference.
    """
    models = {model.lower() for model in models}
    lines, stack, seen, skipping = {"": 0}, [""], set(), 0
    for line in netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if skipping or words[1] in seen:
                skipping += 1
            else:
                seen.add(words[1])
                stack.append(words[1])
                lines[words[1]] = 0
        elif words[0] == ".ends":
            if skipping:
                skipping -= 1
            else:
                stack.pop()
        elif not skipping and words[0][0] != "." and models & set(words[1:]):
            lines[stack[-1]] += 1
    copies = {}
    for _, circuit, _ in Hierarchy(text).levels():
        copies[circuit.name] = copies.get(circuit.name, 0) + 1
    return sum(count * copies.get(name, 0) for name, count in lines.items())
