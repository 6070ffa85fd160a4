"""Shrinks Magic's flat extraction of one cell: parallel fingers and resistor segments merge.

    python3 -m ophwin.reduce build/extracted/CELL.spice build/reduced/CELL.spice
"""

import os
import re
import sys
from collections import defaultdict

MOS_MODEL = re.compile(r"__[np]fet_")
CHAIN_MODEL = re.compile(r"__res_x?high_po")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class ReduceError(ValueError):
    """A netlist that cannot be read or reduced."""


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spelled(value):
    return f"{value:.10g}"


class Element:
    def __init__(self, name, nets, model, params, value=None):
        self.name = name
        self.nets = list(nets)
        self.model = model
        self.params = dict(params)
        self.value = value

    def line(self):
        words = [self.name, *self.nets]
        if self.value is not None:
            words.append(self.value)
        if self.model is not None:
            words.append(self.model)
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ReduceError(f"line {number_}: continuation with nothing to continue: {raw}")
            lines[-1][1] += " " + stripped[1:].strip()
        else:
            lines.append([number_, stripped])
    return lines


def parse_element(text):
    words = text.split()
    kind = words[0][0].upper()
    if kind == "C" or kind == "R":
        if len(words) != 4 or "=" in "".join(words):
            raise ValueError("expected NAME NET NET VALUE")
        number(words[3])
        return Element(words[0], words[1:3], None, {}, value=words[3])
    if kind not in "XD":
        raise ValueError(f"unknown element {words[0]}")

    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        if "=" not in word or not key or not value:
            raise ValueError(f"parameter not KEY=VALUE: {word}")
        params[key.lower()] = value
    if len(plain) < 4 or any("=" not in word for word in words[len(plain):]):
        raise ValueError("expected NAME NET NET... MODEL KEY=VALUE...")
    element = Element(plain[0], plain[1:-1], plain[-1], params)
    for key in params:
        if key in SUMMED or key in ("l", "nf", "m", "mult"):
            number(params[key])
    return element


def parse(text, source="netlist"):
    """Returns (title comments, subckt name, ports, body) where body holds Elements and comments."""
    if not text.strip():
        raise ReduceError(f"{source} is empty")
    header, body = [], []
    cell, ports, ended = None, None, False
    for line_number, line in logical_lines(text):
        where = f"{source}:{line_number}: {line}"
        if not line:
            continue
        if line.startswith("*"):
            (body if cell else header).append(line)
            continue
        lower = line.lower()
        if ended:
            if lower == ".end":
                continue
            raise ReduceError(f"{where}: line after .ends")
        if lower.startswith(".subckt"):
            words = line.split()
            if cell is not None or len(words) < 2:
                raise ReduceError(f"{where}: a second or empty .subckt")
            cell, ports = words[1], words[2:]
            continue
        if lower.startswith(".ends"):
            if cell is None:
                raise ReduceError(f"{where}: .ends before .subckt")
            ended = True
            continue
        if cell is None:
            raise ReduceError(f"{where}: outside the .subckt")
        try:
            body.append(parse_element(line))
        except (ValueError, IndexError) as error:
            raise ReduceError(f"{where}: {error}") from error
    if cell is None or not ended:
        raise ReduceError(f"{source} has no complete .subckt")
    return header, cell, ports, body


def is_mos(element):
    return element.model is not None and MOS_MODEL.search(element.model) is not None


def merge_fingers(body):
    """Parallel MOS with one model, L and four nets become one device with nf fingers."""
    merged = {}
    out = []
    for element in body:
        if not isinstance(element, Element) or not is_mos(element):
            out.append(element)
            continue
        if len(element.nets) != 4 or "w" not in element.params or "l" not in element.params:
            raise ReduceError(f"MOS without four nets, w and l: {element.line()}")
        drain, gate, source, bulk = element.nets
        others = tuple(sorted((key, value) for key, value in element.params.items()
                              if key not in SUMMED and key not in ("l", "nf")))
        fingers = number(element.params.get("nf", "1"))
        finger_width = round(number(element.params["w"]) / fingers, 9)
        key = (element.model, number(element.params["l"]), finger_width, gate, bulk,
               frozenset((drain, source)), others)
        sums = {name: number(element.params.get(name, "0")) for name in SUMMED}
        if key not in merged:
            merged[key] = (element, sums, [fingers])
            out.append(element)
            continue

        first, total, count = merged[key]
        if (drain, source) != (first.nets[0], first.nets[2]):
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        for name in SUMMED:
            total[name] += sums[name]
        count.append(fingers)

    for first, total, count in merged.values():
        if len(count) == 1:
            continue
        for name in SUMMED:
            first.params[name] = spelled(total[name])
        first.params["nf"] = spelled(sum(count))
    return out


