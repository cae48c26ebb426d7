"""The one device record that the sizers, the views and the layout share."""
from dataclasses import dataclass, field

# Terminal words in the kit's terminal order, by model. A model not listed here, such as one of our own
# subcircuits, names its terminals after the ports of its .subckt line.
TERMINALS = {
    "sg13_hv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_hv_pmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "npn13g2": ("collector", "base", "emitter", "substrate"),
    "rppd": ("plus", "minus", "bulk"),
    "rhigh": ("plus", "minus", "bulk"),
    "rsil": ("plus", "minus", "bulk"),
}
DIGITS = 6    # um are kept to the picometre, so that a size written in um reads back as written


@dataclass(frozen=True)
class Device:
    """One element: its name, its model or subcircuit, its nets by terminal word and its parameters in SI units.

    MOS widths follow the kit: the parameter `w` is the total width over `ng` fingers."""
    name: str
    model: str
    nets: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)

    def net(self, terminal):
        return self.nets[terminal]

    @property
    def drain(self):
        return self.nets["drain"]

    @property
    def gate(self):
        return self.nets["gate"]

    @property
    def source(self):
        return self.nets["source"]

    @property
    def bulk(self):
        return self.nets["bulk"]

    @property
    def fingers(self):
        return int(self.parameters.get("ng", 1))

    @property
    def width_um(self):
        """Width of one finger."""
        return round(self.parameters["w"] * 1e6 / self.fingers, DIGITS)

    @property
    def length_um(self):
        return round(self.parameters["l"] * 1e6, DIGITS)

    @property
    def width_total(self):
        """Total width in metres."""
        return self.width_um * 1e-6 * self.fingers

    @property
    def polarity(self):
        return "p" if self.model.lower().endswith("pmos") else "n"


def mos(name, model, drain, gate, source, bulk, width_um, length_um, fingers=1):
    """A MOS device from whole words, with the finger width and length in um."""
    return Device(name, model, {"drain": drain, "gate": gate, "source": source, "bulk": bulk},
                  {"w": width_um * fingers * 1e-6, "l": length_um * 1e-6, "ng": fingers})
