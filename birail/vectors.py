import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
THESIS = {
    "alternating": "01",
    "every_second": "0011",
    "zeros": "0",
    "ones": "1",
}


class VectorError(Exception):
    pass


# EXPRESSIONS
# The description's functions use ! & ^ | with the Verilog precedence.

def _tokens(text):
    tokens = []
    for name, digit, other in TOKEN.findall(text):
        if name or digit:
            tokens.append(name or digit)
        elif other.strip():
            if other not in "!~&|^()":
                raise VectorError(f"unexpected '{other}' in '{text}'")
            tokens.append("!" if other == "~" else other)
    return tokens


def evaluate(text, values):
    """Value (0 or 1) of a function of the description for the given pin values."""
    tokens = _tokens(text)
    position = 0

    def take():
        nonlocal position
        token = tokens[position] if position < len(tokens) else None
        position += 1
        return token

    def peek():
        return tokens[position] if position < len(tokens) else None

    def operand():
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if take() != ")":
                raise VectorError(f"unbalanced brackets in '{text}'")
            return value
        if token in ("0", "1"):
            return int(token)
        if token is None or token in "&|^)":
            raise VectorError(f"an operand is missing in '{text}'")
        if token not in values:
            raise VectorError(f"'{token}' in '{text}' is not a pin")
        return int(values[token])

    def both():
        value = operand()
        while peek() == "&":
            take()
            value &= operand()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    if not tokens:
        raise VectorError("empty expression")
    result = either()
    if position != len(tokens):
        raise VectorError(f"'{text}' has text left after the expression")
    return result


# VECTORS

@dataclass(frozen=True)
class Vector:
    label: str
    rails: tuple  # (pin, value) for every data pin

    def value(self, pin):
        return dict(self.rails)[pin]

    def high(self):
        return [pin for pin, value in self.rails if value]


def data_pins(cell):
    return [pin for pin in cell.inputs if pin != "CLK"]


def logic_pins(cell):
    """The true rail of each pair (A for A and A_N), in the description's order."""
    pins = data_pins(cell)
    return [pin for pin in pins if not pin.endswith("_N") or pin[:-2] not in pins]


def legal(cell):
    """Every legal assignment of the data pins, labelled by its true rails (A B: '01')."""
    if not cell.legal:
        raise VectorError(f"{cell.name} has no legal expression")
    pins = data_pins(cell)
    names = logic_pins(cell)
    found = []
    for values in itertools.product((0, 1), repeat=len(pins)):
        assignment = dict(zip(pins, values))
        if evaluate(cell.legal, assignment):
            label = "".join(str(assignment[name]) for name in names)
            found.append(Vector(label, tuple(assignment.items())))
    if not found:
        raise VectorError(f"{cell.name}: no assignment of {pins} meets '{cell.legal}'")
    labels = [vector.label for vector in found]
    if len(set(labels)) != len(labels):
        raise VectorError(f"{cell.name}: the true rails do not name each legal vector once")
    return found


def outputs(cell, vector, clock):
    values = dict(vector.rails, CLK=clock)
    return {output: evaluate(cell.function[output], values) for output in cell.outputs}


def euler_circuit(count):
    """Vertex order of an Euler circuit of the complete digraph with self loops.

    Every ordered pair (i, j) of the count vertices is one step of the walk,
    so the list holds count squared plus one vertices and ends where it began.
    """
    if count < 1:
        raise VectorError("an Euler circuit needs at least one vertex")
    unused = {vertex: list(range(count - 1, -1, -1)) for vertex in range(count)}
    stack, walk = [0], []
    while stack:
        vertex = stack[-1]
        if unused[vertex]:
            stack.append(unused[vertex].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def ordered_pairs(vectors):
    """The vector sequence that steps through every ordered pair once."""
    return [vectors[index] for index in euler_circuit(len(vectors))]


def thesis(cell, vectors, cycles):
    """The thesis sequences, every data input carrying the same bit, cycles long each."""
    by_label = {vector.label: vector for vector in vectors}
    width = len(logic_pins(cell))
    sequences = {}
    for name, pattern in THESIS.items():
        bits = (pattern * cycles)[:cycles]
        labels = [bit * width for bit in bits]
        missing = [label for label in labels if label not in by_label]
        if missing:
            raise VectorError(f"{cell.name}: thesis vector {missing[0]} is not legal")
        sequences[name] = [by_label[label] for label in labels]
    return sequences
