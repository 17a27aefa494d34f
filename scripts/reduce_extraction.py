#!/usr/bin/env python3
"""Reduce Magic's flat extraction of a drawn cell to the netlist that the carrier benches simulate.

The reductions are the ones that LVS makes before it compares, applied to the netlist itself:
shorted dummies go, MOS fingers in parallel become one device with ng fingers, and series
rppd segments become one resistor. MIM units stay one instance each and the wiring capacitance
is kept. Nets that float on capacitors alone are folded into the nets around
them, and the capacitance on the inner joints of a resistor chain is shared between its two ends
by position along the chain.
"""

import argparse
import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def metres(value):
    return f"{value * 1e6:.6g}u"


def read(text):
    """Split a flat .subckt into its header, instances, capacitors and float resistors."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    header, instances, capacitors, floats = None, [], [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            header = fields
        elif key == ".ends":
            pass
        elif key.startswith("."):
            raise NetlistError(f"unexpected control line: {line}")
        elif key.startswith("x"):
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            nodes = [f for f in fields[1:] if "=" not in f]
            instances.append({"name": fields[0], "nodes": nodes[:-1], "model": nodes[-1],
                              "params": params})
        elif key.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            capacitors.append([fields[1], fields[2], number(fields[3])])
        elif key.startswith("r") and len(fields) == 4 and fields[2] == "0" \
                and number(fields[3]) >= 1e12:
            floats.append(fields[1])
        else:
            raise NetlistError(f"element the reduction does not know: {line}")
    if header is None:
        raise NetlistError("no .subckt line")
    return header, instances, capacitors, floats


def kind(instance):
    model = instance["model"].lower()
    if model in MOS_MODELS and len(instance["nodes"]) == 4:
        return "mos"
    if model == "cap_cmim" and len(instance["nodes"]) == 2:
        return "mim"
    if model == "rppd" and len(instance["nodes"]) == 3:
        return "rppd"
    raise NetlistError(f"device the reduction does not know: {instance['name']} {model}")


def drop_shorted(instances):
    kept, dropped = [], []
    for instance in instances:
        nodes = instance["nodes"]
        shorted = {"mos": len(set(nodes[:3])) == 1, "mim": nodes[0] == nodes[1],
                   "rppd": nodes[0] == nodes[1]}[kind(instance)]
        (dropped if shorted else kept).append(instance)
    return kept, dropped


def merge_mos(instances):
    """Parallel fingers of one size become one device with their summed width and ng."""
    groups = collections.OrderedDict()
    for instance in instances:
        drain, gate, source, bulk = instance["nodes"]
        params = instance["params"]
        key = (instance["model"], gate, bulk, frozenset((drain, source)), params["l"], params["w"])
        groups.setdefault(key, []).append(instance)

    merged = []
    for members in groups.values():
        first = members[0]
        drain = first["nodes"][0]
        total = collections.Counter()
        fingers = 0
        for member in members:
            params = member["params"]
            swap = member["nodes"][0] != drain
            total["ad"] += number(params["as" if swap else "ad"])
            total["as"] += number(params["ad" if swap else "as"])
            total["pd"] += number(params["ps" if swap else "pd"])
            total["ps"] += number(params["pd" if swap else "ps"])
            fingers += int(params.get("ng", "1"))
        params = dict(first["params"], w=metres(number(first["params"]["w"]) * len(members)),
                      ng=str(fingers))
        params.update({name: f"{total[name]:.6g}" for name in ("ad", "as", "pd", "ps")})
        merged.append({"name": first["name"], "nodes": list(first["nodes"]),
                       "model": first["model"], "params": params})
    return merged


def fold_floating(capacitors, floats, ports):
    """Star-mesh: a net held by capacitors alone becomes capacitors between its neighbours."""
    for net in floats:
        if net in ports:
            raise NetlistError(f"port {net} has a float resistor")
        star = [c for c in capacitors if net in c[:2]]
        rest = [c for c in capacitors if net not in c[:2]]
        total = sum(c[2] for c in star)
        others = [(c[1] if c[0] == net else c[0], c[2]) for c in star]
        for i, (a, ca) in enumerate(others):
            for b, cb in others[i + 1:]:
                if a != b:
                    rest.append([a, b, ca * cb / total])
        capacitors = rest
    return capacitors


def merge_chains(resistors, capacitors, held):
    """Series rppd segments through joints that nothing else touches become one resistor.

    held: nets that other devices or ports use, which stay even with two resistor ends on them.
    Returns the new resistors and a map from each removed joint to its ends with weights.
    """
    ends = collections.defaultdict(list)
    for index, resistor in enumerate(resistors):
        ends[resistor["nodes"][0]].append(index)
        ends[resistor["nodes"][1]].append(index)

    def joint(net):
        return net not in held and len(ends[net]) == 2

    used, chains = set(), []
    for start, resistor in enumerate(resistors):
        if start in used:
            continue
        chain = collections.deque([start])
        used.add(start)
        left, right = resistor["nodes"][0], resistor["nodes"][1]
        for side in ("left", "right"):
            net = left if side == "left" else right
            while joint(net):
                step = [i for i in ends[net] if i not in used]
                if not step:
                    break
                index = step[0]
                used.add(index)
                nodes = resistors[index]["nodes"]
                net = nodes[1] if nodes[0] == net else nodes[0]
                if side == "left":
                    chain.appendleft(index)
                    left = net
                else:
                    chain.append(index)
                    right = net
        chains.append((list(chain), left, right))

    reduced, weights = [], {}
    for chain, left, right in chains:
        first = resistors[chain[0]]
        widths = {resistors[i]["params"]["w"] for i in chain}
        bends = {resistors[i]["params"].get("b", "0") for i in chain}
        if len(widths) != 1 or bends != {"0"}:
            raise NetlistError(f"chain through {first['name']} mixes widths or bends")
        lengths = [number(resistors[i]["params"]["l"]) for i in chain]
        params = dict(first["params"], l=metres(sum(lengths)))
        reduced.append({"name": first["name"], "nodes": [left, right, first["nodes"][2]],
                        "model": first["model"], "params": params})

        # joints in order from the left end, weighted by the length on each side
        net, run, total = left, 0.0, sum(lengths)
        for index, length in zip(chain[:-1], lengths[:-1]):
            nodes = resistors[index]["nodes"]
            net = nodes[1] if nodes[0] == net else nodes[0]
            run += length
            weights[net] = [(left, 1 - run / total), (right, run / total)]
    return reduced, weights


def spread(capacitors, weights):
    """Move each capacitor end on a removed joint to the chain's ends by weight."""
    out = collections.defaultdict(float)
    for a, b, value in capacitors:
        for na, wa in weights.get(a, [(a, 1.0)]):
            for nb, wb in weights.get(b, [(b, 1.0)]):
                if na != nb:
                    out[tuple(sorted((na, nb)))] += value * wa * wb
    return [[a, b, value] for (a, b), value in out.items()]


