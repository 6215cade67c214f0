# ------------------------------------------------------------------------------
# pcells   the SEVEN_CARRY PCell library
# ------------------------------------------------------------------------------
"""klayout.db PCells: MOS finger set, series stack, transmission gate, cross-coupled load and mirror pair."""

import klayout.db as db

from . import devices
from ..template import template

LIBRARY = "SEVEN_CARRY"


def draw(cell, shapes):
    layout = cell.layout()
    scale = 1 / layout.dbu
    for (layer, datatype), (x1, y1, x2, y2) in shapes.boxes:
        box = db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))
        cell.shapes(layout.layer(layer, datatype)).insert(box)


def windows(text):
    return [part.strip() for part in text.split(",")] if text.strip() else []


def optional(value):
    return None if value < 0 else value


class _Device(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)

    def values(self, given=None):
        """Parameter values by name: those given over the declared defaults, or the current ones."""
        if given is None:
            return {parameter.name: getattr(self, parameter.name) for parameter in self.get_parameters()}
        declared = {parameter.name: parameter.default for parameter in self.get_parameters()}
        unknown = sorted(set(given) - set(declared))
        if unknown:
            raise ValueError(f"unknown parameter {', '.join(unknown)}")
        return {**declared, **given}

    def shapes(self):
        return self.build(self.values())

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

    @staticmethod
    def build(v):
        return devices.mos(v["polarity"], v["w"], v["l"], v["fingers"], windows(v["contacts"]),
                           optional(v["poly_below"]), optional(v["poly_above"]))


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

    @staticmethod
    def build(v):
        return devices.stack(v["polarity"], v["w"], v["l"], v["fingers"], windows(v["contacts"]),
                             optional(v["poly_below"]), optional(v["poly_above"]))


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

    @staticmethod
    def build(v):
        return devices.transmission_gate(v["wn"], v["wp"], v["l"], v["fingers"], v["pitch"])


class CrossedLoad(_Device):
    """Two PMOS around a shared VDD source, their gates crossed below the activ on request."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Finger width (um)", default=template().wp_max)
        self.param("fingers", self.TypeInt, "Fingers per device", default=1)
        self.param("drains", self.TypeString, "Contact window of the drain columns, low:high", default="")
        self.param("sources", self.TypeString, "Contact window of the VDD columns, low:high", default="")
        self.param("poly_below", self.TypeDouble, "Poly below the activ (um), negative for Gat_c", default=-1)
        self.param("poly_above", self.TypeDouble, "Poly above the activ (um), negative for Gat_c", default=-1)
        self.param("cross", self.TypeBoolean, "Draw the crossing below the activ", default=False)

    def display_text_impl(self):
        return f"XLOAD W={self.w:g} L={self.l:g} nf={self.fingers}{' crossed' if self.cross else ''}"

    @staticmethod
    def build(v):
        return devices.crossed_load(v["w"], v["l"], v["fingers"], v["drains"], v["sources"],
                                    optional(v["poly_below"]), optional(v["poly_above"]), bool(v["cross"]))


class MirrorPair(_Device):
    """NMOS and PMOS series stacks on common gates."""

    def __init__(self):
        super().__init__()
        t = template()
        self.param("wn", self.TypeDouble, "NMOS finger width (um)", default=t.wn_max)
        self.param("wp", self.TypeDouble, "PMOS finger width (um)", default=t.wp_max)
        self.param("devices", self.TypeInt, "Devices in each stack", default=2)
        self.param("pitch", self.TypeDouble, "NMOS bottom to PMOS bottom (um)", default=t.pmos_bottom - t.nmos_bottom)
        self.param("n_contacts", self.TypeString, "Contact windows of the NMOS ends", default="")
        self.param("p_contacts", self.TypeString, "Contact windows of the PMOS ends", default="")
        self.param("inner", self.TypeDouble, "Diffusion between gates (um), negative for Gat_b", default=-1)

    def display_text_impl(self):
        return f"MIRROR Wn={self.wn:g} Wp={self.wp:g} L={self.l:g} n={self.devices}"

    @staticmethod
    def build(v):
        return devices.mirror_pair(v["wn"], v["wp"], v["l"], v["devices"], v["pitch"],
                                   windows(v["n_contacts"]), windows(v["p_contacts"]), optional(v["inner"]))


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "seven_carry device PCells"
        self.layout().register_pcell("MOS", Mos())
        self.layout().register_pcell("STACK", Stack())
        self.layout().register_pcell("TGATE", TransmissionGate())
        self.layout().register_pcell("XLOAD", CrossedLoad())
        self.layout().register_pcell("MIRROR", MirrorPair())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def shapes(kind, **params):
    """The shapes that PCell kind draws for params, the defaults filled in as KLayout does."""
    declaration = library().layout().pcell_declaration(kind)
    if declaration is None:
        raise ValueError(f"PCell {kind} is not in the {LIBRARY} library")
    return declaration.build(declaration.values(params))
