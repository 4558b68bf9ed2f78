# SI sizes of the units that Cerise writes and reads; every module takes them from here.
S = 1.0  # s
NS = 1e-9  # s
PS = 1e-12  # s
F = 1.0  # F
PF = 1e-12  # F
FF = 1e-15  # F
OHM = 1.0  # ohm
KOHM = 1e3  # ohm

# PREFIXES
# Unit names as files write them, lower case, to their SI size.
TIME = {"s": S, "ms": 1e-3, "us": 1e-6, "ns": NS, "ps": PS, "fs": 1e-15}
CAPACITANCE = {"f": F, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": PF, "ff": FF}
RESISTANCE = {"ohm": OHM, "kohm": KOHM, "mohm": 1e6}
