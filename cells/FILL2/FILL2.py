# ------------------------------------------------------------------------------
# FILL2.py   layout of the 2-site fill
# ------------------------------------------------------------------------------

from seven_carry.layout import RowCell, main


def draw():
    c = RowCell("FILL2")
    c.frame()
    return c


if __name__ == "__main__":
    main(draw)
