#!/usr/bin/env python3
"""Area estimate of the analog blocks"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Kit pitches, as in circuits/junction.inc
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054

# Reference cell whose drawn area per fin sets the layout overhead
REFERENCE_CELL = "INVx1_ASAP7_75t_R"
REFERENCE_LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
REFERENCE_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.cdl"

# Assumed passives, because the kit draws neither resistors nor capacitors. A resistor is a
# strip of 500 ohm a square, 0.1 um wide on a 0.2 um pitch, and a capacitor a metal finger
# capacitor of 2 fF/um2.
SHEET_OHM = 500.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_PITCH_UM = 0.2
CAPACITOR_FF_PER_UM2 = 2.0

# Report rows: label, parent, cell of the instances counted under that parent
ROWS = (("ckrx", "tx_lane", "ckrx"),
        ("ckbuf", "tx_lane", "ckbuf"),
        ("serializer", "tx_lane", "serializer"),
        ("ffe_mux", "tx_lane", "ffe_mux"),
        ("tap_buf", "driver", "tap_buf"),
        ("sst_leg (driver)", "driver", "sst_leg"),
        ("zcal", None, "zcal"))
PAD_CELL = "pad"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^\{\s*([0-9.eE+-]+)\s*(meg|[fpnumkg])?\s*\*\s*(res_scale|cap_scale)\s*\}$",
                   re.IGNORECASE)


class AreaError(ValueError):
    pass


def log(message):
    print(f"area: {message}", flush=True)


def scaled_value(token, scale):
    """Value of an IP passive written as {VALUE*res_scale} or {VALUE*cap_scale}."""
    found = VALUE.match(token)
    if not found or found.group(3).lower() != scale:
        raise AreaError(f"not a {scale} value: {token}")
    value = float(found.group(1))
    if found.group(2):
        value *= UNITS[found.group(2).lower()]
    if value <= 0:
        raise AreaError(f"value is not positive: {token}")
    return value


def parse_cells(text, source="netlist"):
    """Fins, resistance, capacitance and instances of every subcircuit in text.

    Wire loads ({...*wire_scale}) are estimates of routing, not drawn capacitors, so they are
    left out.
    """
    # Join continued lines onto the line they continue
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise AreaError(f"{source} line {number}: continues nothing")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    cells, current = {}, None
    for number, line in statements:
        words = line.split()
        first = words[0].lower()
        where = f"{source} line {number}"
        if first == ".subckt":
            current = {"fins": 0, "ohm": [], "farad": [], "instances": []}
            cells[words[1]] = current
            continue
        if first == ".ends":
            current = None
            continue
        if first.startswith(".") or current is None:
            continue

        # Count devices, passives and instances
        if first[0] == "n":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            units = [word for word in words if word.lower().startswith("m=")]
            if len(fins) != 1 or len(units) > 1:
                raise AreaError(f"{where}: FinFET without one nfin or with more than one m: {words[0]}")

            # A row of parallel units counts the fins of every unit
            try:
                count = int(fins[0].split("=", 1)[1])
                count *= int(units[0].split("=", 1)[1]) if units else 1
            except ValueError as exc:
                raise AreaError(f"{where}: fin or unit count is not an integer: {words[0]}") from exc
            if count < 1:
                raise AreaError(f"{where}: FinFET with no fin: {words[0]}")
            current["fins"] += count
        elif first[0] == "r":
            current["ohm"].append(scaled_value(words[3], "res_scale"))
        elif first[0] == "c":
            if "wire_scale" not in words[3]:
                current["farad"].append(scaled_value(words[3], "cap_scale"))
        elif first[0] == "x":
            cell = [word for word in words[1:] if "=" not in word][-1]
            current["instances"].append(cell)
        else:
            raise AreaError(f"{where}: element the count does not know: {words[0]}")
    if current is not None:
        raise AreaError(f"{source}: subcircuit without .ends")
    return cells


def totals(cells, name, seen=()):
    """Fins, resistor ohms and capacitor farads of one instance of name with its children."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    cell = cells[name]
    fins, ohm, farad = cell["fins"], sum(cell["ohm"]), sum(cell["farad"])
    for child in cell["instances"]:
        child_fins, child_ohm, child_farad = totals(cells, child, seen + (name,))
        fins, ohm, farad = fins + child_fins, ohm + child_ohm, farad + child_farad
    return fins, ohm, farad


