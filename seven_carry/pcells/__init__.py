# ------------------------------------------------------------------------------
# pcells   the SEVEN_CARRY PCell library
# ------------------------------------------------------------------------------
"""klayout.db PCells: MOS finger set, series stack and transmission gate."""

import klayout.db as db

from . import devices

LIBRARY = "SEVEN_CARRY"


def draw(cell, shapes):
    layout = cell.layout()
    scale = 1 / layout.dbu
    for (layer, datatype), (x1, y1, x2, y2) in shapes.boxes:
        box = db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))
        cell.shapes(layout.layer(layer, datatype)).insert(box)


class _Device(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)

    def windows(self):
        return [part.strip() for part in self.contacts.split(",")] if self.contacts.strip() else []

    def optional(self, value):
        return None if value < 0 else value

    def produce_impl(self):
        draw(self.cell, self.shapes())


class Mos(_Device):
    """Plain finger set, every diffusion column contacted."""

    def __init__(self):
        super().__init__()
        self.param("polarity", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.64)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeString, "Contact windows, low:high per column, comma separated", default="")
        self.param("poly_below", self.TypeDouble, "Poly below the activ (um), negative for Gat_c", default=-1)
        self.param("poly_above", self.TypeDouble, "Poly above the activ (um), negative for Gat_c", default=-1)

    def display_text_impl(self):
        return f"MOS {self.polarity} W={self.w:g} L={self.l:g} nf={self.fingers}"

    def shapes(self):
        return devices.mos(self.polarity, self.w, self.l, self.fingers, self.windows(),
                           self.optional(self.poly_below), self.optional(self.poly_above))


class Stack(_Device):
    """Series stack with no inner contacts."""

    def __init__(self):
        super().__init__()
        self.param("polarity", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.64)
        self.param("fingers", self.TypeInt, "Devices in series", default=2)
        self.param("contacts", self.TypeString, "Contact windows of the two ends", default="")
        self.param("poly_below", self.TypeDouble, "Poly below the activ (um), negative for Gat_c", default=-1)
        self.param("poly_above", self.TypeDouble, "Poly above the activ (um), negative for Gat_c", default=-1)

    def display_text_impl(self):
        return f"STACK {self.polarity} W={self.w:g} L={self.l:g} n={self.fingers}"

    def shapes(self):
        return devices.stack(self.polarity, self.w, self.l, self.fingers, self.windows(),
                             self.optional(self.poly_below), self.optional(self.poly_above))


class TransmissionGate(_Device):
    """NMOS and PMOS finger sets on shared gate columns, strapped in Metal1."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NMOS finger width (um)", default=0.64)
        self.param("wp", self.TypeDouble, "PMOS finger width (um)", default=1.06)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("pitch", self.TypeDouble, "NMOS bottom to PMOS bottom (um)", default=1.30)

    def display_text_impl(self):
        return f"TGATE Wn={self.wn:g} Wp={self.wp:g} L={self.l:g} nf={self.fingers}"

    def shapes(self):
        return devices.transmission_gate(self.wn, self.wp, self.l, self.fingers, self.pitch)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "seven_carry device PCells"
        self.layout().register_pcell("MOS", Mos())
        self.layout().register_pcell("STACK", Stack())
        self.layout().register_pcell("TGATE", TransmissionGate())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library
