# ------------------------------------------------------------------------------
# columns.py   lane grid of a row cell from the deck's rules
# ------------------------------------------------------------------------------
"""Lanes at one pitch across the cell, alternately gate and diffusion per device.

A device takes one lane for its gate and the lanes on either side for its
diffusion columns. Two neighbours in a band sit two lanes apart when they
share a diffusion column and at least four apart across a diffusion break.
"""

import dataclasses

from .geometry import nm


class ColumnError(Exception):
    """A lane pitch or edge offset that breaks a rule of the deck."""


def requirements(r):
    """{rule: (least lane pitch in nm, least edge offset in nm)} that each rule sets."""
    return {
        "Cnt_f": (nm(r["Cnt_a"] / 2 + r["Cnt_f"] + r["Gat_a"] / 2), 0),
        "Act_b": (nm((r["Cnt_a"] + 2 * r["Cnt_c"] + r["Act_b"]) / 2), 0),
        "M1_b": (nm((r["M1_a"] + r["M1_b"]) / 2), 0),
        "Cnt_b": (nm((r["Cnt_a"] + r["Cnt_b"]) / 2), 0),
        "Gat_b": (nm((r["Gat_a"] + r["Gat_b"]) / 2), 0),
        "Act_c": (nm((r["Act_c"] + r["Gat_a"] / 2) - (r["Cnt_a"] / 2 + r["Cnt_c"])), 0),
        "Act_b/2 at the edge": (0, nm(r["Act_b"] / 2 + r["Cnt_c"] + r["Cnt_a"] / 2)),
    }


@dataclasses.dataclass(frozen=True)
class Columns:
    pitch: int     # nm between lanes
    offset: int    # nm from the left edge to lane 0
    width: int     # nm, the cell width
    lanes: int     # lane count

    def x(self, lane):
        return self.offset + lane * self.pitch


def violations(r, pitch, offset):
    """Rules that a lane pitch and edge offset break."""
    return [rule for rule, (least_pitch, least_offset) in requirements(r).items()
            if pitch < least_pitch or offset < least_offset]


def derive(r, width, pitch=None, offset=None, grid=5):
    """Lanes of a cell of width nm; pitch and offset default to the least the rules allow."""
    needs = requirements(r)
    least_pitch = max(value for value, _ in needs.values())
    least_offset = max(value for _, value in needs.values())
    snap = lambda value: -(-value // grid) * grid
    pitch = snap(least_pitch) if pitch is None else pitch
    offset = snap(least_offset) if offset is None else offset
    broken = violations(r, pitch, offset)
    if broken:
        raise ColumnError(f"lane pitch {pitch} nm with edge offset {offset} nm breaks {', '.join(broken)}")
    if width < 2 * offset:
        return Columns(pitch, offset, width, 0)
    return Columns(pitch, offset, width, (width - 2 * offset) // pitch + 1)