def reference_fin_area(lef_text, netlist_text):
    """Drawn area per fin of the reference cell, from its LEF size and its netlist."""
    size = re.search(rf"MACRO {REFERENCE_CELL}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef_text,
                     re.DOTALL)
    body = re.search(rf"\.SUBCKT {REFERENCE_CELL}\b(.*?)\.ENDS", netlist_text,
                     re.DOTALL | re.IGNORECASE)
    if not size or not body:
        raise AreaError(f"{REFERENCE_CELL} not found in the kit's LEF or netlist")
    fins = sum(int(value) for value in re.findall(r"nfin=(\d+)", body.group(1)))
    if fins <= 0:
        raise AreaError(f"{REFERENCE_CELL} has no fins in the kit's netlist")
    return float(size.group(1)) * float(size.group(2)) / fins, fins


def areas(fins, ohm, farad, fin_area):
    """Device, resistor and capacitor area in um2."""
    resistor_ohm_per_um2 = SHEET_OHM / RESISTOR_WIDTH_UM / RESISTOR_PITCH_UM
    return fins * fin_area, ohm / resistor_ohm_per_um2, farad * 1e15 / CAPACITOR_FF_PER_UM2


def count(cells, parent, cell):
    if parent is None:
        return 1
    if parent not in cells:
        raise AreaError(f"no subcircuit {parent}")
    found = cells[parent]["instances"].count(cell)
    if found == 0:
        raise AreaError(f"{parent} holds no {cell}")
    return found


def report(cells, fin_area, reference, revision):
    overhead = fin_area / (FIN_PITCH_UM * GATE_PITCH_UM)
    lines = ["Generated by make area (benches/area.py from circuits/*.sp and the kit's "
             f"{REFERENCE_CELL}).",
             f"Estimate, circuits as last changed in commit {revision}. No analog block is drawn.",
             f"Devices: {fin_area:.5f} um2 a fin, the {reference} of {REFERENCE_CELL} "
             f"({overhead:.2f} times fin pitch {FIN_PITCH_UM * 1e3:.0f} nm by gate pitch "
             f"{GATE_PITCH_UM * 1e3:.0f} nm).",
             f"Resistors: {SHEET_OHM:.0f} ohm a square, {RESISTOR_WIDTH_UM} um wide on a "
             f"{RESISTOR_PITCH_UM} um pitch. Capacitors: {CAPACITOR_FF_PER_UM2} fF/um2. "
             "Wire loads are not counted.", "",
             f"{'block':<18}{'count':>6}{'fins':>8}{'kohm':>10}{'fF':>8}{'fin um2':>10}"
             f"{'res um2':>10}{'cap um2':>10}{'total um2':>11}"]
    grand = 0.0
    for label, parent, cell in ROWS:
        copies = count(cells, parent, cell)
        fins, ohm, farad = (copies * value for value in totals(cells, cell))
        device, resistor, capacitor = areas(fins, ohm, farad, fin_area)
        total = device + resistor + capacitor
        grand += total
        lines.append(f"{label:<18}{copies:>6}{fins:>8}{ohm / 1e3:>10.1f}{farad * 1e15:>8.1f}"
                     f"{device:>10.2f}{resistor:>10.2f}{capacitor:>10.2f}{total:>11.2f}")
    lines.append(f"{'analog total':<18}{'':>62}{grand:>11.2f}")
    pads = count(cells, "tx_lane", PAD_CELL)
    pad_farad = pads * totals(cells, PAD_CELL)[2]
    lines.append(f"The {pads} pads ({pad_farad * 1e15:.0f} fF of pad and ESD capacitance) are "
                 "bumps and ESD, not counted.")
    return "\n".join(lines) + "\n", grand


def circuits_commit():
    """Last commit that changed circuits/, marked dirty while they hold uncommitted edits."""
    try:
        last = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT,
                              text=True, capture_output=True, check=True).stdout.strip()
        edits = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{last}-dirty" if edits else last


def main(argv):
    if len(argv) != 2:
        print("FAIL usage: area.py OUTPUT_TXT")
        return 2
    try:
        # Read every circuit once
        cells = {}
        for path in sorted((ROOT / "circuits").glob("*.sp")):
            cells.update(parse_cells(path.read_text(), path.name))
        log(f"{len(cells)} subcircuits read from circuits/")

        # Overhead from the kit's reference cell
        lef = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / REFERENCE_LEF
        netlist = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / REFERENCE_NETLIST
        for path in (lef, netlist):
            if not path.is_file():
                raise AreaError(f"missing kit file {path}")
        fin_area, fins = reference_fin_area(lef.read_text(), netlist.read_text())
        log(f"{REFERENCE_CELL}: {fins} fins, {fin_area:.5f} um2 a fin")

        text, grand = report(cells, fin_area, f"drawn area per fin ({fins} fins)",
                             circuits_commit())
    except (OSError, AreaError) as exc:
        print(f"FAIL {exc}")
        return 1
    pathlib.Path(argv[1]).write_text(text)
    print(text, end="")
    log(f"analog total {grand:.1f} um2, wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
