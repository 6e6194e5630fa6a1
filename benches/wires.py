#!/usr/bin/env python3
"""Wire bench: the drawn core's conductors against their currents at the operating point."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIRES = ROOT / "build/layout/caetia_core.wires"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYERS = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5",
          "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
CODES = [0, 31]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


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


def read_wires(path):
    """Devices and conductors that the layout script wrote."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    devices, conductors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "device" and len(words) == 7:
                name, model, length, gate, a, b = words[1:]
                devices[name] = (model, float(length), gate, frozenset((a, b)))
            elif words[0] in ("wire", "cuts") and len(words) == 6:
                net, layer, size, carrier, share = words[1:]
                size, share = float(size), int(share)
                if size <= 0 or share < 1:
                    raise ValueError
                conductors.append((words[0], net, layer, size, carrier, share, number))
            else:
                raise ValueError
        except ValueError:
            raise WireError(f"{path}:{number} is not a device, wire or cuts line: {line.strip()}") from None
    for kind, net, layer, size, carrier, share, number in conductors:
        for name in carrier.split("+") if carrier != "net" else []:
            if name not in devices:
                raise WireError(f"{path}:{number} names device {name}, which no device line gives")
    if not conductors:
        raise WireError(f"{path} lists no conductor")
    return devices, conductors


def core_devices(netlist):
    """Transistors of the subcircuit caetia_core: name, drain, gate, source, model and length."""
    text = Path(netlist).read_text()
    found, inside, line = [], False, ""
    lines = text.splitlines() + [""]
    for raw in lines:
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        words = line.split()
        if words[:2] == [".subckt", "caetia_core"]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            break
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and MOS.match(words[5]):
            length = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")]
            if len(length) != 1:
                raise WireError(f"device {words[0]} of caetia_core has no length")
            found.append((words[0].lower(), words[1], words[2], words[3], words[5].removeprefix("sky130_fd_pr__"),
                          float(length[0])))
        line = raw
    if not found:
        raise WireError(f"{netlist} has no transistor in caetia_core")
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


def carrier_currents(layout, devices, currents):
    """Current of each drawn device: every extracted finger with its model, length, gate and diffusion
    nets. Halves of one device drawn apart share a key, and each is given the whole."""
    found = {}
    for name, key in layout.items():
        model, length, gate, ends = key
        fingers = [finger for finger, drain, finger_gate, source, finger_model, finger_length in devices
                   if finger_model == model and abs(finger_length - length) < 1e-3 and finger_gate == gate
                   and frozenset((drain, source)) == ends]
        if not fingers:
            raise WireError(f"drawn device {name} ({model}, l = {length:g}, gate {gate}) matches no extracted device")
        found[name] = (key, sum(abs(currents[finger]) for finger in fingers))
    return found


def carried(carrier, net, nets, carriers):
    """Current through a conductor: the net's whole current, or the devices' named with + between them."""
    if carrier == "net":
        return nets.get(net, 0.0)
    groups = dict(carriers[name] for name in carrier.split("+"))
    return sum(groups.values())


def judge(conductors, nets, carriers, limits):
    """Each conductor's current against its capacity; returns the rows, worst first."""
    rows = []
    for kind, net, layer, size, carrier, share, number in conductors:
        if layer not in limits:
            raise WireError(f"line {number}: the kit's LEF gives {layer} no DC limit")
        if (kind == "cuts") != layer.startswith(("mcon", "via")):
            raise WireError(f"line {number}: {kind} on {layer}")
        current = carried(carrier, net, nets, carriers) / share
        capacity = size * limits[layer]
        rows.append((current / capacity, kind, net, layer, size, carrier, share, current, capacity))
    return sorted(rows, reverse=True)


def operating_deck(header, netlist, devices, code):
    lines = ["caetia wires: operating point for the current check", f".include {header}", f".include {netlist}",
             f".param rsel=0 tcode={code}", f".include {ROOT}/benches/macro.inc",
             f".include {ROOT}/benches/trim_pins.inc", f".include {ROOT}/benches/normal_mode.inc",
             "vpd pd_drive 0 dc 0", "iph 0 apd dc 0", ".control", "op"]
    for name, *_, model, _ in devices:
        lines.append(f"print @m.xdut.xcore.{name}.msky130_fd_pr__{model}[id]")
        lines.append(f"print @m.xdut.xcore.{name}.msky130_fd_pr__{model}[vds]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(log, devices):
    """Current into each drain. ngspice gives |id|, and vds times the type's sign (-1 for PMOS), so the
    drain that lies higher takes the current in."""
    readings = {}
    for line in log.splitlines():
        match = re.match(r"@m\.xdut\.xcore\.([^.]+)\.\S+\[(id|vds)\]\s*=\s*(\S+)", line.strip())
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


def simulate(folder, header, netlist, devices):
    """Largest drain current of each device over the trim codes' extremes."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    worst = {}
    for code in CODES:
        deck = folder / f"wires_{code}.sp"
        deck.write_text(operating_deck(header, netlist, devices, code))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"wires_{code}.log").write_text(log)
        if done.returncode != 0 or re.search(r"^error|simulation\(s\) aborted", log, re.I | re.M):
            raise WireError(f"the operating point at code {code} failed; see wires_{code}.log")
        for name, value in read_currents(log, devices).items():
            if abs(value) > abs(worst.get(name, 0.0)):
                worst[name] = value
            else:
                worst.setdefault(name, value)
    return worst


def report(rows, nets, path):
    lines = ["use_pct kind net layer size carrier share current_ma capacity_ma"]
    for use, kind, net, layer, size, carrier, share, current, capacity in rows:
        lines.append(f"{100 * use:8.1f} {kind:5s} {net:22s} {layer:5s} {size:7.3f} {carrier:18s} {share:3d} "
                     f"{current:8.4f} {capacity:8.3f}")
    lines.append("")
    lines.append("net current_ma")
    for net, current in sorted(nets.items(), key=lambda item: -item[1]):
        lines.append(f"{net:22s} {current:8.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF
    except KeyError as missing:
        print(f"wires.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        limits = read_limits(kit)
        layout, conductors = read_wires(WIRES)
        devices = core_devices(netlist)
        currents = {name: 1e3 * value for name, value in simulate(folder, header, netlist, devices).items()}
        nets = net_currents(devices, currents)
        rows = judge(conductors, nets, carrier_currents(layout, devices, currents), limits)
    except (WireError, OSError, ValueError) as error:
        print(f"wires.py: {error}", file=sys.stderr)
        return 1

    report(rows, nets, folder / "wires_report.txt")
    for use, kind, net, layer, size, carrier, share, current, capacity in rows[:5]:
        print(f"worst: {kind} of {net} on {layer}, {size:g} ({carrier}/{share}): "
              f"{current:.3f} mA against {capacity:.3f} mA")
    print(f"overloaded = {sum(1 for row in rows if row[0] > 1)}")
    print(f"worst_use_pct = {100 * rows[0][0]:.4g}")
    print(f"iavdd_ma = {nets.get('avdd', 0.0):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
