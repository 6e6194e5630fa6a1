#!/usr/bin/env python3
"""Wire bench: the drawn conductors of a cell against their currents at the operating point."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYERS = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5",
          "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
CODES = [0, 31]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
INSTANCES = {"caetia_core": "xdut.xcore", "caetia_bias": "xdut.xbias", "caetia_cmp": "xdut.xcmp"}

# GDS layers and their stack, as in the kit's KLayout LVS deck
METALS = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
JOINS = {"mcon": ("m1",), "via": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
LANDING_UM = 0.2
DC_FLOOR_MA = 1e-3

Record = namedtuple("Record", "kind net layer carrier share box line")


class WireError(Exception):
    pass


def read_limits(path):
    """DC limits of the kit's technology LEF: mA per um of width for metals, mA per cut for vias."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    limits, layer = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) > 1:
            layer = words[1]
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and layer in LAYERS:
            limits[LAYERS[layer]] = float(words[2])
    if missing := sorted(set(LAYERS.values()) - set(limits)):
        raise WireError(f"{path} gives no DC limit for {', '.join(missing)}")
    return limits


def read_records(path):
    """Devices and conductor records that the layout script wrote beside the drawing."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    devices, records = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "device" and len(words) == 7:
                name, model, length, gate, a, b = words[1:]
                devices[name] = (model, float(length), gate, frozenset((a, b)))
            elif words[0] in ("wire", "cuts") and len(words) == 9:
                net, layer, carrier, share = words[1:5]
                box = tuple(float(word) for word in words[5:])
                share = int(share)
                layers = METALS if words[0] == "wire" else CUTS
                if layer not in layers or share < 1 or box[0] >= box[2] or box[1] >= box[3]:
                    raise ValueError
                if not all(math.isfinite(value) for value in box):
                    raise ValueError
                records.append(Record(words[0], net, layer, carrier, share, box, number))
            else:
                raise ValueError
        except ValueError:
            raise WireError(f"{path}:{number} is not a device, wire or cuts record: {line.strip()}") from None
    for record in records:
        if record.carrier in ("net", "body"):
            continue
        for name in record.carrier.split("+"):
            if name not in devices:
                raise WireError(f"{path}:{record.line} names device {name}, which no device record gives")
            if record.net not in devices[name][3]:
                raise WireError(f"{path}:{record.line} names device {name}, whose drain and source are not on "
                                f"{record.net}")
    if not records:
        raise WireError(f"{path} lists no conductor")
    return devices, records


def cross_section(edges, box, horizontal):
    """Narrowest width across a run along x (horizontal) or y of a merged rectilinear region, in
    database units so that coordinates compare exactly. The cross-section only changes at a vertex,
    so one probe between two vertex coordinates is exact. KLayout's hulls run clockwise and its
    holes anticlockwise, so the signed coordinates of the edges across a probe add up to the
    covered length."""
    low, high = (box[0], box[2]) if horizontal else (box[1], box[3])
    stops = {low, high}
    crossing = []
    for (x1, y1), (x2, y2) in edges:
        if horizontal and y1 == y2 and x1 != x2:
            crossing.append((min(x1, x2), max(x1, x2), y1 if x2 > x1 else -y1))
        elif not horizontal and x1 == x2 and y1 != y2:
            crossing.append((min(y1, y2), max(y1, y2), -x1 if y2 > y1 else x1))
        for value in ((x1, x2) if horizontal else (y1, y2)):
            if low < value < high:
                stops.add(value)
    stops = sorted(stops)
    narrowest = math.inf
    for start, end in zip(stops, stops[1:]):
        probe = (start + end) / 2
        narrowest = min(narrowest, sum(value for first, last, value in crossing if first < probe < last))
    return max(narrowest, 0.0)


class Drawing:
    """A cell's GDS with its nets from KLayout's extraction, on the layers that the check judges."""

    def __init__(self, gds, cell):
        try:
            import klayout.db as db
        except ImportError as error:
            raise WireError(f"KLayout's Python module is missing: {error}") from None
        self.db = db
        gds = Path(gds)
        if not gds.is_file():
            raise WireError(f"{gds} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise WireError(f"{gds} can't be read: {error}") from None
        top = self.layout.cell(cell)
        if top is None:
            raise WireError(f"{gds} has no cell {cell}")
        self.dbu = self.layout.dbu
        self.l2n, self.regions = self.extract(self.layout, top)
        circuit = self.l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise WireError(f"the extraction of {gds} has no circuit {cell}")
        self.nets = list(circuit.each_net())
        self.names = {net.cluster_id: net.name for net in self.nets if net.name}

        # each layer's merged shapes, with their nets, in buckets for lookups by box
        self.shapes, self.pieces = {}, {}
        for layer in list(METALS) + list(CUTS):
            by_net, pieces = {}, []
            for net in self.nets:
                region = self.l2n.shapes_of_net(net, self.regions[layer], True)
                if region.is_empty():
                    continue
                region = region if layer in CUTS else region.merged()
                by_net[net.cluster_id] = region
                pieces += [(net.cluster_id, polygon) for polygon in region.each()]
            self.shapes[layer] = by_net
            self.pieces[layer] = Buckets(pieces)

    def extract(self, layout, cell, full=True):
        """Nets of the cell. The full stack adds diffusion, poly and local interconnect, with the
        diffusion cut at the gates and the resistor bodies cut out of the poly."""
        db = self.db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {}

        def make(name, pair):
            regions[name] = l2n.make_layer(layout.layer(*pair), name)
            return regions[name]

        for name, pair in {**METALS, **CUTS}.items():
            make(name, pair)

        # a MIM's top plate (capm) is no part of the third metal under it
        capm = make("capm", (89, 44))
        regions["m3"] = regions["m3"] - capm
        l2n.register(regions["m3"], "m3_beside_capm")
        stack = [("mcon", "m1"), ("m1", "via"), ("via", "m2"), ("m2", "via2"), ("via2", "m3"),
                 ("m3", "via3"), ("via3", "m4"), (capm, "via3")]
        if full:
            diff, poly = make("diff", (65, 20)), make("poly", (66, 20))
            make("tap", (65, 44)), make("licon", (66, 44)), make("li", (67, 20))
            source_drain = diff - poly
            l2n.register(source_drain, "source_drain")
            poly_conductor = poly - make("poly_res", (66, 13))
            l2n.register(poly_conductor, "poly_conductor")
            stack += [(source_drain, "licon"), ("tap", "licon"), (poly_conductor, "licon"), ("licon", "li"),
                      ("li", "mcon")]
        for a, b in stack:
            a, b = (regions[a] if isinstance(a, str) else a), (regions[b] if isinstance(b, str) else b)
            l2n.connect(a)
            l2n.connect(b)
            l2n.connect(a, b)
        for name, pair in LABELS.items():
            if name in regions:
                l2n.connect(regions[name], l2n.make_text_layer(layout.layer(*pair), f"{name}_labels"))
        l2n.extract_netlist()
        return l2n, regions

    def box(self, box):
        return self.db.Box(*(round(value / self.dbu) for value in box))

    def under(self, layer, box):
        """Nets with shapes of the layer overlapping the box (in microns)."""
        probe = self.db.Region(self.box(box))
        return {net for net, polygon in self.pieces[layer].near(self.box(box))
                if not (self.db.Region(polygon) & probe).is_empty()}

    def width(self, net, layer, box):
        """Narrowest drawn width of the net's shapes along the whole box, in microns."""
        frame = self.box(box)
        clipped = self.db.Region()
        for owner, polygon in self.pieces[layer].near(frame):
            if owner == net:
                clipped.insert(polygon)
        clipped = (clipped & self.db.Region(frame)).merged()
        edges = [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))
                 for polygon in clipped.each() for edge in polygon.each_edge()]
        corners = (frame.left, frame.bottom, frame.right, frame.top)
        along_x = cross_section(edges, corners, True)
        along_y = cross_section(edges, corners, False)
        if frame.width() == frame.height():
            return max(along_x, along_y) * self.dbu
        return (along_x if frame.width() > frame.height() else along_y) * self.dbu

    def cut_count(self, net, layer, box):
        frame = self.box(box)
        return sum(1 for owner, polygon in self.pieces[layer].near(frame)
                   if owner == net and frame.contains(polygon.bbox().p1) and frame.contains(polygon.bbox().p2))

    def uncovered(self, net, layer, boxes):
        """Pieces of the net's shapes on the layer outside the union of the boxes."""
        shapes = self.shapes[layer].get(net)
        if shapes is None:
            return []
        cover = self.db.Region()
        for box in boxes:
            cover.insert(self.box(box))
        rest = (shapes - cover).merged()
        return [tuple(round(value * self.dbu, 3) for value in (b.left, b.bottom, b.right, b.top))
                for b in (polygon.bbox() for polygon in rest.each())]

    def cut_off(self, net, removed, kept):
        """Indices of the kept boxes that leave the net's main part once the net's shapes under the
        removed boxes are taken away, on the metal stack alone. removed and kept hold (layer, box)
        pairs. The main part is the one that holds the most kept boxes."""
        db = self.db
        layout = db.Layout()
        layout.dbu = self.dbu
        cell = layout.create_cell("body")
        cut = defaultdict(db.Region)
        for layer, box in removed:
            cut[layer].insert(self.box(box))
        for layer, pair in {**METALS, **CUTS}.items():
            region = self.shapes[layer].get(net, db.Region()) - cut[layer]
            cell.shapes(layout.layer(*pair)).insert(region)
        l2n, regions = self.extract(layout, cell, full=False)
        pieces = {layer: [] for layer in regions}
        for piece in l2n.netlist().circuit_by_name("body").each_net():
            for layer, region in regions.items():
                shapes = l2n.shapes_of_net(piece, region, True)
                if not shapes.is_empty():
                    pieces[layer].append((piece.cluster_id, shapes))
        on = []
        for layer, box in kept:
            probe = db.Region(self.box(box))
            on.append({piece for piece, region in pieces[layer] if not (region & probe).is_empty()})
        count = defaultdict(int)
        for hits in on:
            for piece in hits:
                count[piece] += 1
        main = max(count, key=count.get) if count else None
        return [index for index, hits in enumerate(on) if main not in hits]

