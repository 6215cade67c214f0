# ------------------------------------------------------------------------------
# FILL1.py   layout of the 1-site fill
# ------------------------------------------------------------------------------

from seven_carry.layout import RowCell, main


def draw():
    c = RowCell("FILL1")
    c.frame()
    return c


if __name__ == "__main__":
    main(draw)
