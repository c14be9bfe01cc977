"""Adds each deep n-well tub's junction diodes to Magic's netlist of the drawn core.

Magic's sky130A rules extract neither pw2dn nor ps2dn, so every tub gets both from its drawn
shapes: the isolated p-well against the deep n-well (pw2dn, p-well to VDD) and the substrate
against the deep n-well (ps2dn, VSS to VDD). Each diode is named after the schematic's
instance, flattened as the sign-off flattens the schematic's paths (xsp.xdwell becomes
xsp_xdwell), so that a deck's altermod line written with the schematic's path reaches it.
"""

import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
PWELL_OVER_DNWELL_F = 120e-18      # per um2, Magic's sky130A overlap capacitance

# p-well net -> schematic names of its p-well diode and its tub diode
DIODES = {
    "xsp_well": ("xsp_xdwell", "xsp_xdtub1"),
    "xsp_bottom": ("xsp_xdbot", "xsp_xdtub2"),
    "xsp_guard": ("xsp_xdguard", "xsp_xdtub3"),
    "xsn_well": ("xsn_xdwell", "xsn_xdtub1"),
    "xsn_bottom": ("xsn_xdbot", "xsn_xdtub2"),
    "xsn_guard": ("xsn_xdguard", "xsn_xdtub3"),
    "xhold_wellp": ("xhold_xdwellp", "xhold_xdtubp"),
    "xhold_welln": ("xhold_xdwelln", "xhold_xdtubn"),
}


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(layout_path, tubs_path):
    """Returns {net: (pwell area, pwell perimeter, tub area, tub perimeter)} in um and um2."""
    layout = db.Layout()
    layout.read(layout_path)
    cell = layout.top_cell()
    dbu = layout.dbu
    deep = region(layout, cell, DNWELL)
    wells = region(layout, cell, NWELL)
    tubs = {}
    with open(tubs_path) as file:
        for line in file:
            net, x, y = line.split()
            tubs[net] = db.Point(round(float(x) / dbu), round(float(y) / dbu))
    found = {}
    for polygon in deep.each():
        nets = [net for net, point in tubs.items() if polygon.inside(point)]
        if len(nets) != 1:
            raise SystemExit(f"tub at {polygon.bbox()} holds {len(nets)} marked p-wells")
        pwell = (db.Region(polygon) - wells).merged()
        if pwell.count() != 1:
            raise SystemExit(f"{nets[0]}: {pwell.count()} p-well pieces inside its tub")
        found[nets[0]] = (
            pwell.area() * dbu * dbu,
            pwell.perimeter() * dbu,
            polygon.area() * dbu * dbu,
            polygon.perimeter() * dbu,
        )
    missing = sorted(set(DIODES) - set(found))
    if missing:
        raise SystemExit(f"no tub drawn for {', '.join(missing)}")
    return found


def diode_lines(found):
    lines = ["* TUB DIODES, from the drawn deep n-well and p-well shapes"]
    for net, (well_name, tub_name) in DIODES.items():
        well_area, well_perim, tub_area, tub_perim = found[net]
        lines.append(f"{well_name} {net} VDD sky130_fd_pr__model__parasitic__diode_pw2dn "
                     f"area={well_area:.3f} perim={well_perim:.3f}")
        lines.append(f"{tub_name} VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn "
                     f"area={tub_area:.3f} perim={tub_perim:.3f}")
    return lines


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def without_well_overlap(netlist, found):
    """Takes the p-well's overlap with its deep n-well out of Magic's capacitance to VDD.

    The pw2dn diode carries that junction's capacitance, so keeping both would count it twice.
    """
    result = []
    for line in netlist:
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4:
            nets = {fields[1], fields[2]}
            wells = [net for net in found if net in nets]
            if wells and "VDD" in nets:
                value = farads(fields[3]) - found[wells[0]][0] * PWELL_OVER_DNWELL_F
                if value < 0:
                    raise SystemExit(f"{wells[0]}: less capacitance to VDD than its p-well's area")
                fields[3] = f"{value * 1e15:.6g}f"
                line = " ".join(fields)
        result.append(line)
    return result


def main():
    layout_path, tubs_path, magic_path, out_path = sys.argv[1:5]
    found = measure(layout_path, tubs_path)
    lines = diode_lines(found)
    with open(magic_path) as file:
        netlist = without_well_overlap(file.read().splitlines(), found)
    end = max(i for i, line in enumerate(netlist) if line.lower().startswith(".ends"))
    with open(out_path, "w") as file:
        file.write("\n".join(netlist[:end] + lines + netlist[end:]) + "\n")


if __name__ == "__main__":
    main()
