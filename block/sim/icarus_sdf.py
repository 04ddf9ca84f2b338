import re
import sys

DROPPED = {"TIMINGCHECK", "COND", "INTERCONNECT", "VOLTAGE", "PROCESS", "TEMPERATURE"}
BLOCKS = {"DELAYFILE", "CELL", "DELAY", "ABSOLUTE"}


def parse(text):
    tokens = re.findall(r'\(|\)|"[^"]*"|[^\s()]+', text)
    stack = [[]]
    for token in tokens:
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise ValueError("unbalanced ')' in SDF")
            node = stack.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise ValueError("not a single DELAYFILE")
    return stack[0][0]


def reduce(node):
    kept = []
    for child in node:
        if isinstance(child, list):
            if child and child[0] in DROPPED:
                continue
            child = reduce(child)
            if child is None:
                continue
        kept.append(child)

    head = kept[0] if kept else None
    # An empty triple () means no change, which Icarus cannot read.
    if head == "IOPATH":
        values = [value for value in kept[3:] if value]
        if not values:
            return None
        kept = kept[:3] + [value if value else values[0] for value in kept[3:]]
    if head in ("DELAY", "ABSOLUTE") and len(kept) == 1:
        return None
    if head == "CELL" and not any(isinstance(child, list) and child[0] == "DELAY" for child in kept):
        return None
    return kept


def write(node, depth=0):
    if node[0] not in BLOCKS:
        return "(" + " ".join(write(child) if isinstance(child, list) else child for child in node) + ")"
    indent = " " * (depth + 1)
    lines = [indent + (write(child, depth + 1) if isinstance(child, list) else child) for child in node[1:]]
    return "(" + node[0] + "\n" + "\n".join(lines) + ")"


def convert(text):
    return write(reduce(parse(text))) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: icarus_sdf.py INPUT OUTPUT", file=sys.stderr)
        return 2
    with open(arguments[0]) as source:
        text = convert(source.read())
    with open(arguments[1], "w") as target:
        target.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
