"""SPICE subcircuits for LVS and simulation."""


class Subckt:
    def __init__(self, name, ports):
        if len(set(ports)) != len(ports):
            raise ValueError(f"subcircuit {name} repeats a port")
        self.name = name
        self.ports = list(ports)
        self.instances = []
        self.children = []

    def instance(self, name, nets, model, **params):
        if any(key.lower() == "m" for key in params):
            raise ValueError(f"{name}: repeat the instance instead of giving m")
        if any(existing[0] == name for existing in self.instances):
            raise ValueError(f"{name} is already in {self.name}")
        self.instances.append((name, list(nets), model, params))

    def add_child(self, child):
        if all(existing.name != child.name for existing in self.children):
            self.children.append(child)

    def text(self, seen=None):
        seen = set() if seen is None else seen
        lines = []
        for child in self.children:
            if child.name not in seen:
                lines.append(child.text(seen))
        seen.add(self.name)
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for name, nets, model, params in self.instances:
            words = [name] + nets + [model] + [f"{key}={value}" for key, value in params.items()]
            lines.append(" ".join(words))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