class Buckets:
    """Polygons by the 10 um squares that their boxes touch."""

    SIZE = 10000

    def __init__(self, pieces):
        self.table = defaultdict(list)
        for index, (net, polygon) in enumerate(pieces):
            for key in self.keys(polygon.bbox()):
                self.table[key].append(index)
        self.pieces = pieces

    def keys(self, box):
        for i in range(box.left // self.SIZE, box.right // self.SIZE + 1):
            for j in range(box.bottom // self.SIZE, box.top // self.SIZE + 1):
                yield i, j

    def near(self, box):
        seen = set()
        for key in self.keys(box):
            for index in self.table.get(key, ()):
                if index not in seen and self.pieces[index][1].bbox().overlaps(box):
                    seen.add(index)
                    yield self.pieces[index]


def match_nets(drawing, records, known):
    """Extracted net of each record, the net of each name, and what is wrong with them: a box on
    no shape or on two nets, a name against the GDS label or against another record's name on the
    same net, and a name that the extracted netlist does not have."""
    errors, of_record = [], {}
    names = defaultdict(set)
    for record in records:
        nets = drawing.under(record.layer, record.box)
        where = f"line {record.line} ({record.kind} {record.net} {record.layer})"
        if not nets:
            errors.append(f"{where}: no {record.layer} shape lies under its box")
            continue
        if len(nets) > 1:
            labels = sorted(drawing.names.get(net, f"unnamed {net}") for net in nets)
            errors.append(f"{where}: its box lies on {len(nets)} nets ({', '.join(labels)})")
            continue
        net = nets.pop()
        label = drawing.names.get(net)
        if label is not None and label != record.net:
            errors.append(f"{where}: the drawing names that net {label}")
        of_record[record] = net
        names[record.net].add(net)
    for name in sorted(names):
        if name not in known:
            errors.append(f"{name} is not a net of the extracted netlist")
        if len(names[name]) > 1:
            errors.append(f"{name} lies on {len(names[name])} separate nets of the drawing")
    claimed = defaultdict(set)
    for name, nets in names.items():
        for net in nets:
            claimed[net].add(name)
    for net, owners in claimed.items():
        if len(owners) > 1:
            errors.append(f"one net of the drawing is named {', '.join(sorted(owners))} by the records")
    return of_record, {name: next(iter(nets)) for name, nets in names.items() if len(nets) == 1}, errors


def body_errors(drawing, records, of_record):
    """A body record stands only if the net's other records stay connected without it."""
    errors = []
    by_net = defaultdict(list)
    for record in records:
        if record in of_record:
            by_net[record.net].append(record)
    for net, group in sorted(by_net.items()):
        bodies = [record for record in group if record.carrier == "body"]
        others = [record for record in group if record.carrier != "body"]
        if not bodies or not others:
            continue
        removed = [(record.layer, record.box) for record in bodies]
        kept = [(record.layer, record.box) for record in others]
        lost = drawing.cut_off(of_record[others[0]], removed, kept)
        if lost:
            places = "; ".join(f"line {others[index].line} ({others[index].kind} {others[index].layer} at "
                               + " ".join(f"{value:g}" for value in others[index].box) + ")" for index in lost[:5])
            errors.append(f"the {len(bodies)} body records of {net} carry its current: without them "
                          f"{len(lost)} of its other records are cut off, {places}")
    return errors


def coverage(drawing, records, nets_of_name, dc_nets):
    """Shapes of every net with DC current that no record of the net covers."""
    boxes = defaultdict(list)
    for record in records:
        boxes[record.net, record.layer].append(record.box)
        if record.kind == "cuts":
            x1, y1, x2, y2 = record.box
            grown = (x1 - LANDING_UM, y1 - LANDING_UM, x2 + LANDING_UM, y2 + LANDING_UM)
            for metal in JOINS[record.layer]:
                boxes[record.net, metal].append(grown)
    found = []
    for name in sorted(dc_nets):
        net = nets_of_name.get(name)
        if net is None:
            continue
        for layer in list(METALS) + list(CUTS):
            for box in drawing.uncovered(net, layer, boxes[name, layer]):
                found.append((layer, name, box))
    return found


def netlist_names(netlist, cell):
    """Every net of the cell's subcircuit in the extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    names, inside = set(), False
    for line in join_continuations(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            names.update(word for word in words[2:] if "=" not in word)
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            names.update(positional[:-1])
        elif inside and words and words[0][0] in "rRcCdD":
            names.update(words[1:3])
    if not names:
        raise WireError(f"{path} has no subcircuit {cell}")
    return names


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def cell_devices(netlist, cell):
    """Transistors of the cell's subcircuit: name, drain, gate, source, model and length."""
    path = Path(netlist)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    found, inside = [], False
    for line in join_continuations(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            break
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and MOS.match(words[5]):
            length = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")]
            if len(length) != 1:
                raise WireError(f"device {words[0]} of {cell} has no length")
            found.append((words[0].lower(), words[1], words[2], words[3], words[5].removeprefix("sky130_fd_pr__"),
                          float(length[0])))
    if not found:
        raise WireError(f"{netlist} has no transistor in {cell}")
    return found


def net_currents(devices, currents):
    """Largest current that can pass through each net: what the devices draw from it or give to it."""
    into, out = {}, {}
    for name, drain, _, source, _, _ in devices:
        current = currents[name]
        for net, flow in ((drain, current), (source, -current)):
            if flow > 0:
                into[net] = into.get(net, 0.0) + flow
            else:
                out[net] = out.get(net, 0.0) - flow
    return {net: max(into.get(net, 0.0), out.get(net, 0.0)) for net in set(into) | set(out)}


def carrier_currents(drawn, devices, currents):
    """Current of each drawn device: every extracted finger with its model, length, gate and diffusion
    nets. Halves of one device drawn apart share a key, and each is given the whole."""
    found = {}
    for name, key in drawn.items():
        model, length, gate, ends = key
        fingers = [finger for finger, drain, finger_gate, source, finger_model, finger_length in devices
                   if finger_model == model and abs(finger_length - length) < 1e-3 and finger_gate == gate
                   and frozenset((drain, source)) == ends]
        if not fingers:
            raise WireError(f"drawn device {name} ({model}, l = {length:g}, gate {gate}) matches no extracted device")
        found[name] = (key, sum(abs(currents[finger]) for finger in fingers))
    return found


def carried(record, nets, carriers):
    """Current of one conductor of the record: its net's, or its devices' (a device's halves once), over its share."""
    if record.carrier == "body":
        return 0.0
    if record.carrier == "net":
        return nets.get(record.net, 0.0) / record.share
    groups = dict(carriers[name] for name in record.carrier.split("+"))
    return sum(groups.values()) / record.share


def worst_codes(records, per_code):
    """Each record's largest current over the codes, each code's nets and devices taken together.
    per_code maps a code to its (net currents, carrier currents)."""
    worst = {}
    for code, (nets, carriers) in per_code.items():
        for record in records:
            current = carried(record, nets, carriers)
            if record not in worst or current > worst[record][0]:
                worst[record] = (current, code)
    return worst


def judge(records, worst, drawing, of_record, limits):
    """Each conductor's current against its drawn capacity; returns the rows, worst first."""
    rows = []
    for record in records:
        if record.carrier == "body" or record not in worst:
            continue
        current, code = worst[record]
        net = of_record[record]
        if record.kind == "wire":
            size = drawing.width(net, record.layer, record.box)
        else:
            size = drawing.cut_count(net, record.layer, record.box)
        capacity = size * limits[record.layer]
        use = math.inf if capacity <= 0 else current / capacity
        rows.append((use, record, size, current, capacity, code))
    return sorted(rows, key=lambda row: (-row[0], row[1].line))


def operating_deck(header, netlist, devices, instance, code):
    lines = ["caetia wires: operating point for the current check", f".include {header}", f".include {netlist}",
             f".param rsel=0 tcode={code}", f".include {ROOT}/benches/macro.inc",
             f".include {ROOT}/benches/trim_pins.inc", f".include {ROOT}/benches/normal_mode.inc",
             "vpd pd_drive 0 dc 0", "iph 0 apd dc 0", ".control", "op"]
    for name, *_, model, _ in devices:
        lines.append(f"print @m.{instance}.{name}.msky130_fd_pr__{model}[id]")
        lines.append(f"print @m.{instance}.{name}.msky130_fd_pr__{model}[vds]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(log, devices, instance="xdut.xcore"):
    """Current into each drain. ngspice gives |id|, and vds times the type's sign (-1 for PMOS), so the
    drain that lies higher takes the current in."""
    readings = {}
    prefix = re.escape(f"@m.{instance}.")
    for line in log.splitlines():
        match = re.match(prefix + r"([^.]+)\.\S+\[(id|vds)\]\s*=\s*(\S+)", line.strip())
        if match:
            readings[match.group(1), match.group(2)] = float(match.group(3))
    values = {}
    for name, _, _, _, model, _ in devices:
        current, vds = readings.get((name, "id")), readings.get((name, "vds"))
        if current is None or vds is None or not math.isfinite(current) or not math.isfinite(vds):
            raise WireError(f"no drain current or vds for device {name}")
        sign = -1 if model.startswith("pfet") else 1
        values[name] = abs(current) * (1 if sign * vds >= 0 else -1)
    return values


def simulate(folder, header, netlist, devices, instance):
    """Drain current of each device in mA at each trim code."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    found = {}
    for code in CODES:
        deck = folder / f"wires_{code}.sp"
        deck.write_text(operating_deck(header, netlist, devices, instance, code))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"wires_{code}.log").write_text(log)
        if done.returncode != 0 or re.search(r"^error|simulation\(s\) aborted", log, re.I | re.M):
            raise WireError(f"the operating point at code {code} failed; see wires_{code}.log")
        found[code] = {name: 1e3 * value for name, value in read_currents(log, devices, instance).items()}
    return found


def check(cell, gds, records_path, netlist, currents, limits):
    """The whole check on one cell: currents maps each code to each device's drain current in mA.
    Returns the rows, the uncovered shapes and each code's net currents."""
    drawn, records = read_records(records_path)
    devices = cell_devices(netlist, cell)
    known = netlist_names(netlist, cell)
    drawing = Drawing(gds, cell)

    per_code = {code: (net_currents(devices, values), carrier_currents(drawn, devices, values))
                for code, values in currents.items()}
    dc_nets = {net for nets, _ in per_code.values() for net, current in nets.items() if current > DC_FLOOR_MA}

    of_record, nets_of_name, errors = match_nets(drawing, records, known)
    errors += [f"{net} carries DC current and no record names it" for net in sorted(dc_nets - set(nets_of_name))]
    if not errors:
        errors = body_errors(drawing, records, of_record)
    if errors:
        raise WireError("the records do not match the drawing:\n  " + "\n  ".join(errors))

    rows = judge(records, worst_codes(records, per_code), drawing, of_record, limits)
    uncovered = coverage(drawing, records, nets_of_name, dc_nets)
    return rows, uncovered, {code: nets for code, (nets, _) in per_code.items()}


def report(rows, uncovered, nets, path):
    lines = ["use_pct kind net layer size carrier share current_ma capacity_ma code line"]
    for use, record, size, current, capacity, code in rows:
        lines.append(f"{100 * use:8.1f} {record.kind:5s} {record.net:22s} {record.layer:5s} {size:7.3f} "
                     f"{record.carrier:18s} {record.share:3d} {current:8.4f} {capacity:8.3f} {code:3d} {record.line}")
    counts = defaultdict(int)
    for layer, net, _ in uncovered:
        counts[layer, net] += 1
    lines += ["", f"uncovered shapes: {len(uncovered)}", "layer net count"]
    for (layer, net), count in sorted(counts.items(), key=lambda item: -item[1]):
        lines.append(f"{layer:5s} {net:22s} {count:5d}")
    lines += ["", "layer net x1 y1 x2 y2"]
    for layer, net, box in uncovered:
        lines.append(f"{layer:5s} {net:22s} " + " ".join(f"{value:8.3f}" for value in box))
    lines += ["", "net " + " ".join(f"code_{code}_ma" for code in nets)]
    for net in sorted(set().union(*nets.values()), key=lambda name: -max(n.get(name, 0.0) for n in nets.values())):
        lines.append(f"{net:22s} " + " ".join(f"{values.get(net, 0.0):10.4f}" for values in nets.values()))
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="caetia_core")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--records", help="default build/layout/CELL.wires")
    parser.add_argument("--instance", help="the cell's instance in the macro bench, e.g. xdut.xcore")
    options = parser.parse_args(arguments)
    gds = Path(options.gds or ROOT / f"build/layout/{options.cell}.gds")
    records = Path(options.records or ROOT / f"build/layout/{options.cell}.wires")
    instance = options.instance or INSTANCES.get(options.cell)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"wires.py: {missing} is not set", file=sys.stderr)
        return 2
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF
    try:
        if instance is None:
            raise WireError(f"no instance of {options.cell} in the macro bench is known; give --instance")
        limits = read_limits(kit)
        read_records(records)
        devices = cell_devices(netlist, options.cell)
        currents = simulate(folder, header, netlist, devices, instance)
        rows, uncovered, nets = check(options.cell, gds, records, netlist, currents, limits)
    except (WireError, OSError, ValueError) as error:
        print(f"wires.py: {error}", file=sys.stderr)
        (folder / "wires_report.txt").write_text(f"no figures: {error}\n")
        return 1
    if not rows:
        print("wires.py: no record carries current", file=sys.stderr)
        return 1

    report(rows, uncovered, nets, folder / "wires_report.txt")
    for use, record, size, current, capacity, code in rows[:5]:
        print(f"worst: {record.kind} of {record.net} on {record.layer}, line {record.line}, {size:g} "
              f"({record.carrier}/{record.share}, code {code}): {current:.3f} mA against {capacity:.3f} mA")
    for layer, net, box in uncovered:
        print(f"uncovered: {layer} of {net} at " + " ".join(f"{value:g}" for value in box))
    print(f"overloaded = {sum(1 for row in rows if row[0] > 1)}")
    print(f"worst_use_pct = {100 * rows[0][0]:.4g}")
    print(f"iavdd_ma = {max(values.get('avdd', 0.0) for values in nets.values()):.4g}")
    print(f"uncovered = {len(uncovered)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
