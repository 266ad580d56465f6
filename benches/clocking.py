"""Clock interface at the IP's pins"""

# Host clocks. ckp and ckn are sinusoids in antiphase, each from its own 50 ohm source.
# ck4g and ck2g are CMOS square waves through 100 ohm with 15 ps edges (0 to 100%).
CK8_PERIOD = 125e-12
CK4_PERIOD = 250e-12
CK2_PERIOD = 500e-12
CK8_COMMON = 0.45
CK8_AMPLITUDE = 0.15
CK8_SOURCE_OHM = 50
CMOS_SOURCE_OHM = 100
CMOS_EDGE = 15e-12

# Phase relation, every time taken from a rising crossing of ckp - ckn. ck4g and ck2g rise
# at their offsets (50% crossings at the pins) and the byte pins change at BYTE_OFFSET after
# each rising ck2g crossing. The delays of ckrx, ckbuf and their wires are inside the IP,
# so these values hold at every corner.
CK4G_OFFSET = 100e-12
CK2G_OFFSET = 183e-12
BYTE_OFFSET = 265e-12

# ck4g, ck2g and the bytes come from one divider, so they move together against ckp - ckn
# by up to this much either way.
TOLERANCE = 10e-12
TOLERANCE_ENDS = (-TOLERANCE, 0.0, TOLERANCE)


def rising_edges(shift=0.0):
    """First rising crossing of each host clock and the first byte change after time zero."""
    ck4 = (CK4G_OFFSET + shift) % CK4_PERIOD
    ck2 = (CK2G_OFFSET + shift) % CK2_PERIOD
    byte = (CK2G_OFFSET + BYTE_OFFSET + shift) % CK2_PERIOD
    return {"ck8": 0.0, "ck4": ck4, "ck2": ck2, "byte": byte}
