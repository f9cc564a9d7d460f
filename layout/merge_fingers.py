#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    parallel finger stacks of the extracted core merged
# ------------------------------------------------------------------------------
"""Merge the parallel finger stacks of a flat extracted netlist.

Magic extracts each drawn finger as a device of its own, and each finger of a
cascoded leg as a two-device stack with a node of its own between the memory
and cascode fingers. Stacks that join the same two outer nets with the same
devices and gates in the same order are one leg: the first is kept with m set
to their number, diffusion areas and perimeters averaged over them, and the
inner nodes of the others renamed to its own, so every capacitor stays in the
netlist. A capacitor left with both ends on one node is dropped.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import collections
import sys

# ==============================================================================
# Reading
# ==============================================================================
def read(path):
    header, ports, devices, capacitors, others, tail = [], [], [], [], [], []
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                (tail if devices else header).append(line)
            elif words[0].lower() == ".subckt":
                header.append(line)
                ports = words[2:]
            elif words[0].lower().startswith(".ends"):
                tail.append(line)
            elif words[0][0] in "Xx" and len(words) > 6 and "fet" in words[5]:
                params = dict(word.split("=", 1) for word in words[6:])
                devices.append({"name": words[0], "d": words[1], "g": words[2],
                                "s": words[3], "b": words[4], "model": words[5],
                                "params": params})
            elif words[0][0] in "Cc" and len(words) == 4:
                capacitors.append(words)
            elif words[0][0] in "Xx":
                others.append(line)
            else:
                sys.exit(f"merge_fingers: line not understood: {line.rstrip()}")
    if not ports:
        sys.exit(f"merge_fingers: no .subckt line in {path}")
    return header, ports, devices, capacitors, others, tail


# ==============================================================================
# Stacks
# ==============================================================================
def other_end(device, net):
    return device["s"] if device["d"] == net else device["d"]


def stacks(fixed, devices):
    """Chains of devices in series through nodes that only they touch.

    Each chain is (end, far, [(device index, its terminal towards end)], inner
    nodes from end to far)."""
    gates = {device["g"] for device in devices} | {device["b"] for device in devices}
    touching = collections.defaultdict(list)
    for index, device in enumerate(devices):
        for terminal in ("d", "s"):
            touching[device[terminal]].append(index)

    def inner(net):
        return (net not in fixed and net not in gates and len(touching[net]) == 2
                and touching[net][0] != touching[net][1])

    def across(net, index):
        return [i for i in touching[net] if i != index][0]

    seen, chains = set(), []
    for start, device in enumerate(devices):
        if start in seen:
            continue

        # walk to one end of the chain
        index, net = start, device["d"]
        while inner(net):
            index = across(net, index)
            net = other_end(devices[index], net)
            if index == start:
                sys.exit("merge_fingers: a ring of devices through inner nodes")

        # collect it from that end
        end, members, nodes = net, [], []
        while True:
            near = "d" if devices[index]["d"] == net else "s"
            members.append((index, near))
            seen.add(index)
            net = other_end(devices[index], net)
            if not inner(net):
                break
            nodes.append(net)
            index = across(net, index)
        chains.append((end, net, members, nodes))
    return chains


def oriented(chain, devices):
    """The chain and its key, read from the lower-ordered end."""
    end, far, members, nodes = chain
    steps = tuple((devices[i]["model"], devices[i]["g"], devices[i]["b"],
                   devices[i]["params"].get("w"), devices[i]["params"].get("l"))
                  for i, _ in members)
    if (far, steps[::-1]) < (end, steps):
        flipped = [(i, "s" if near == "d" else "d") for i, near in reversed(members)]
        return (far, end, steps[::-1]), (far, end, flipped, list(reversed(nodes)))
    return (end, far, steps), chain


# ==============================================================================
# Merging
# ==============================================================================
def merge(ports, devices, capacitors, others):
    fixed = set(ports)
    for line in others:
        fixed.update(line.split()[1:-1])
    groups = collections.defaultdict(list)
    for chain in stacks(fixed, devices):
        key, chain = oriented(chain, devices)
        groups[key].append(chain)

    rename, kept = {}, []
    for members in groups.values():
        first, count = members[0], len(members)
        for position, (index, near) in enumerate(first[2]):
            device = dict(devices[index])
            params = dict(device["params"])

            # diffusion towards each end, summed over the fingers
            sums = {"near": [0.0, 0.0], "far": [0.0, 0.0]}
            for member in members:
                other, other_near = member[2][position]
                geometry = devices[other]["params"]
                for side, terminal in (("near", other_near), ("far", "s" if other_near == "d" else "d")):
                    sums[side][0] += float(geometry.get("a" + terminal, 0))
                    sums[side][1] += float(geometry.get("p" + terminal, 0))
            far = "s" if near == "d" else "d"
            for side, terminal in (("near", near), ("far", far)):
                if "a" + terminal in params:
                    params["a" + terminal] = f"{sums[side][0] / count:.6g}"
                if "p" + terminal in params:
                    params["p" + terminal] = f"{sums[side][1] / count:.6g}"
            params["m"] = f"{float(params.get('m', '1')) * count:g}"
            device["params"] = params
            kept.append(device)

        for member in members[1:]:
            for node, own in zip(member[3], first[3]):
                rename[node] = own

    merged_caps = []
    for name, a, b, value in capacitors:
        a, b = rename.get(a, a), rename.get(b, b)
        if a != b:
            merged_caps.append((name, a, b, value))
    return kept, merged_caps


# ==============================================================================
# Writing
# ==============================================================================
def write(path, header, devices, others, capacitors, tail, source):
    with open(path, "w") as netlist:
        netlist.write(f"* generated by layout/merge_fingers.py from {source}\n")
        netlist.writelines(header)
        for device in devices:
            params = " ".join(f"{k}={v}" for k, v in device["params"].items())
            netlist.write(f"{device['name']} {device['d']} {device['g']} {device['s']} "
                          f"{device['b']} {device['model']} {params}\n")
        netlist.writelines(others)
        for capacitor in capacitors:
            netlist.write(" ".join(capacitor) + "\n")
        netlist.writelines(tail)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, target = sys.argv[1:]
    header, ports, devices, capacitors, others, tail = read(source)
    kept, merged_caps = merge(ports, devices, capacitors, others)
    write(target, header, kept, others, merged_caps, tail, source.split("/")[-1])
    print(f"merge_fingers: {len(devices)} devices to {len(kept)}, "
          f"{len(capacitors)} capacitors to {len(merged_caps)}")


if __name__ == "__main__":
    main()
