#!/usr/bin/env python3
# Guard rings of a drawn block: every NMOS in a closed p+ ring tied to the ground label,
# every PMOS in an n-well with a closed n+ ring tied to the supply label
import argparse
import re
import sys

import klayout.db as db

# GDS layers and the texts that name nets on each conductor
KITS = {
    "sky130": {
        "layers": {
            "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
            "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
            "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
            "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
            "nsdm": (93, 44), "psdm": (94, 20),
        },
        "stack": ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"],
        "texts": {
            "li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
            "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)],
        },
        "nmos": re.compile(r"^sky130_fd_pr__nfet_"),
        "pmos": re.compile(r"^sky130_fd_pr__pfet_"),
        "devices": re.compile(r"^sky130_fd_pr__"),
    },
}


class CheckError(Exception):
    pass


# Schematic

def read_spice(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read the schematic {path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split("$ ")[0].strip().lower()
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))

    subckts = {}
    current = None
    for number, line in lines:
        words = line.split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise CheckError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            subckts[current] = []
        elif head == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            continue
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if head[0] == "m":
                if len(nodes) != 5:
                    raise CheckError(f"{path}:{number}: a MOSFET needs four nodes and a model")
            elif len(nodes) < 2:
                raise CheckError(f"{path}:{number}: an instance needs nodes and a subcircuit")
            count = params.get("m", "1")
            if not re.fullmatch(r"[1-9][0-9]*", count):
                raise CheckError(f"{path}:{number}: multiplier m={count} is not a whole number")
            subckts[current].append((number, nodes[-1], int(count)))
        elif head[0] in "rcdlvie":
            continue
        else:
            raise CheckError(f"{path}:{number}: cannot read '{line[:40]}'")
    if current is not None:
        raise CheckError(f"{path}: .subckt {current} has no .ends")
    return subckts


def count_schematic(subckts, top, kit, seen=()):
    if top not in subckts:
        raise CheckError(f"the schematic has no subcircuit {top}")
    if top in seen:
        raise CheckError(f"subcircuit {top} instantiates itself")
    counts = {"nmos": 0, "pmos": 0}
    for number, model, multiple in subckts[top]:
        if model in subckts:
            inner = count_schematic(subckts, model, kit, seen + (top,))
        elif kit["nmos"].match(model):
            inner = {"nmos": 1, "pmos": 0}
        elif kit["pmos"].match(model):
            inner = {"nmos": 0, "pmos": 1}
        elif kit["devices"].match(model):
            continue
        else:
            raise CheckError(f"line {number}: '{model}' is neither a subcircuit nor a kit device")
        for kind in counts:
            counts[kind] += multiple * inner[kind]
    return counts


# Layout

def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read the layout {path}: {str(error).splitlines()[0]}")
    if not layout.has_cell(top_name):
        raise CheckError(f"the layout has no cell {top_name}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} is empty")
    # only the top cell's labels name nets; a subcell's would land on the top cell when flattened
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
    top.flatten(-1, True)
    return layout, top


def inner_point(polygon):
    # a trapezoid of the polygon contains its own centre, where the polygon itself may not
    return polygon.decompose_trapezoids()[0].bbox().center()


def place(box, um):
    return f"({box.center().x * um:.3f}, {box.center().y * um:.3f}) um"


def ring_holes(rings, l2n, layer, net_id):
    holes = db.Region()
    for ring in rings.each():
        if ring.holes() == 0:
            continue
        net = l2n.probe_net(layer, inner_point(ring))
        if net is None or net.cluster_id != net_id:
            continue
        for index in range(ring.holes()):
            holes.insert(db.Polygon(list(ring.each_point_hole(index))))
    return holes


