from dataclasses import dataclass


class StageError(Exception):
    pass


@dataclass
class ArcNodes:
    pin: str
    side: dict
    states: list
    fixed: dict
    cut_off: list
    axes: dict

    @property
    def nodes(self):
        return [self.pin] + self.states


def stages(subckt):
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in subckt.devices:
        for node in (device.drain, device.source):
            find(node)
        a, b = device.drain, device.source
        if a not in subckt.rails and b not in subckt.rails:
            parent[find(a)] = find(b)
    groups = {}
    for node in parent:
        if node not in subckt.rails:
            groups.setdefault(find(node), set()).add(node)
    return sorted((sorted(g) for g in groups.values()), key=lambda g: g[0])


def _conducts(device, level):
    if level is None:
        return None
    return level == 1 if device.polarity == "n" else level == 0


def arc_nodes(subckt, pin, side):
    levels = {subckt.power: 1, subckt.ground: 0, **side}
    rails = subckt.rails

    # held devices and fixed nodes
    fixed = {}
    while True:
        changed = False
        for device in subckt.devices:
            if _conducts(device, levels.get(device.gate)) is not True:
                continue
            for node, other in ((device.drain, device.source), (device.source, device.drain)):
                if node in rails or node in fixed or node in side:
                    continue
                rail_level = levels.get(other) if (other in rails or other in fixed) else None
                if rail_level is not None:
                    fixed[node] = rail_level
                    levels[node] = rail_level
                    changed = True
        if not changed:
            break

    # nodes that the switching input reaches
    reached = set()
    frontier = [pin]
    while frontier:
        node = frontier.pop()
        for device in subckt.devices:
            if device.gate == node:
                touched = (device.drain, device.source)
            elif node in (device.drain, device.source):
                if _conducts(device, levels.get(device.gate)) is False:
                    continue
                touched = (device.drain, device.source)
            else:
                continue
            for other in touched:
                if other in rails or other in fixed or other in side or other == pin or other in reached:
                    continue
                reached.add(other)
                frontier.append(other)

    outputs = [o for o in subckt.outputs if o in reached]
    if len(outputs) != 1:
        raise StageError(f"{subckt.name}: pin {pin} with {side} reaches outputs {outputs}")

    # a reached node that neither joins the output through devices not held off, nor gates a device
    # touching such a node, is cut off too (the dead end of a stack whose stage output is fixed)
    kept = set(outputs)
    changed = True
    while changed:
        changed = False
        for device in subckt.devices:
            channel = (device.drain, device.source)
            if _conducts(device, levels.get(device.gate)) is not False:
                for a, b in (channel, channel[::-1]):
                    if a in kept and b in reached and b not in kept:
                        kept.add(b)
                        changed = True
            if device.gate in reached and device.gate not in kept and any(n in kept for n in channel):
                kept.add(device.gate)
                changed = True

    internal = {n for d in subckt.devices for n in (d.drain, d.source)} - rails
    cut_off = sorted(internal - kept - set(fixed))
    states = outputs + sorted(kept - set(outputs))

    axes = {}
    for node in states:
        terminals = set()
        for device in subckt.devices:
            if node in (device.drain, device.source):
                terminals.update((device.drain, device.gate, device.source))
        ordered = [n for n in [pin] + states if n in terminals]
        axes[node] = ordered
    return ArcNodes(pin, dict(side), states, fixed, cut_off, axes)


def probe_netlist(subckt, nodes):
    header = subckt.lines[0].split()
    extra = [n for n in nodes if n not in subckt.ports]
    lines = list(subckt.lines)
    lines[0] = " ".join(header + extra)
    return "\n".join(lines) + "\n", subckt.ports + extra
