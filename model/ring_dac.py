# Starving DAC weights of the rings, in unit devices of the gro_slow and gro_fast sheets. A band leg is
# given as its units of the starving mirror and the band bits that must all be set. A cut is the number
# of base units that a set band bit switches off, and the base counts them.

SLOW = {
    "starve": 90,
    "bands": ((30, (0,)), (70, (1,))),
    "base": 687,
    "cuts": (0, 0),
    "unit": 17,
}

FAST = {
    "starve": 110,
    "bands": ((30, (0,)), (60, (1,)), (20, (0, 1))),
    "base": 1260,
    "cuts": (110, 145),
    "unit": 1,
}
