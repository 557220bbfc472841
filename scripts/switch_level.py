import re
from pathlib import Path

KINDS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}
RAILS = {"VDD": 1, "VSS": 0}


class SwitchError(RuntimeError):
    pass


def _strip(line):
    return re.split(r"\s;|\s\$|^;|^\$", line, maxsplit=1)[0].strip()


def parse(text, name):
    """Ports and transistors (drain, gate, source, conducting gate level) of subcircuit NAME."""
    ports = None
    devices = []
    for raw in text.splitlines():
        line = _strip(raw)
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if head.startswith("x"):
            model = next((word for word in words[1:] if word in KINDS), None)
            if model is None or words.index(model) != 5:
                raise SwitchError(f"not a four-terminal kit transistor: {raw.strip()}")
            drain, gate, source = words[1:4]
            devices.append((drain, gate, source, KINDS[model]))
        elif head.startswith((".", "c", "r")):
            continue
        else:
            raise SwitchError(f"unknown line in {name}: {raw.strip()}")
    if ports is None:
        raise SwitchError(f"no subcircuit {name}")
    if not devices:
        raise SwitchError(f"subcircuit {name} holds no transistors")
    return ports, devices


class Circuit:
    """Nodes take 0 or 1. A node with no conducting path to a rail keeps its charge."""

    def __init__(self, path, name):
        self.ports, self.devices = parse(Path(path).read_text(), name)
        nodes = {node for drain, gate, source, _ in self.devices for node in (drain, gate, source)}
        nodes.update(self.ports)
        self.level = {node: 0 for node in nodes}
        self.level.update(RAILS)
        self.driven = dict(RAILS)
        self.pinned = set()

    def drive(self, **levels):
        for node, value in levels.items():
            if node not in self.level:
                raise SwitchError(f"no node {node}")
            self.driven[node] = int(value)
            self.level[node] = int(value)

    def hold(self, **levels):
        """Set charge on undriven nodes, as .ic does.

        The next settle first solves with these nodes held, then lets them go.
        """
        for node, value in levels.items():
            if node not in self.level or node in self.driven:
                raise SwitchError(f"cannot set charge on {node}")
            self.level[node] = int(value)
            self.pinned.add(node)

    def settle(self, limit=64):
        if self.pinned:
            self._settle(limit)
            self.pinned = set()
        self._settle(limit)

    def _settle(self, limit):
        for _ in range(limit):
            parent = {node: node for node in self.level}

            def root(node):
                while parent[node] != node:
                    parent[node] = parent[parent[node]]
                    node = parent[node]
                return node

            for drain, gate, source, on_level in self.devices:
                if self.level[gate] == on_level and not {drain, source} & self.pinned:
                    parent[root(drain)] = root(source)
            groups = {}
            for node in self.level:
                groups.setdefault(root(node), []).append(node)
            changed = False
            for members in groups.values():
                rails = {self.driven[node] for node in members if node in self.driven}
                if len(rails) > 1:
                    raise SwitchError("fight between driven nodes: " + " ".join(sorted(members)))
                if not rails:
                    continue
                value = rails.pop()
                for node in members:
                    if self.level[node] != value:
                        self.level[node] = value
                        changed = True
            if not changed:
                return
        raise SwitchError(f"no settled state after {limit} passes")

    def __getitem__(self, node):
        return self.level[node]
