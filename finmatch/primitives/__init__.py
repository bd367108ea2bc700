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


def renamed(primitive, nets):
    """The primitive with its nets renamed after `nets`: pins, labels, instance terminals and rule-file groups.

    Nets not in `nets` keep their names. Two pins may not become one net,
    because nothing in the layout joins them.
    """
    def new(net):
        return nets.get(net, net)

    pins = [new(pin) for pin in primitive.pins]
    if len(set(pins)) != len(pins):
        raise ValueError(f"renaming {', '.join(primitive.pins)} to {', '.join(pins)} joins two pins")
    cell = primitive.cell
    cell.pins = [(layer, new(text), rect) for layer, text, rect in cell.pins]
    for instance in primitive.instances:
        instance.nets = {terminal: new(net) for terminal, net in instance.nets.items()}
    for group in primitive.groups + primitive.guarded:
        group.members = [new(net) for net in group.members]
        group.rails = [new(net) for net in group.rails]
        group.only = {terminal: new(net) for terminal, net in group.only.items()}
    primitive.pins = pins
    return primitive
