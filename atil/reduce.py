"""Reduced extracted netlist of atil_core"""

import collections
import os
import re
import sys

import numpy as np

# Magic's netlist of the core keeps 446 resistor-body nodes that touch only
# capacitors, every finger as its own device and every resistor segment with its
# own thermal node, and ngspice takes 2.2 times as long on it as on the schematic.
# The kit's resistor models already carry their bodies' capacitance to the
# substrate terminal, so the body nodes are taken out by Kron reduction, which
# keeps every capacitance between the remaining nodes exactly.

SECTION_M = 200e-6  # longest rhigh section
CMIN_F = 1e-17      # smaller capacitors are dropped
DROP_SHARE = 0.01   # and may hold at most this share of the capacitance
SECTIONS = {"rhigh": SECTION_M}  # joined resistors and their longest section
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def kit_head(pdk_root, model):
    """Return (head resistance times width, typical sheet resistance, width offset)."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(os.path.join(models, "resistors_mod.lib")) as handle:
        text = handle.read()
    body = re.search(rf"^\.subckt {model} .*?^\.ends", text, re.M | re.S | re.I)
    with open(os.path.join(models, "cornerRES.lib")) as handle:
        corners = handle.read()
    typical = re.search(r"^\.lib res_typ\b.*?^\.endl", corners, re.M | re.S | re.I)
    if not body or not typical:
        raise NetlistError(f"{models}: no subcircuit {model} or no res_typ section")
    fields = {}
    for name, source, pattern in (("rzspec", body, r"rzspec=([-+0-9.e]+)"),
                                  ("offset", body, r"weff=w([-+][0-9.e-]+)"),
                                  ("rsh", typical, rf"rsh_{model}\s*=\s*([-+0-9.e]+)")):
        found = re.search(pattern, source.group(0))
        if not found:
            raise NetlistError(f"{models}: no {name} for {model}")
        fields[name] = float(found.group(1))
    return fields["rzspec"], fields["rsh"], fields["offset"]


def read(path):
    """Return the subckt line, instances, capacitors and floating nodes."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    subckt, ends = None, False
    instances, capacitors, floating = [], [], set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words
        elif head == ".ends":
            ends = True
        elif subckt is None or ends:
            raise NetlistError(f"line outside the subcircuit: {line}")
        elif head[0] == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3])))
        elif head[0] == "r" and len(words) == 4 and words[2] == "0" and number(words[3]) >= 1e14:
            floating.add(words[1])
        elif head[0] == "x":
            instances.append(words)
        else:
            raise NetlistError(f"unparsed line: {line}")
    if subckt is None or not ends:
        raise NetlistError(f"{path}: no .subckt ... .ends")
    return subckt, instances, capacitors, floating


def split(words):
    """Return the terminals, model and parameters of an X line."""
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) < 2:
        raise NetlistError(f"no terminals: {' '.join(words)}")
    return positional[:-1], positional[-1], params