def chain_key(element):
    others = tuple(sorted((key, value) for key, value in element.params.items() if key != "l"))
    return (element.model, element.nets[2], others)


def merge_chains(body, ports):
    """Series segments of one res_high_po whose inner nodes carry only parasitics become one."""
    elements = [item for item in body if isinstance(item, Element)]
    segments = []
    for element in elements:
        if element.model and CHAIN_MODEL.search(element.model):
            if len(element.nets) != 3 or "l" not in element.params:
                raise ReduceError(f"resistor without three nets and l: {element.line()}")
            segments.append(element)

    # what touches each net
    touching = defaultdict(list)
    for element in elements:
        for position, net in enumerate(element.nets):
            touching[net].append((element, position))

    def wired(net):
        return [(element, position) for element, position in touching[net]
                if element.name[0].upper() != "C"]

    def inner(net):
        if net in ports:
            return False
        ends = wired(net)
        if len(ends) != 2 or any(position > 1 for _, position in ends):
            return False
        (one, _), (two, _) = ends
        return (one is not two and one in chain_set and two in chain_set
                and chain_key(one) == chain_key(two))

    chain_set = set(segments)
    used = set()
    moves = {}
    drop = set()
    merged = []
    for segment in segments:
        if segment in used:
            continue
        # walk to one end of the chain
        start, net = segment, segment.nets[0]
        seen = {segment}
        while inner(net):
            following = next(element for element, _ in wired(net) if element is not start)
            if following in seen:
                break
            seen.add(following)
            start = following
            net = following.nets[1] if following.nets[0] == net else following.nets[0]
        if inner(net):
            used.update(seen)
            continue  # a closed ring is left alone

        # and along it to the other end
        chain, nodes = [start], [net]
        net = start.nets[1] if start.nets[0] == net else start.nets[0]
        while inner(net):
            nodes.append(net)
            following = next(element for element, _ in wired(net) if element is not chain[-1])
            chain.append(following)
            net = following.nets[1] if following.nets[0] == net else following.nets[0]
        nodes.append(net)
        used.update(chain)
        if len(chain) == 1:
            continue

        count = len(chain)
        for index, node in enumerate(nodes[1:-1], 1):
            moves[node] = nodes[0] if index <= count - index else nodes[-1]
        length = sum(number(element.params["l"]) for element in chain)
        first = min(chain, key=elements.index)
        first.nets = [nodes[0], nodes[-1], first.nets[2]]
        first.params["l"] = spelled(length)
        drop.update(element for element in chain if element is not first)
        merged.append(first)

    out = []
    for item in body:
        if isinstance(item, Element):
            if item in drop:
                continue
            item.nets = [moves.get(net, net) for net in item.nets]
        out.append(item)
    return out


def reduce_text(text, source="netlist"):
    _, cell, ports, body = parse(text, source)
    body = merge_fingers(body)
    body = merge_chains(body, set(ports))
    lines = [f"* {cell}, generated by ophwin.reduce from Magic's extraction",
             " ".join([".subckt", cell, *ports])]
    lines += [item if isinstance(item, str) else item.line() for item in body]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ophwin.reduce MAGIC.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        reduced = reduce_text(text, source)
    except (OSError, ReduceError) as error:
        print(f"ophwin.reduce: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(reduced)
    before = sum(1 for line in text.splitlines() if line[:1] in "XxDd")
    after = sum(1 for line in reduced.splitlines() if line[:1] in "XxDd")
    print(f"{target}: {before} devices down to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
