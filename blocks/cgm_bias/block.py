from dataclasses import dataclass

FOLDER = "blocks/cgm_bias"
RESISTOR_DESIGN = "designs/carts_rzt.toml"
RESISTOR_NETLIST = "cells/carts_rzt.spice"


@dataclass(frozen=True, slots=True)
class Segment:
    units: int
    parallel: bool
    switch_um: float


@dataclass(frozen=True, slots=True)
class Trim:
    fixed_units: int
    segments: tuple


@dataclass(frozen=True, slots=True)
class Block:
    name: str
    ratio: int
    trim: Trim | None = None
    units: int = 20

    @property
    def ports(self):
        bits = [f"T{index}" for index in range(len(self.trim.segments))] if self.trim else []
        return ["VDD", "VSS", "IN", "OUT"] + bits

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
        return (self.netlist,) if self.trim else (RESISTOR_NETLIST, self.netlist)

    @property
    def typical(self):
        return f"{FOLDER}/{self.name}.typical.inc"


PLAIN = Block("cgm_bias", ratio=8)

# The trim at 27 C removes most of the npn area mismatch, which is PTAT like Delta Vbe itself, so the trimmed
# block takes 5 npn13G2 instances in Q1 and Q3 where cgm_bias takes 20 (the datasheet's instance count study).
# Segments from VSS up, each of carts_rzt units in parallel or in series, 100 ohm times two to the bit, and each
# bypassed by an NMOS whose width halves as the segment doubles, so that every switch leaves the same share of its
# segment and the steps stay equal.
TRIMMED = Block("cgm_bias_trim", ratio=8, units=5, trim=Trim(fixed_units=9, segments=(
    Segment(8, True, 160.0), Segment(4, True, 80.0), Segment(2, True, 40.0),
    Segment(1, False, 20.0), Segment(2, False, 10.0), Segment(4, False, 5.0))))