def kron(capacitors, floating):
    """Eliminate the floating nodes, returning capacitors between the rest."""
    near = [c for c in capacitors if c[0] in floating or c[1] in floating]
    far = [c for c in capacitors if c[0] not in floating and c[1] not in floating]
    names = sorted({n for a, b, _ in near for n in (a, b)} - {"0"})
    index = {n: i for i, n in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, value in near:
        for node in (a, b):
            if node != "0":
                matrix[index[node], index[node]] += value
        if "0" not in (a, b):
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value
    gone = [index[n] for n in names if n in floating]
    kept = [index[n] for n in names if n not in floating]
    inner = matrix[np.ix_(gone, gone)]
    if np.linalg.matrix_rank(inner) < len(gone):
        raise NetlistError("a floating island has no capacitance to any kept node")
    reduced = matrix[np.ix_(kept, kept)] - matrix[np.ix_(kept, gone)] @ np.linalg.solve(inner, matrix[np.ix_(gone, kept)])

    # read each pair's capacitance off the reduced matrix, the row sum going to node 0
    out = list(far)
    for i, a in enumerate(kept):
        to_ground = reduced[i].sum()
        if to_ground != 0:
            out.append((names[a], "0", to_ground))
        for j in range(i + 1, len(kept)):
            if reduced[i, j] != 0:
                out.append((names[a], names[kept[j]], -reduced[i, j]))
    return out


def merge_fingers(instances):
    """Join instances with the same terminals, model and size into one with m = N."""
    groups = collections.OrderedDict()
    for words in instances:
        nodes, model, params = split(words)
        if "m" in {k.lower() for k in params}:
            raise NetlistError(f"instance already has m: {' '.join(words)}")

        # take drain and source in either order, with their areas and perimeters
        if model.startswith("sg13_") and len(nodes) == 4 and nodes[0] > nodes[2]:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            params = {SWAP.get(k, k): v for k, v in params.items()}
        size = tuple((k, v) for k, v in params.items() if k not in SUMMED)

        # drop dummies with every terminal on one net, which carry nothing
        if model.startswith("sg13_") and len(set(nodes)) == 1:
            continue
        groups.setdefault((tuple(nodes), model, size), []).append((words[0], params))

    # average the junction areas and perimeters, which keeps their sums
    merged = []
    for (nodes, model, size), members in groups.items():
        params = dict(size)
        for name in SUMMED:
            if name in members[0][1]:
                params[name] = f"{sum(number(p[name]) for _, p in members) / len(members):.6g}"
        if len(members) > 1:
            params["m"] = str(len(members))
        merged.append([members[0][0], *nodes, model, *(f"{k}={v}" for k, v in params.items())])
    return merged


def merge_sections(devices, capacitors, ports, heads):
    """Join series segments of one resistor into sections.

    A joint between two segments of the same model, width and substrate, which
    touches nothing else, goes. Its capacitors move to the section's two ends in
    inverse proportion to the length on either side, and the section is
    lengthened by the two contact heads that the joint had, so that its
    resistance stays. Sections stay short, because the rhigh bias lines act as
    distributed RC lines at 2 MHz."""
    while True:
        use = collections.defaultdict(list)
        for i, words in enumerate(devices):
            if words is not None:
                for slot, node in enumerate(split(words)[0]):
                    use[node].append((i, slot))
        joined = False
        for node, places in use.items():
            if node in ports or len(places) != 2 or places[0][0] == places[1][0]:
                continue
            (i, slot_i), (j, slot_j) = places
            if slot_i > 1 or slot_j > 1:
                continue
            nodes_i, model, params_i = split(devices[i])
            nodes_j, model_j, params_j = split(devices[j])
            if model not in SECTIONS or model_j != model or nodes_i[2] != nodes_j[2]:
                continue
            if set(params_i) != {"l", "w"} or set(params_j) != {"l", "w"} or params_i["w"] != params_j["w"]:
                continue
            length_i, length_j = number(params_i["l"]), number(params_j["l"])

            # heads from earlier joins lengthen a section by well under 1%
            if length_i + length_j > 1.01 * SECTIONS[model]:
                continue
            rzspec, rsh, offset = heads[model]
            width = number(params_i["w"])
            length = length_i + length_j + 2 * rzspec / width * (width + offset) / rsh

            # join the two segments and move the joint's capacitors to the ends
            end_i, end_j = nodes_i[1 - slot_i], nodes_j[1 - slot_j]
            devices[i] = [devices[i][0], end_i, end_j, nodes_i[2], model,
                          f"l={length * 1e6:.6g}u", f"w={params_i['w']}"]
            devices[j] = None
            for pair in [p for p in capacitors if node in p]:
                value = capacitors.pop(pair)
                other = pair[0] if pair[1] == node else pair[1]
                for end, share in ((end_i, length_j), (end_j, length_i)):
                    if end != other:
                        key = tuple(sorted((end, other)))
                        capacitors[key] = capacitors.get(key, 0.0) + value * share / (length_i + length_j)
            joined = True
            break
        if not joined:
            return [d for d in devices if d is not None]


def reduce(source, target, pdk_root):
    subckt, instances, capacitors, floating = read(source)
    magic_total = sum(c for _, _, c in capacitors)

    # eliminate the floating nodes and sum parallel capacitors
    if floating:
        capacitors = kron(capacitors, floating)
    pairs = collections.defaultdict(float)
    for a, b, value in capacitors:
        if a != b:
            pairs[tuple(sorted((a, b)))] += value
    negative = [p for p, c in pairs.items() if c < -CMIN_F]
    if negative:
        raise NetlistError(f"negative capacitance between {negative[0]}")

    # join fingers and rhigh segments
    devices = merge_fingers(instances)
    heads = {model: kit_head(pdk_root, model) for model in SECTIONS}
    devices = merge_sections(devices, pairs, set(subckt[2:]), heads)

    # drop the smallest capacitors
    kept = {p: c for p, c in pairs.items() if c >= CMIN_F}
    total = sum(pairs.values())
    dropped = 1 - sum(kept.values()) / total if total else 0.0
    if dropped > DROP_SHARE:
        raise NetlistError(f"capacitors under {CMIN_F:g} F hold {dropped:.3f} of the capacitance")

    with open(target, "w") as handle:
        handle.write(f"* {subckt[1]}, reduced by atil/reduce.py from {source} (generated)\n")
        handle.write(" ".join(subckt) + "\n")
        for words in devices:
            handle.write(" ".join(words) + "\n")
        for number_, ((a, b), value) in enumerate(sorted(kept.items())):
            handle.write(f"Cr{number_} {a} {b} {value:.5e}\n")
        handle.write(f".ends {subckt[1]}\n")
    share = sum(kept.values()) / magic_total if magic_total else 1.0
    print(f"reduce: {len(instances)} devices to {len(devices)}, {len(floating)} floating nodes "
          f"eliminated, {len(kept)} capacitors holding {share:.3f} of Magic's capacitance")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m atil.reduce MAGIC.spice REDUCED.spice", file=sys.stderr)
        return 2
    try:
        reduce(argv[1], argv[2], os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
