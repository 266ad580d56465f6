"""Grouped driver legs"""

import pathlib
import re

from spice import wrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEG_FILE = ROOT / "circuits" / "sst_leg.sp"
LEGS = 24
ELEMENTS = set("NRC")


# Wire loads of the driver and the final muxes. In tx_lane only the loads on the nets from
# the hr_mux outputs to the pads belong to them.
DRIVER_WIRES = {"hr_mux": None, "tap_buf": None, "sst_leg": None, "sst_leg_group": None,
                "driver": None,
                "tx_lane": ("pre", "preb", "main", "mainb", "post", "postb", "txp", "txn")}
WIRE_SCALE = re.compile(r"\bwire_scale\b")


class GroupError(ValueError):
    pass


def grouped_leg(name, source=LEG_FILE):
    """Copy of sst_leg named name, with m={legs} on every element line and legs a parameter."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise GroupError(f"not a subcircuit name: {name!r}")
    text = pathlib.Path(source).read_text()
    lines, inside, header, ends, elements = [], False, 0, 0, 0
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""

        # Rename the subcircuit and give it the group size
        if first == ".subckt":
            if words[1] != "sst_leg":
                raise GroupError(f"{source} defines {words[1]}, not sst_leg")
            lines.append(" ".join([".subckt", name] + words[2:] + ["legs=1"]))
            inside, header = True, header + 1
            continue
        if first == ".ends":
            lines.append(f".ends {name}")
            inside, ends = False, ends + 1
            continue
        if first.startswith("+"):
            raise GroupError(f"{source} continues a line, which the copy cannot follow")

        # Multiply every device, resistor and wire load
        if inside and first and first[0].upper() in ELEMENTS:
            body, mark, comment = line.partition(";")
            if re.search(r"(?i)\bm\s*=", body):
                raise GroupError(f"{source} already sets m on {words[0]}")
            line = body.rstrip() + " m={legs}" + (" " + mark + comment if mark else "")
            elements += 1
        elif inside and first and first[0] not in "*.":
            raise GroupError(f"{source} holds an element the copy cannot multiply: {words[0]}")
        lines.append(line)
    if header != 1 or ends != 1 or elements == 0:
        raise GroupError(f"{source} does not hold exactly one sst_leg with elements")
    return "\n".join(lines) + "\n"


def driver_groups(pre, post):
    """Select triples (sm, sa, sb) of legs 0 to 23 in leg order, each with its leg count.

    Legs 0 to pre-1 take pre, the next post legs take post and the rest main, as leg_map
    drives them. Groups with no leg are left out.
    """
    if isinstance(pre, bool) or isinstance(post, bool):
        raise GroupError("codes must be integers")
    if not (isinstance(pre, int) and isinstance(post, int)):
        raise GroupError(f"codes must be integers, not {pre!r} and {post!r}")
    if not (0 <= pre <= 4 and 0 <= post <= 7):
        raise GroupError(f"codes out of range: pre {pre} (0 to 4), post {post} (0 to 7)")
    groups = [((0, 1, 0), pre), ((0, 0, 1), post), ((1, 0, 0), LEGS - pre - post)]
    return [(triple, legs) for triple, legs in groups if legs]


def grouped_driver(pre, post, name="driver", leg_name="sst_leg_group"):
    """Driver subcircuit with driver's ports, holding one multiplied leg a group and side.

    Every leg of a group shares its selects, so each group leg takes the select pins of the
    group's first leg and the other legs' select pins are left open.
    """
    groups = driver_groups(pre, post)
    selects = [f"{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(LEGS)]
    trims = [f"tp{bit}" for bit in range(6)] + [f"tn{bit}" for bit in range(6)]
    ports = ["pre", "preb", "main", "mainb", "post", "postb"] + selects + trims + [
        "txp", "txn", "vdd", "vss"]
    lines = ["* SST driver with grouped legs", wrap(ports, f".subckt {name}"), ""]

    # Buffer the six streams
    lines.append("* Buffer the six streams")
    for stream in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"xbuf_{stream} {stream} leg_{stream} vdd vss tap_buf")
    lines.append("")

    # Distribute each stream along its 24 legs
    lines.append("* Distribute each stream along its 24 legs")
    for stream in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"Cw_leg_{stream} leg_{stream} vss {{{LEGS}*0.15f*wire_scale}}")
    lines.append("Cw_txp txp vss {0.15f*wire_scale}")
    lines.append("Cw_txn txn vss {0.15f*wire_scale}")
    lines.append("")

    # One leg a group on each side
    lines.append("* Group legs, P side main against pre_b and post_b, N side main_b against pre and post")
    first = 0
    for triple, legs in groups:
        pins = f"sm{first} sa{first} sb{first} " + " ".join(trims)
        lines.append(f"xleg_p{first} leg_main leg_preb leg_postb {pins} txp vdd vss "
                     f"{leg_name} legs={legs}")
        lines.append(f"xleg_n{first} leg_mainb leg_pre leg_post {pins} txn vdd vss "
                     f"{leg_name} legs={legs}")
        first += legs
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def doubled_wires(text, chosen=DRIVER_WIRES):
    """Copy of netlist text whose chosen wire loads scale with twice wire_scale.

    chosen maps a subcircuit to the nets whose loads are doubled, or to None for all of
    them. Returns the copy and the set of subcircuits that it changed.
    """
    lines, inside, changed = [], None, set()
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif inside in chosen and first.startswith("c") and WIRE_SCALE.search(line):
            nets = chosen[inside]
            if len(words) < 4:
                raise GroupError(f"{inside}: wire load without two nodes: {line.strip()}")
            if nets is None or words[1].lower() in nets:
                line = WIRE_SCALE.sub("2*wire_scale", line)
                changed.add(inside)
        lines.append(line)
    return "\n".join(lines) + "\n", changed
