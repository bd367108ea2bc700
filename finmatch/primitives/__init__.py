from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str
    device: object          # finmatch.device.Device
    nets: dict              # terminal -> net: d g s b, c0 c1 or r0 r1 b
    group: str              # "A", "B", "R", "O", "dummy" or "witness"
    x: int
    y: int
    orientation: str


@dataclass
class Primitive:
    """What a primitive drew: its pins in order, its devices, and its matched groups by net for the rule file."""

    cell: object            # finmatch.geometry.Cell
    pins: list
    instances: list = field(default_factory=list)
    groups: list = field(default_factory=list)      # finmatch.rulefile.Group, matched
    guarded: list = field(default_factory=list)     # finmatch.rulefile.Group, ring only

    @property
    def dummies(self):
        return [i for i in self.instances if i.group == "dummy"]

    def group(self, name):
        return [i for i in self.instances if i.group == name]
