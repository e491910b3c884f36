from dataclasses import dataclass

FOLDER = "blocks/cgm_bias"
RESISTOR_DESIGN = "designs/carts_rzt.toml"
RESISTOR_NETLIST = "cells/carts_rzt.spice"


@dataclass(frozen=True, slots=True)
class Block:
    name: str
    ratio: int

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def limits(self):
        return f"signoff/{self.name}.limits.toml"

    @property
    def netlist(self):
        return f"cells/{self.name}.spice"

    @property
    def netlists(self):
        return (RESISTOR_NETLIST, self.netlist)

    @property
    def typical(self):
        return f"{FOLDER}/{self.name}.typical.inc"


PLAIN = Block("cgm_bias", ratio=8)
