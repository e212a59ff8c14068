"""Magic's flat extraction of a drawn leaf, merged back into the devices of its schematic.

Magic writes one device a finger. Every bank is written back as its schematic instance, with its name and
multipliers, so that probes and mismatch draws stay as in the schematic, and with the junction areas that Magic
found on each net shared out per finger. A dummy whose body is on another net stays a device. A subcircuit of
the schematic (a squarer of a piece) keeps its instance, now of a subcircuit CELL_INSTANCE of its own extracted
devices, so that probes such as @m.xp0.xsq.xm4 reach the same device; the layout labels its inner nets
INSTANCE_NET.
"""

import argparse
import collections
import pathlib
import sys

TOLERANCE = 1e-3
RESISTOR_TOLERANCE = 1e-3


class NetlistError(Exception):
    pass


def lines_of(text):
    """Logical lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def subcircuit(text, name=None):
    """(name, ports, devices, capacitors) of one subcircuit; devices are (name, nodes, model, params)."""
    found = None
    devices, capacitors = [], []
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is None and (name is None or words[1] == name):
                found = (words[1], words[2:])
            continue
        if head == ".ends":
            if found:
                break
            continue
        if found is None:
            continue
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0], nodes[:-1], nodes[-1], params))
        elif head.startswith("c"):
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"unexpected element in {found[0]}: {line}")
    if found is None:
        raise NetlistError(f"no subcircuit {name or ''} found")
    return found[0], found[1], devices, capacitors


KIT = "sky130_fd_pr__"


def flatten(schematic_text, cell, library_text):
    """Ports and kit devices of cell, with the devices of its subcircuits brought up. Each device is
    (owner, name, nodes, model, params): owner is the instance that holds it, or None. Also returns each
    instance as (name, master, its nodes, the master's ports)."""
    _, ports, devices, wires = subcircuit(schematic_text, cell)
    if wires:
        raise NetlistError(f"the schematic of {cell} still holds capacitors: {[w[:2] for w in wires]}")
    flat, instances = [], []
    for name, nodes, model, params in devices:
        if model.startswith(KIT):
            flat.append((None, name, nodes, model, params))
            continue
        master, inner_ports, inner, inner_wires = subcircuit(library_text, model)
        if inner_wires or any(not device[2].startswith(KIT) for device in inner):
            raise NetlistError(f"{master} holds more than kit devices")
        if len(inner_ports) != len(nodes):
            raise NetlistError(f"{name} has {len(nodes)} nodes, {master} has {len(inner_ports)} ports")
        outer = dict(zip(inner_ports, nodes))
        for inner_name, inner_nodes, inner_model, inner_params in inner:
            mapped = [outer.get(node, f"{name}_{node}") for node in inner_nodes]
            flat.append((name, inner_name, mapped, inner_model, inner_params))
        instances.append((name, master, nodes, inner_ports))
    return ports, flat, instances


def is_resistor(model):
    return model.startswith(KIT + "res_")


def resistors(schematic, extracted):
    """The schematic's resistors, each matched to one drawn resistor on the same nets. A drawn resistor keeps the
    schematic's length, since the length that Magic reads along a bent body is only checked against it."""
    wanted = [device for device in schematic if is_resistor(device[2])]
    found = [device for device in extracted if is_resistor(device[2])]
    if len(found) != len(wanted):
        raise NetlistError(f"{len(found)} resistors drawn, {len(wanted)} in the schematic")
    left = list(wanted)
    for name, nodes, model, params in found:
        a, b, bulk = nodes
        if "#" in "".join(nodes):
            raise NetlistError(f"{name} touches an unlabelled net: {nodes}")
        match = next((device for device in left if device[2] == model and device[1][2] == bulk
                      and sorted(device[1][:2]) == sorted((a, b))), None)
        if match is None:
            raise NetlistError(f"{name} {' '.join(nodes)} {model} is in no schematic instance")
        drawn, meant = number(params["l"]), number(match[3]["l"])
        if abs(drawn - meant) > RESISTOR_TOLERANCE * meant:
            raise NetlistError(f"{match[0]}: l={drawn:g} drawn, l={meant:g} in the schematic")
        left.remove(match)
    return wanted


def merge(schematic_text, extracted_text, cell, library_text=""):
    ports, flat, instances = flatten(schematic_text, cell, library_text)
    schematic = [(f"{owner}/{name}" if owner else name, nodes, model, params)
                 for owner, name, nodes, model, params in flat]
    resistor_owners = {f"{owner}/{name}" if owner else name: owner for owner, name, _, _, _ in flat}
    _, found_ports, extracted, capacitors = subcircuit(extracted_text)
    if sorted(found_ports) != sorted(ports):
        raise NetlistError(f"ports differ: schematic {ports}, layout {found_ports}")
    kept_resistors = resistors(schematic, extracted)
    schematic = [device for device in schematic if not is_resistor(device[2])]
    owners = [owner for owner, _, _, model, _ in flat if not is_resistor(model)]
    extracted = [device for device in extracted if not is_resistor(device[2])]

    # diffusion of every net, whatever device Magic gave it to; a shorted dummy is left out, since Magic gives it
    # the whole of its net, taps of the same implant included
    area = collections.Counter()
    perimeter = collections.Counter()
    for _, nodes, model, params in extracted:
        drain, gate, source, _ = nodes
        if drain == source == gate:
            continue
        area[drain, model] += float(params.get("ad", 0))
        perimeter[drain, model] += float(params.get("pd", 0))
        area[source, model] += float(params.get("as", 0))
        perimeter[source, model] += float(params.get("ps", 0))

    units = collections.Counter()
    dummies = collections.Counter()
    for name, nodes, model, params in extracted:
        drain, gate, source, body = nodes
        if "#" in "".join(nodes):
            raise NetlistError(f"{name} touches an unlabelled net: {nodes}")
        size = (model, round(float(params["w"]), 3), round(float(params["l"]), 3))
        if drain == source == gate:
            if body != drain:
                dummies[(drain, body) + size] += 1
            continue
        match = None
        for instance, inner, master, values in schematic:
            if master != model or inner[1] != gate or inner[3] != body:
                continue
            if sorted((inner[0], inner[2])) != sorted((drain, source)):
                continue
            if abs(number(values["w"]) - size[1]) > TOLERANCE or abs(number(values["l"]) - size[2]) > TOLERANCE:
                continue
            wanted = int(values.get("m", 1))
            if units[instance] < wanted:
                match = instance
                break
            match = match or instance
        if match is None:
            raise NetlistError(f"{name} {' '.join(nodes)} {model} w={size[1]} l={size[2]} is in no schematic instance")
        units[match] += 1

    for instance, _, _, values in schematic:
        if units[instance] != int(values.get("m", 1)):
            raise NetlistError(f"{instance}: {units[instance]} fingers drawn, m={values.get('m', 1)} in the schematic")

    # each finger's share of its nets' diffusion
    share = collections.Counter()
    for instance, inner, master, values in schematic:
        share[inner[0], master] += int(values.get("m", 1))
        share[inner[2], master] += int(values.get("m", 1))
    for (net, _, model, _, _), count in dummies.items():
        share[net, model] += 2 * count

    body = {None: []}
    for owner, (instance, inner, master, values) in zip(owners, schematic):
        drain, gate, source, bulk = inner
        kept = {key: value for key, value in values.items() if key not in ("ad", "as", "pd", "ps")}
        d, s = (drain, master), (source, master)
        junction = (f"ad={area[d] / share[d]:.6g} as={area[s] / share[s]:.6g} "
                    f"pd={perimeter[d] / share[d]:.6g} ps={perimeter[s] / share[s]:.6g}")
        sizes = " ".join(f"{key}={value}" for key, value in kept.items())
        body.setdefault(owner, []).append((instance.split("/")[-1], [drain, gate, source, bulk],
                                           f"{master} {sizes} {junction}"))
    for instance, nodes, model, values in kept_resistors:
        sizes = " ".join(f"{key}={value}" for key, value in values.items())
        body.setdefault(resistor_owners[instance], []).append((instance.split("/")[-1], nodes, f"{model} {sizes}"))
    for i, ((net, bulk, model, w, l), count) in enumerate(sorted(dummies.items())):
        n = (net, model)
        junction = (f"ad={area[n] / share[n]:.6g} as={area[n] / share[n]:.6g} "
                    f"pd={perimeter[n] / share[n]:.6g} ps={perimeter[n] / share[n]:.6g}")
        body[None].append((f"xdummy{i}", [net, net, net, bulk], f"{model} w={w:g} l={l:g} m={count} {junction}"))

    # a capacitor on an inner net of a subcircuit goes inside it, which gains a port for any other net it needs;
    # one between the inner nets of two subcircuits stays at the top, and each gains a port for its own net
    inner_of = {}
    for name, _, nodes, inner_ports in instances:
        outer = dict(zip(nodes, inner_ports))
        for owner, _, device_nodes, _, _ in flat:
            if owner == name:
                for node in device_nodes:
                    if node not in outer:
                        inner_of[node] = name
    extra = {name: [] for name, *_ in instances}
    wiring = {None: []}
    # Magic writes the capacitors in no fixed order; sorted, the netlist is the same on every build
    for a, b, value in sorted((min(a, b), max(a, b), value) for a, b, value in capacitors):
        if "#" in a + b:
            raise NetlistError(f"a capacitor touches an unlabelled net: {a} {b}")
        owners_of = {inner_of[net] for net in (a, b) if net in inner_of}
        owner = owners_of.pop() if len(owners_of) == 1 else None
        for net in (a, b):
            holder = owner or inner_of.get(net)
            if not holder:
                continue
            nodes = next(nodes for name, _, nodes, _ in instances if name == holder)
            if (net not in inner_of or not owner) and net not in nodes and net not in extra[holder]:
                extra[holder].append(net)
        wiring.setdefault(owner, []).append((a, b, value))

    lines = []
    for name, master, nodes, inner_ports in instances:
        local = dict(zip(nodes, inner_ports))
        local.update({net: net[len(name) + 1:] for net, owner in inner_of.items() if owner == name})
        # a net of the level above may share its name with a port or an inner net here
        taken = set(local.values())
        local.update({net: f"outer_{net}" if net in taken else net for net in extra[name] if net not in local})
        rename = lambda net: local.get(net, net)
        lines.append(f".subckt {cell}_{name} {' '.join(inner_ports + [rename(net) for net in extra[name]])}")
        for instance, device_nodes, rest in body.get(name, []):
            lines.append(f"{instance} {' '.join(rename(node) for node in device_nodes)} {rest}")
        for i, (a, b, value) in enumerate(wiring.get(name, [])):
            lines.append(f"cw{i} {rename(a)} {rename(b)} {value:.6g}")
        lines.append(f".ends {cell}_{name}")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    for instance, device_nodes, rest in body[None]:
        lines.append(f"{instance} {' '.join(device_nodes)} {rest}")
    for name, master, nodes, _ in instances:
        lines.append(f"{name} {' '.join(nodes + extra[name])} {cell}_{name}")
    for i, (a, b, value) in enumerate(wiring[None]):
        lines.append(f"cw{i} {a} {b} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--library", nargs="*", default=[], help="schematics of the subcircuits")
    args = parser.parse_args(argv)
    cell = pathlib.Path(args.schematic).stem
    try:
        library = "\n".join(pathlib.Path(path).read_text() for path in args.library)
        text = merge(pathlib.Path(args.schematic).read_text(), pathlib.Path(args.extracted).read_text(), cell,
                     library)
    except (NetlistError, OSError) as error:
        sys.exit(f"{cell}: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell}, extracted by Magic from its drawn layout, each finger merged into its "
                   f"schematic instance\n" + text)


if __name__ == "__main__":
    main()
