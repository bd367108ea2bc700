import os
from dataclasses import dataclass, field


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    number: int
    datatype: int
    pin: int = -1       # datatype of the pin purpose, -1 when the layer takes no pin
    label: int = -1     # datatype of a plain label, which Magic does not take as a port


@dataclass
class Kit:
    name: str
    grid: int                           # nm
    layers: dict                        # logical name -> Layer
    rules: dict                         # "layer.rule" -> nm
    devices: dict                       # kind -> model name
    generator: str                      # "magic" or "klayout"
    procedures: str = ""                # prefix of the generator's drawing procedures
    implants: dict = field(default_factory=dict)   # device kind -> implant layer
    files: dict = field(default_factory=dict)
    passives: dict = field(default_factory=dict)   # kind -> {width in nm, or 0 for any -> model name}
    models: list = field(default_factory=list)     # model files of a corner, relative to files["models"]
    resistor_tc: tuple = (0.0, 0.0, 0.0, 25)        # tc1 (/K), tc1 per ohm a square, tc2 (/K2), reference (C)
    resistor_sheets: dict = field(default_factory=dict)  # resistor corner -> sheet resistance (ohm a square)
    dropped_tc: tuple = ()                          # resistor kinds whose resistor_tc the simulator leaves out
    markers: dict = field(default_factory=dict)     # resistor kind -> implant marker layer
    trace: dict = field(default_factory=dict)       # layers by role for finmatch.rules

    def resistor_factor(self, temp, kind="res", res="nom"):
        """Length factor that gives a resistor of this kind its resistance at temp where the simulator
        leaves the temperature coefficients out, and 1 where the model applies them itself. The first
        coefficient follows the sheet resistance of the resistor corner res."""
        if kind not in self.dropped_tc:
            return 1.0
        try:
            sheet = self.resistor_sheets[res]
        except KeyError:
            raise KitError(f"kit {self.name} has no resistor corner '{res}'") from None
        base, per_sheet, tc2, reference = self.resistor_tc
        tc1 = base + per_sheet * sheet
        return 1 + tc1 * (temp - reference) + tc2 * (temp - reference) ** 2

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"kit {self.name} has no rule '{name}'") from None

    def model(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KeyError(f"kit {self.name} has no device kind '{kind}', known: {known}") from None

    def passive(self, kind, width=0):
        models = self.passives.get(kind)
        if models is None:
            raise KeyError(f"kit {self.name} has no passive kind '{kind}'")
        if width in models:
            return models[width]
        if 0 in models:
            return models[0]
        known = ", ".join(str(w) for w in sorted(models))
        raise KeyError(f"kit {self.name} has no {kind} {width} nm wide, known widths: {known}")

    @staticmethod
    def root():
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's files cannot be found")
        return root

    def path(self, key):
        return os.path.join(self.root(), self.files[key])
