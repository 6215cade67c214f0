# ------------------------------------------------------------------------------
# test_pin_access.py   block-router access to every signal pin
# ------------------------------------------------------------------------------

import re

import pytest

from conftest import REPO

# Metal1 tracks run at y = 0.21 + 0.42 k and Metal2 tracks at x = 0.24 + 0.48 k.
# The block router drops a Via1 at a crossing inside the pin and grows the
# 0.20 um Metal2 landing along its track to the minimum area (0.72 um long),
# so no Metal2 obstruction may come within M2.b (0.21 um) of that patch.
CLEAR_X = 0.10 + 0.21
CLEAR_Y = 0.36 + 0.21
SUPPLIES = {"VDD", "VSS"}
LEFS = sorted(path for path in (REPO / "lef").glob("*.lef") if path.stem != "seven_carry_site")


def read_macro(path):
    text = path.read_text()
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        pins[name] = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
    obstructions = []
    obs = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    if obs:
        layer = None
        for line in obs.group(1).splitlines():
            found = re.match(r"\s*LAYER (\S+) ;", line)
            if found:
                layer = found.group(1)
                continue
            rect = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
            if not rect:
                raise ValueError(f"{path}: unread OBS line '{line.strip()}'")
            obstructions.append((layer, tuple(map(float, rect.groups()))))
    return pins, obstructions


def crossings(rect):
    x1, y1, x2, y2 = rect
    xs = [round(0.24 + 0.48 * k, 3) for k in range(200) if x1 <= 0.24 + 0.48 * k <= x2]
    ys = [round(0.21 + 0.42 * k, 3) for k in range(7) if y1 <= 0.21 + 0.42 * k <= y2]
    return [(x, y) for x in xs for y in ys]


def clear(point, obstructions):
    x, y = point
    for layer, (x1, y1, x2, y2) in obstructions:
        if layer != "Metal2":
            continue
        if x1 < x + CLEAR_X - 1e-6 and x2 > x - CLEAR_X + 1e-6 and y1 < y + CLEAR_Y - 1e-6 and y2 > y - CLEAR_Y + 1e-6:
            return False
    return True


def accessible(path):
    pins, obstructions = read_macro(path)
    if not pins:
        raise ValueError(f"{path} has no pin")
    return {name: any(clear(point, obstructions) for rect in rects for point in crossings(rect))
            for name, rects in pins.items() if name not in SUPPLIES}


@pytest.mark.parametrize("path", LEFS, ids=[path.stem for path in LEFS])
def test_every_signal_pin_has_a_clear_crossing(path):
    assert [name for name, ok in accessible(path).items() if not ok] == []


def test_obstruction_next_to_the_crossing_blocks(tmp_path):
    lef = tmp_path / "CELL.lef"
    lef.write_text("MACRO CELL\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.135 1.325 0.345 1.615 ;\n    END\n  END A\n"
                   "  OBS\n    LAYER Metal2 ;\n      RECT 0.545 1.4 1.0 1.6 ;\n  END\nEND CELL\n")
    assert accessible(lef) == {"A": False}


def test_obstruction_just_clear_passes(tmp_path):
    lef = tmp_path / "CELL.lef"
    lef.write_text("MACRO CELL\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.135 1.325 0.345 1.615 ;\n    END\n  END A\n"
                   "  OBS\n    LAYER Metal2 ;\n      RECT 0.555 1.4 1.0 1.6 ;\n  END\nEND CELL\n")
    assert accessible(lef) == {"A": True}


def test_garbled_obstruction_fails(tmp_path):
    lef = tmp_path / "CELL.lef"
    lef.write_text("MACRO CELL\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.135 1.325 0.345 1.615 ;\n    END\n  END A\n"
                   "  OBS\n    LAYER Metal2 ;\n      RECT 0.65 1.4 ;\n  END\nEND CELL\n")
    with pytest.raises(ValueError, match="unread OBS line"):
        accessible(lef)


def test_no_pin_fails(tmp_path):
    lef = tmp_path / "CELL.lef"
    lef.write_text("MACRO CELL\nEND CELL\n")
    with pytest.raises(ValueError, match="no pin"):
        accessible(lef)
