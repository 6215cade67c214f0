# ------------------------------------------------------------------------------
# INV_1.py   layout of the unit inverter
# ------------------------------------------------------------------------------

from seven_carry.cellgen import draw as generated


def draw():
    return generated.draw("INV_1")


if __name__ == "__main__":
    generated.main("INV_1")
