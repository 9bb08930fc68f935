# ----------------------------------------------------------------------
# block_facts.py    A block database's facts as JSON, inside OpenROAD
# ----------------------------------------------------------------------

import json
import sys

import odb


def microns(value, dbu):
    return round(value / dbu, 4)


def box(rect, dbu):
    return [microns(rect.xMin(), dbu), microns(rect.yMin(), dbu),
            microns(rect.xMax(), dbu), microns(rect.yMax(), dbu)]


# ----------------------------------------------------------------------
# Instances, supply stripes and wires
# ----------------------------------------------------------------------

def instances(block, dbu):
    rows = []
    for inst in block.getInsts():
        master = inst.getMaster()
        rows.append({"name": inst.getName(), "master": master.getName(),
                     "type": master.getType(), "box": box(inst.getBBox(), dbu),
                     "orient": inst.getOrient(), "status": inst.getPlacementStatus(),
                     "dont_touch": bool(inst.isDoNotTouch())})
    return rows


def stripes(block, dbu, layer):
    """Every vertical supply shape on layer, the core ring's sides included."""
    found = []
    for net in block.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for swire in net.getSWires():
            for shape in swire.getWires():
                if shape.isVia() or shape.getTechLayer().getName() != layer:
                    continue
                if shape.getDY() <= shape.getDX():
                    continue
                found.append({"net": net.getName(), "box": box(shape, dbu)})
    return found


def track_grids(block, dbu):
    """Each routing layer's track patterns as (origin, count, step) along x and y."""
    grids = {}
    for grid in block.getTrackGrids():
        patterns = {}
        for axis, count, pattern in (("x", grid.getNumGridPatternsX(), grid.getGridPatternX),
                                     ("y", grid.getNumGridPatternsY(), grid.getGridPatternY)):
            patterns[axis] = [[microns(origin, dbu), lines, microns(step, dbu)]
                              for origin, lines, step in (pattern(index)
                                                          for index in range(count))]
        grids[grid.getTechLayer().getName()] = patterns
    return grids


def wire_length(block, dbu):
    total = 0
    for net in block.getNets():
        wire = net.getWire()
        if wire is not None:
            total += wire.getLength()
    return microns(total, dbu)


def facts(path):
    database = odb.dbDatabase.create()
    if odb.read_db(database, path) is None or database.getChip() is None:
        raise SystemExit(f"block_facts: {path} holds no design")
    block = database.getChip().getBlock()
    dbu = block.getDbUnitsPerMicron()
    return {"database": path, "design": block.getName(),
            "die": box(block.getDieArea(), dbu), "core": box(block.getCoreArea(), dbu),
            "rows": len(block.getRows()), "instances": instances(block, dbu),
            "stripes": stripes(block, dbu, "TopMetal1"), "tracks": track_grids(block, dbu),
            "wire_um": wire_length(block, dbu)}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: openroad -python block_facts.py DATABASE OUT.json")
    with open(sys.argv[2], "w", encoding="utf-8") as handle:
        json.dump(facts(sys.argv[1]), handle, indent=1)
