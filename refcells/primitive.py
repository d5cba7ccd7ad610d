"""What every primitive generator returns."""

from refcells import xschem


class Primitive:
    def __init__(self, name, layout, subckt, **info):
        if layout.name != name or subckt.name != name:
            raise ValueError(f"{name}: layout and subcircuit names differ")
        if layout.ports() != subckt.ports:
            raise ValueError(f"{name}: layout ports {layout.ports()} differ from "
                             f"subcircuit ports {subckt.ports}")
        self.name = name
        self.layout = layout
        self.subckt = subckt
        self.info = info

    def __getattr__(self, key):
        try:
            return self.__dict__["info"][key]
        except KeyError:
            raise AttributeError(key) from None

    def symbol(self):
        return xschem.symbol(self.name, self.subckt.ports)
