"""The loop bench's opened copy against the macro in its application."""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches/loop.sp"
APPLICATION = [ROOT / "benches/macro.inc", ROOT / "benches/trim_pins.inc", ROOT / "benches/normal_mode.inc"]
MACRO = "xdut"
CONTROLLER = "xdut.xctrl"

# the probe's sources, and the bench's own stimuli with the level they must hold
PROBE = {"vprobe_p", "vprobe_n", "iprobe_p", "iprobe_n"}
STIMULI = {"iph_l": None, "vpd_l": 0.0}
MEASURES = {"bvod", "bvod_l"}

# the comparator's output reaches only the controller, which the copy replaces by one gate
CONTROLLER_INPUT_LOAD = "xload_l"
TWO_NODES = set("rcvib")


class CopyError(Exception):
    pass


def logical_lines(path, title):
    """Lines of a SPICE file with continuations joined, comments and .control blocks dropped."""
    if not path.is_file():
        raise CopyError(f"{path} is missing")
    lines, control = [], False
    for number, text in enumerate(path.read_text().splitlines()):
        if number == 0 and title:
            continue
        stripped = text.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            control = not lowered.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CopyError(f"{path}: a continuation with no line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element(line):
    words = line.lower().split()
    name, kind = words[0], words[0][0]
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        last = plain[-1]
        return name, words[1:last], " ".join(words[last:])
    if kind in TWO_NODES:
        if len(words) < 4:
            raise CopyError(f"unreadable element: {line}")
        return name, words[1:3], " ".join(words[3:])
    raise CopyError(f"an element of a kind that the comparison does not know: {line}")


def read_netlist(paths, title):
    """Top-level elements, subcircuits and .param assignments of the files, with their includes."""
    top, subcircuits, parameters = {}, {}, {}
    pending = [(path, title) for path in paths]
    while pending:
        path, has_title = pending.pop(0)
        current = None
        for line in logical_lines(path, has_title):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                pending.append(((path.parent / words[1].strip("'\"")).resolve(), False))
            elif keyword == ".subckt":
                current = subcircuits[words[1].lower()] = {"ports": [word.lower() for word in words[2:]], "elements": {}}
            elif keyword == ".ends":
                current = None
            elif keyword == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                    parameters[name.lower()] = value.strip("{}")
            elif keyword.startswith("."):
                continue
            else:
                name, nodes, value = element(line)
                elements = current["elements"] if current is not None else top
                if name in elements:
                    raise CopyError(f"{path}: {name} appears twice")
                elements[name] = (nodes, value)
    return top, subcircuits, parameters


def flatten_macro(top, subcircuits):
    """The application with the macro's instance opened one level, its nets named xdut.NET."""
    if MACRO not in top:
        raise CopyError(f"the application has no instance {MACRO}")
    nodes, value = top.pop(MACRO)
    cell = subcircuits.get(value.split()[0])
    if cell is None or len(cell["ports"]) != len(nodes):
        raise CopyError(f"{MACRO} does not match a subcircuit of its ports")
    ports = dict(zip(cell["ports"], nodes))
    for name, (inner, inner_value) in cell["elements"].items():
        mapped = [node if node == "0" else ports.get(node, f"{MACRO}.{node}") for node in inner]
        top[f"{MACRO}.{name}"] = (mapped, inner_value)
    return top


def controller_only(macro):
    """Elements that reach the analog part only through the controller: the trim, range and clock pins."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for name, (nodes, _) in macro.items():
        if name == CONTROLLER:
            continue
        joined = [node for node in nodes if node != "0"]
        for node in joined[1:]:
            parent[root(node)] = root(joined[0])
    analog = {root(node) for name in ("xdut.xbias", "xdut.xcore", "xdut.xcmp") for node in macro[name][0] if node != "0"}
    return {name for name, (nodes, _) in macro.items()
            if name != CONTROLLER and not any(root(node) in analog for node in nodes if node != "0")}


def evaluate(expression, parameters, values, depth=0):
    """A .param expression, with the given values in place of the file's own."""
    if depth > 20:
        raise CopyError(f"{expression} does not resolve")
    names = {}
    for word in set(re.findall(r"[a-z_]\w*", expression.lower())) - {"floor"}:
        if word in values:
            names[word] = values[word]
        elif word in parameters:
            names[word] = evaluate(parameters[word], parameters, values, depth + 1)
        else:
            raise CopyError(f"{word} in {expression} has no value")
    try:
        return float(eval(expression.lower(), {"__builtins__": {}, "floor": math.floor}, names))
    except (SyntaxError, NameError, TypeError, ZeroDivisionError):
        raise CopyError(f"{expression} is not an expression that the comparison reads") from None


def dc_level(value, parameters, values):
    words = value.split()
    if len(words) < 2 or words[0] != "dc":
        raise CopyError(f"'{value}' is not a dc source")
    return evaluate(words[1].strip("{}"), parameters, values)


def normal_mode_level(net, rsel, tcode, dvdd):
    """What the controller drives in normal mode with the search in reset."""
    if net.startswith("s") and net[1:].isdigit():
        return dvdd * (int(net[1:]) == rsel)
    if net.startswith("c") and net[1:].isdigit():
        return dvdd * ((tcode >> int(net[1:])) & 1)
    if net in ("half", "cmp_clk"):
        return 0.0
    raise CopyError(f"the controller drives {net}, which the comparison has no level for")


def compare(copy_path=LOOP):
    """Every difference between the opened copy and the macro, as sentences; none for a faithful copy."""
    macro, subcircuits, _ = read_netlist(APPLICATION, title=False)
    macro = flatten_macro(macro, subcircuits)
    copy, copy_subcircuits, parameters = read_netlist([copy_path], title=True)
    if any(value.split()[0] == "caetia" for _, value in copy.values()) or "caetia" in copy_subcircuits:
        return ["the deck still holds the macro"]

    # copy nets by name, then the probe's driving side onto its loaded side
    nets = {node for nodes, _ in macro.values() for node in nodes}

    def mapped(node):
        if node == "0":
            return node
        base = node[:-2] if node.endswith("_l") else node
        for candidate in (base, f"{MACRO}.{base}"):
            if candidate in nets:
                return candidate
        return None

    joins, differences = {}, []
    for name in ("vprobe_p", "vprobe_n"):
        if name not in copy:
            differences.append(f"the probe source {name} is missing")
            continue
        (loaded, driving), value = copy[name]
        if value.split()[:2] != ["dc", "0"]:
            differences.append(f"{name} is not 0 V at dc")
        joins[driving] = mapped(loaded)

    def copy_nodes(nodes):
        return [joins[node] if node in joins else mapped(node) for node in nodes]

    # instance by instance: loads, pin drivers, bias, core, comparator
    skipped = controller_only(macro) | {CONTROLLER} | MEASURES
    for name, (nodes, value) in sorted(macro.items()):
        if name in skipped:
            continue
        twin = f"{name.split('.')[-1]}_l"
        if twin not in copy:
            differences.append(f"{name} has no {twin} in the copy")
            continue
        twin_nodes, twin_value = copy[twin]
        if copy_nodes(twin_nodes) != nodes:
            differences.append(f"{twin} connects {' '.join(twin_nodes)}, against {name} on {' '.join(nodes)}")
        if twin_value != value:
            differences.append(f"{twin} is '{twin_value}', against {name} '{value}'")

    # the controller's outputs: a 50 Ohm resistor from a source at its normal-mode level, or from ground
    controller_nets = set(macro[CONTROLLER][0])
    analog_nets = {node for name in ("xdut.xbias", "xdut.xcore", "xdut.xcmp") for node in macro[name][0]}
    driven = sorted(net for net in controller_nets & analog_nets
                    if net.startswith(f"{MACRO}.") and net != f"{MACRO}.cmp_q")
    sources = {nodes[0]: (name, value) for name, (nodes, value) in copy.items() if name[0] == "v" and nodes[1] == "0"}
    drivers = set()
    for net in driven:
        local = f"{net.split('.')[-1]}_l"
        resistors = [(name, nodes, value) for name, (nodes, value) in copy.items() if name[0] == "r" and local in nodes]
        if len(resistors) != 1 or resistors[0][2] != "50":
            differences.append(f"{local} is not driven through one 50 Ohm resistor")
            continue
        name, nodes, _ = resistors[0]
        drivers.add(name)
        far = nodes[0] if nodes[1] == local else nodes[1]
        if far != "0" and far not in sources:
            differences.append(f"{name} leads to {far}, which no source drives")
            continue
        if far != "0":
            drivers.add(sources[far][0])
        for rsel in range(6):
            for tcode in (0, 5, 16, 27, 31):
                values = {"rsel": rsel, "tcode": tcode, "dvdd": 1.8, "vdd": 1.8}
                level = 0.0 if far == "0" else dc_level(sources[far][1], parameters, values)
                expected = normal_mode_level(net.split(".")[-1], rsel, tcode, 1.8)
                if abs(level - expected) > 1e-9:
                    differences.append(f"{local} sits at {level:g} V at rsel={rsel}, tcode={tcode}, not {expected:g} V")

    # the bench's own sources
    for name, level in STIMULI.items():
        if name not in copy:
            differences.append(f"the stimulus {name} is missing")
        elif level is not None and dc_level(copy[name][1], parameters, {"dvdd": 1.8, "vdd": 1.8}) != level:
            differences.append(f"{name} is not at {level:g} V")

    # nothing else in the copy
    matched = {f"{name.split('.')[-1]}_l" for name in macro if name not in skipped}
    extra = set(copy) - matched - drivers - PROBE - set(STIMULI) - MEASURES - {CONTROLLER_INPUT_LOAD}
    differences += [f"{name} has no counterpart in the macro" for name in sorted(extra)]
    return differences


def planted(tmp_path, text):
    path = tmp_path / "loop.sp"
    path.write_text(text)
    return compare(path)


def test_the_copy_matches_the_macro():
    assert compare() == []


def test_the_macro_left_the_deck():
    top, subcircuits, _ = read_netlist([LOOP], title=True)
    assert not any(value.split()[0] == "caetia" for _, value in top.values())
    assert ".include" not in LOOP.read_text().lower()


def test_the_copy_without_its_next_stage_fails(tmp_path):
    text = LOOP.read_text()
    assert text.count("cloadp_l outp_l 0 0.5p\n") == 1 and text.count("cloadn_l outn_l 0 0.5p\n") == 1
    found = planted(tmp_path, text.replace("cloadp_l outp_l 0 0.5p\n", "").replace("cloadn_l outn_l 0 0.5p\n", ""))
    assert "cloadp has no cloadp_l in the copy" in found
    assert "cloadn has no cloadn_l in the copy" in found


def test_a_smaller_load_fails(tmp_path):
    found = planted(tmp_path, LOOP.read_text().replace("cloadn_l outn_l 0 0.5p", "cloadn_l outn_l 0 0.25p"))
    assert found == ["cloadn_l is '0.25p', against cloadn '0.5p'"]


def test_swapped_comparator_inputs_fail(tmp_path):
    text = LOOP.read_text()
    line = "xcmp_l dvdd 0 cmp_clk_l outp_l outn_l cmp_q_l caetia_cmp"
    assert text.count(line) == 1
    found = planted(tmp_path, text.replace(line, "xcmp_l dvdd 0 cmp_clk_l outn_l outp_l cmp_q_l caetia_cmp"))
    assert len(found) == 1 and found[0].startswith("xcmp_l connects")


def test_a_probe_on_the_wrong_side_fails(tmp_path):
    text = LOOP.read_text()
    assert text.count("vprobe_n outn_l drvn_l") == 1
    found = planted(tmp_path, text.replace("vprobe_n outn_l drvn_l", "vprobe_n outp_l drvn_l"))
    assert any(line.startswith("xcore_l connects") for line in found)


def test_a_wrong_range_select_fails(tmp_path):
    text = LOOP.read_text()
    assert text.count("s1_level={dvdd*(rsel==1)}") == 1
    found = planted(tmp_path, text.replace("s1_level={dvdd*(rsel==1)}", "s1_level={dvdd*(rsel==2)}"))
    assert "s1_l sits at 0 V at rsel=1, tcode=0, not 1.8 V" in found


def test_an_extra_element_fails(tmp_path):
    found = planted(tmp_path, LOOP.read_text().replace("* supplies\n", "* supplies\ncextra_l outp_l 0 10f\n"))
    assert found == ["cextra_l has no counterpart in the macro"]


def test_the_macro_back_in_the_deck_fails(tmp_path):
    text = LOOP.read_text().replace("* supplies\n", f".include {ROOT}/benches/macro.inc\n* supplies\n")
    assert planted(tmp_path, text) == ["the deck still holds the macro"]


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(CopyError):
        compare(tmp_path / "loop.sp")


def test_an_unknown_element_fails(tmp_path):
    with pytest.raises(CopyError):
        planted(tmp_path, LOOP.read_text().replace("* supplies\n", "* supplies\nlstray outp_l 0 1n\n"))
