# ------------------------------------------------------------------------------
# functions.py   Boolean function of every cell output
# ------------------------------------------------------------------------------
"""Output functions in Verilog expression syntax over the cell's input names.

Only ~, &, |, ^, parentheses and the constants 1'b0 and 1'b1 are used. A cell
without logic has no outputs.
"""

FUNCTIONS = {
    "INV_1":        {"Y": "~A"},
    "TIEHILO":      {"HI": "1'b1", "LO": "1'b0"},
    "TAP":          {},
    "FILL1":        {},
    "FILL2":        {},
    "FA_HYB_1":     {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    "XOR2_DCVSL_1": {"X": "A ^ B", "XN": "~(A ^ B)"},
}