def line(instance, prefix):
    params = " ".join(f"{k}={v}" for k, v in instance["params"].items())
    return f"{prefix}{instance['name'][1:]} {' '.join(instance['nodes'])} {instance['model']} {params}"


def reduce(text, source):
    header, instances, capacitors, floats = read(text)
    ports = set(header[2:])
    before = collections.Counter(kind(i) for i in instances)
    wiring_before = sum(c[2] for c in capacitors)

    kept, dropped = drop_shorted(instances)
    mos = merge_mos([i for i in kept if kind(i) == "mos"])
    mim = [i for i in kept if kind(i) == "mim"]
    resistors = [i for i in kept if kind(i) == "rppd"]

    capacitors = fold_floating(capacitors, floats, ports)
    held = set(ports)
    for instance in mos + mim:
        held.update(instance["nodes"])
    for resistor in resistors:
        held.add(resistor["nodes"][2])
    resistors, weights = merge_chains(resistors, capacitors, held)
    capacitors = spread(capacitors, weights)
    wiring_after = sum(c[2] for c in capacitors)

    out = [f"* {header[1]}, Magic's extraction reduced by scripts/reduce_extraction.py from {source}",
           f"* MOS {before['mos']} -> {len(mos)}, MIM {before['mim']} -> {len(mim)}, "
           f"rppd {before['rppd']} -> {len(resistors)}, shorted dummies dropped {len(dropped)}",
           f"* wiring capacitance {wiring_before * 1e15:.1f} fF -> {wiring_after * 1e15:.1f} fF",
           " ".join(header)]
    out += [line(i, "Xm") for i in mos]
    out += [line(i, "Xc") for i in mim]
    out += [line(i, "Xr") for i in resistors]
    out += [f"Cw{n} {a} {b} {value:.6g}" for n, (a, b, value) in enumerate(sorted(capacitors))]
    out.append(f".ends {header[1]}")
    summary = {"mos": (before["mos"], len(mos)), "mim": (before["mim"], len(mim)),
               "rppd": (before["rppd"], len(resistors)), "dropped": len(dropped),
               "wiring_fF": (wiring_before * 1e15, wiring_after * 1e15)}
    return "\n".join(out) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            text, summary = reduce(handle.read(), args.extracted)
    except (OSError, NetlistError, KeyError, ValueError) as error:
        sys.exit(f"reduce_extraction: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    for name, value in summary.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
