"""Largest terminal-pair voltage of every MOS in a simulated deck.

The deck is flattened the way ngspice names its nodes (x1.x2.net), each kit
MOS is sorted into the 5 V or the 1.8 V class by its model, and the worst
pair of its drain, gate, source and body over the run is the spread between
the highest and the lowest of the four at each time point.
"""

import os
import re
import sys

import numpy as np

import spice_raw

FIVE_VOLT = {
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_05v0_nvt",
}
LOW_VOLT = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
}

# kit devices that are no MOS and need no scan
PASSIVE = re.compile(
    r"sky130_fd_pr__(cap_mim_m3_[12]|res_\w+|diode_\w+|cap_var\w*|model__\w+)$"
)
GROUND = {"0", "gnd", "gnd!"}


class NetlistError(Exception):
    pass


def _logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path, encoding="latin-1") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError("cannot read %s: %s" % (path, error))
    lines = []
    in_control = False
    for text in raw:
        stripped = text.strip()
        low = stripped.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]|^[;$]", stripped)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            target = stripped.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
                lines.extend(_logical_lines(target, seen))
            # absolute includes are the kit's model files, which hold no circuit
            continue
        lines.append(stripped)
    return lines


def parse(path):
    """Return (subckts, top) where each holds (ports, instances)."""
    subckts = {}
    top = []
    stack = []
    for line in _logical_lines(path):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            ports = [t.lower() for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            stack.append((tokens[1].lower(), ports, []))
            continue
        if word == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, ports, body = stack.pop()
            # nested definitions are taken as global, which holds while names are unique
            subckts[name] = (ports, body)
            continue
        if word.startswith(".") or word[0] not in "xm":
            continue
        nodes = [t.lower() for t in tokens[1:] if "=" not in t]
        if len(nodes) < 2:
            raise NetlistError("unparsed instance line: %s" % line)
        instance = (word, nodes[:-1], nodes[-1])
        (stack[-1][2] if stack else top).append(instance)
    if stack:
        raise NetlistError("subcircuit %s has no .ends" % stack[-1][0])
    return subckts, top


def devices(path):
    """Yield (name, model, [d, g, s, b]) for every kit MOS, with flat node names."""
    subckts, top = parse(path)

    def walk(instances, prefix, mapping, depth):
        if depth > 30:
            raise NetlistError("subcircuit nesting too deep at %s" % prefix)
        for name, nodes, model in instances:
            def flat(node):
                if node in GROUND:
                    return "0"
                if node in mapping:
                    return mapping[node]
                return prefix + node
            if model in FIVE_VOLT or model in LOW_VOLT:
                if len(nodes) != 4:
                    raise NetlistError("%s%s has %d terminals" % (prefix, name, len(nodes)))
                yield prefix + name, model, [flat(n) for n in nodes]
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nodes):
                    raise NetlistError(
                        "%s%s gives %d nodes to %s of %d ports"
                        % (prefix, name, len(nodes), model, len(ports))
                    )
                inner = dict(zip(ports, [flat(n) for n in nodes]))
                yield from walk(body, prefix + name + ".", inner, depth + 1)
            elif PASSIVE.match(model):
                continue
            elif name.startswith("m"):
                raise NetlistError("bare MOS %s%s with model %s is not a kit device" % (prefix, name, model))
            else:
                raise NetlistError("%s%s uses %s, which is neither defined nor a known kit device" % (prefix, name, model))

    return list(walk(top, "", {}, 0))


def voltage_table(names):
    table = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        key = match.group(1) if match else name
        if index and not key.startswith("i(") and "#branch" not in key:
            table[key] = index
    return table


def scan(deck, raw_path, start=0.0, under=""):
    """Return {class: (worst volts, device, time)} for classes '5v' and '1v8'.

    With under set, only the devices of the instance of that name are read,
    so a bench's own stand-ins for other blocks stay out of the figure.
    """
    found = devices(deck)
    if under:
        top = under.lower().rstrip(".")
        found = [entry for entry in found if entry[0] == top or entry[0].startswith(top + ".")]
    if not found:
        raise NetlistError("no MOS found in %s%s" % (deck, " under %s" % under if under else ""))
    names, data = spice_raw.read(raw_path)
    table = voltage_table(names)
    time = data[0]
    keep = time >= start
    if not keep.any():
        raise NetlistError("no time point at or after %g s in %s" % (start, raw_path))
    zero = np.zeros(int(keep.sum()))
    worst = {"5v": (-1.0, None, None), "1v8": (-1.0, None, None)}
    for name, model, nodes in found:
        waves = []
        for node in nodes:
            if node == "0":
                waves.append(zero)
            elif node in table:
                waves.append(data[table[node]][keep])
            else:
                raise NetlistError("node %s of %s is not in the raw file" % (node, name))
        stack = np.vstack(waves)
        spread = stack.max(axis=0) - stack.min(axis=0)
        peak = int(np.argmax(spread))
        group = "5v" if model in FIVE_VOLT else "1v8"
        if spread[peak] > worst[group][0]:
            worst[group] = (float(spread[peak]), name, float(time[keep][peak]))
    return worst


GROUPS = (("5v", "stress_5v_v"), ("1v8", "stress_1v8_v"))


def main(argv):
    """stress_scan.py DECK RAW, or as a bench's post step, stress_scan.py
    --run RAW [--after SECONDS] [--under INSTANCE] [GROUP ...] with RAW and
    run.sp in SIGNOFF_DIR."""
    groups = [group for group, _ in GROUPS]
    start = 0.0
    under = ""
    argv = list(argv)
    if "--under" in argv:
        where = argv.index("--under")
        if where + 1 >= len(argv) or argv[where + 1].startswith("-"):
            sys.stderr.write("--under needs an instance name\n")
            return 2
        under = argv[where + 1]
        del argv[where:where + 2]
    if "--after" in argv:
        where = argv.index("--after")
        try:
            start = float(argv[where + 1])
        except (IndexError, ValueError):
            sys.stderr.write("--after needs a time in seconds\n")
            return 2
        del argv[where:where + 2]
    if len(argv) >= 3 and argv[1] == "--run":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.stderr.write("stress_scan.py --run needs SIGNOFF_DIR\n")
            return 2
        deck = os.path.join(folder, "run.sp")
        raw = os.path.join(folder, argv[2])
        if len(argv) > 3:
            groups = argv[3:]
            unknown = [group for group in groups if group not in dict(GROUPS)]
            if unknown:
                sys.stderr.write("unknown stress group: %s\n" % " ".join(unknown))
                return 2
    elif len(argv) == 3:
        deck, raw = argv[1], argv[2]
    else:
        sys.stderr.write("usage: stress_scan.py DECK RAW | --run RAW [GROUP ...]\n")
        return 2
    worst = scan(deck, raw, start, under)
    for group, label in GROUPS:
        if group not in groups:
            continue
        volts, name, when = worst[group]
        if name is None:
            raise NetlistError("no %s MOS in the deck" % group)
        print("%s = %.4f" % (label, volts))
        print("worst %s device: %s at %.4g s" % (group, name, when))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
