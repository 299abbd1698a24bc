import re

import numpy as np

from lowland.measure import crossings
from lowland.noise import NoiseSession, device_parts
from lowland.openloop import driven_nodes, instance_nodes, top_nodes

START = 1e3
# gate overdrive above which a transistor counts as conducting in the path trace
THRESHOLD = 0.35
STOP = 1e9


def devices(body, cells):
    """Every transistor and resistor of the deck, flattened one level, as (name, kind, nets).

    A transistor's nets are its drain, gate and source; a resistor's its two ends.
    """
    found = []

    def add(name, words, rename):
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = re.search(r"([np]fet)", model)
        if kind:
            found.append((name, kind.group(1), [rename(net) for net in words[1:4]]))
        elif "res_" in model:
            found.append((name, "res", [rename(net) for net in words[1:3]]))

    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        if words[-1] in cells:
            ports = cells[words[-1]].split("\n", 1)[0].split()[2:]
            mapping = dict(zip(ports, words[1:-1]))
            for inner in cells[words[-1]].splitlines()[1:]:
                parts = inner.split("$")[0].split()
                if parts and parts[0][0].lower() == "x":
                    add(f"{words[0]}.{parts[0]}", parts,
                        lambda net, mapping=mapping, top=words[0]: mapping.get(net, f"{top}.{net}"))
        else:
            add(words[0], words, lambda net: net)
    return found


def critical_path(edges, final, found, held, level):
    """The crossings that set a final crossing, traced back through the gates that switched it.

    A node's crossing is set by the latest crossing, before it, of a gate of a transistor that
    conducts then and whose channel reaches the node through conducting channels without
    crossing a held net (a supply or a source). The nodes on those channels that cross in
    between belong to the path as well. The trace ends at a node whose gates did not switch
    before it. level(net, time) gives a net's voltage.
    """
    by_node = {}
    for edge in edges:
        by_node.setdefault(edge[1], []).append(edge)

    def conducting(kind, nets, instant):
        if kind == "res":
            return True
        drain, gate, source = (level(net, instant) for net in nets)
        if kind == "nfet":
            return gate - min(drain, source) > THRESHOLD
        return max(drain, source) - gate > THRESHOLD

    path = [final]
    while True:
        instant, node = path[-1][0], path[-1][1]
        live = [(kind, nets) for _, kind, nets in found if conducting(kind, nets, instant)]
        group, stack, inputs = {node}, [node], set()
        while stack:
            member = stack.pop()
            for kind, nets in live:
                ends = nets if kind == "res" else [nets[0], nets[2]]
                if member not in ends:
                    continue
                if kind != "res":
                    inputs.add(nets[1])
                for other in ends:
                    if other not in group and other not in held:
                        group.add(other)
                        stack.append(other)
        earlier = [edge for net in inputs - group for edge in by_node.get(net, []) if edge[0] < instant]
        if not earlier:
            return sorted(path)
        cause = max(earlier)
        # the edge also crosses the nodes that channels join to this one, such as a mux's inner nodes
        for member in group - {node}:
            between = [edge for edge in by_node.get(member, []) if cause[0] < edge[0] < instant]
            if between:
                path.append(max(between))
        path.append(cause)


def switching_nodes(body, cells):
    """Every net of the deck that no source holds, with the inner nets of the project's cells."""
    return sorted((top_nodes(body) | instance_nodes(body, cells)) - driven_nodes(body) - set(cells))


def trace(time, voltages, vdd, start, stop):
    """Every mid-supply crossing of every node between start and stop, in time order.

    Returns (time, node, slew in V/s) for each.
    """
    found = []
    for node, values in voltages.items():
        for edge in ("rise", "fall"):
            for instant in crossings(time, values, vdd / 2, edge):
                if start <= instant <= stop:
                    found.append((float(instant), node, slew_at(time, values, instant)))
    return sorted(found)


def slew_at(time, values, instant):
    index = int(np.clip(np.searchsorted(time, instant), 1, len(time) - 1))
    return float((values[index] - values[index - 1]) / (time[index] - time[index - 1]))


def edge_noise(bench, name, body, nodes, time, voltages, edges, vdd):
    """Timing noise that each traced crossing takes from the devices on its node.

    At each crossing every node is held at its voltage then, so the current the held node
    draws is the one charging it in the transient. Noise current i on a node that moves at
    current I shifts the crossing by the charge it adds over the run-up to mid-supply,
    t_w = (vdd / 2) / slew: white noise of density S gives a variance S / 2 t_w / I^2, and
    flicker a timing density S(f) (t_w / I)^2. Returns the frequency and one dict an edge.
    """
    if not edges:
        raise ValueError(f"{name}: no crossings to trace")
    index = {node: number for number, node in enumerate(nodes)}
    lines = []
    for node, number in index.items():
        level = np.interp(edges[0][0], time, voltages[node])
        lines += [f"vheld{number} {node} 0 dc {level:.6f}" + (" ac 1" if number == 0 else ""),
                  f"hsense{number} sense{number} 0 vheld{number} 1"]
    session = NoiseSession(bench, name, body + "\n" + "\n".join(lines))
    for instant, node, _ in edges:
        alters = [f"vheld{number} dc = {np.interp(instant, time, voltages[held]):.6f}"
                  for held, number in index.items()]
        session.add(alters, f"v(sense{index[node]})", "vheld0", START, STOP, 5, [f"vheld{index[node]}"])

    results = []
    frequency = None
    for (instant, node, slew), (frequency, columns, currents) in zip(edges, session.run()):
        current = abs(next(iter(currents.values())))
        if current <= 0 or slew == 0:
            raise ValueError(f"{name}: {node} carries no current at its crossing at {instant:.4e} s")
        run_up = vdd / 2 / abs(slew)
        parts = device_parts(columns)
        white = sum(part["white"][-1] ** 2 for part in parts.values())
        flicker = sum(part["flicker"] ** 2 for part in parts.values())
        results.append({"node": node, "time": instant, "current": current, "run_up": run_up,
                        "variance": white / 2 * run_up / current ** 2,
                        "flicker": flicker * (run_up / current) ** 2})
    return frequency, results


def sampled_timing(frequency, edges, weights, rate):
    """Timing density (s^2/Hz) of an edge sampled at rate, from its crossings' noise and weights.

    Edge to edge the white part is independent, so its variance spreads flat up to rate / 2.
    """
    if len(edges) != len(weights):
        raise ValueError("one weight an edge")
    variance = sum(weight * edge["variance"] for edge, weight in zip(edges, weights))
    flicker = sum(weight * edge["flicker"] for edge, weight in zip(edges, weights))
    return variance, 2 * variance / rate + flicker