def check(gds, netlist, top_name, kit_name, ground, supply):
    if kit_name not in KITS:
        raise CheckError(f"no layer table for kit '{kit_name}'")
    kit = KITS[kit_name]
    expected = count_schematic(read_spice(netlist), top_name, kit)
    layout, top = read_layout(gds, top_name)
    um = layout.dbu

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in kit["layers"].items():
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
    texts = {}
    for conductor, entries in kit["texts"].items():
        texts[conductor] = [l2n.make_text_layer(layout.layer(number, datatype), f"{conductor}_{index}")
                            for index, (number, datatype) in enumerate(entries)]

    nwell = layers["nwell"].merged()
    gates = layers["poly"] & layers["diff"]
    ptap = (layers["tap"] & layers["psdm"]) - nwell
    ntap = (layers["tap"] & layers["nsdm"]) & nwell
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")

    # conductors, bottom to top; diffusion stays out, so only taps, contacts and metal join a ring to its label
    stack = kit["stack"]
    for conductor in [ptap, ntap, layers["poly"], layers["licon"]] + [layers[name] for name in stack]:
        l2n.connect(conductor)
    for lower in (ptap, ntap, layers["poly"]):
        l2n.connect(lower, layers["licon"])
    l2n.connect(layers["licon"], layers["li"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for conductor, text_layers in texts.items():
        for text_layer in text_layers:
            l2n.connect(layers[conductor], text_layer)
    l2n.extract_netlist()

    # each supply label must name exactly one net, and the two must differ; the extractor
    # joins the names of one net with commas, so a comma in a label is refused
    for text_layers in texts.values():
        for text_layer in text_layers:
            for text in text_layer.each():
                if "," in text.string:
                    raise CheckError(f"label '{text.string}' holds a comma")
    circuit = l2n.netlist().circuit_by_name(top.name)
    labelled = {ground: [], supply: []}
    for net in circuit.each_net() if circuit else []:
        names = net.name.split(",") if net.name else []
        for label in labelled:
            if label in names:
                labelled[label].append(net)
        if ground in names and supply in names:
            raise CheckError(f"{ground} and {supply} are one net")
    for label, nets in labelled.items():
        if not nets:
            raise CheckError(f"no label {label} on a conductor of {top.name}")
        if len(nets) > 1:
            raise CheckError(f"label {label} names {len(nets)} nets that are not joined")

    # the area a device must lie in: the holes of rings on the labelled nets. Rings that
    # touch only at a corner are not closed, so the merge keeps such pieces apart.
    n_safe = ring_holes(ptap.merged(True, 0), l2n, ptap, labelled[ground][0].cluster_id)
    p_safe = db.Region()
    p_rings = ntap.merged(True, 0)
    for well in nwell.each():
        well_region = db.Region(well)
        p_safe += ring_holes(p_rings.inside(well_region), l2n, ntap,
                             labelled[supply][0].cluster_id) & well_region

    # devices: the gates on one diffusion island that share a gate net
    islands = list(layers["diff"].merged().each())
    devices = {}
    for gate in gates.merged().each():
        gate_region = db.Region(gate)
        implants = [kind for kind, implant in (("nmos", "nsdm"), ("pmos", "psdm"))
                    if not (gate_region & layers[implant]).is_empty()]
        if len(implants) != 1:
            raise CheckError(f"gate at {place(gate.bbox(), um)} has {len(implants)} implants")
        island = next(index for index, polygon in enumerate(islands)
                      if polygon.bbox().overlaps(gate.bbox())
                      and not (gate_region & db.Region(polygon)).is_empty())
        net = l2n.probe_net(layers["poly"], inner_point(gate))
        key = (island, net.cluster_id if net else id(gate))
        device = devices.setdefault(key, {"kind": implants[0], "gates": db.Region(),
                                          "island": db.Region(islands[island])})
        device["gates"].insert(gate)

    problems = []
    found = {"nmos": 0, "pmos": 0}
    for device in sorted(devices.values(), key=lambda item: (item["kind"], item["gates"].bbox().left)):
        kind = device["kind"]
        found[kind] += 1
        where = place(device["gates"].bbox(), um)
        # the whole diffusion island, so a drain that runs out across the ring is caught too
        island = device["island"]
        if kind == "nmos":
            if not island.not_inside(n_safe).is_empty():
                problems.append(f"NMOS at {where} is outside a guard ring tied to {ground}")
        else:
            if not island.not_inside(nwell).is_empty():
                problems.append(f"PMOS at {where} is outside an n-well")
            elif not island.not_inside(p_safe).is_empty():
                problems.append(f"PMOS at {where} is outside a guard ring tied to {supply}")
    for kind, label in (("nmos", "NMOS"), ("pmos", "PMOS")):
        if found[kind] != expected[kind]:
            problems.append(f"{found[kind]} {label} in the layout, {expected[kind]} in the schematic")
    return problems, found


def main(argv):
    parser = argparse.ArgumentParser(description="Guard-ring check of a drawn block")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--supply", default="vdd")
    options = parser.parse_args(argv)
    try:
        problems, found = check(options.gds, options.netlist, options.top, options.kit,
                                options.ground, options.supply)
    except CheckError as error:
        print(f"guard_ring: error: {error}")
        return 2
    for problem in problems:
        print(f"guard_ring: {problem}")
    if problems:
        print(f"guard_ring: FAIL, {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print(f"guard_ring: pass, {found['nmos']} NMOS in rings tied to {options.ground}, "
          f"{found['pmos']} PMOS in rings tied to {options.supply}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
