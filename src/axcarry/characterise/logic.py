"""Boolean functions in Liberty syntax: parsing, evaluation and the timing arcs they imply."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()01]))")


class FunctionError(ValueError):
    pass


# parsing
def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read {text[position:]!r} in {text!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Parser:
    """Precedence from loose to tight: | (or +), ^, & (or *), then ! and the postfix '."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise FunctionError(f"{self.text!r} ends too early")
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise FunctionError("the function is empty")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in {self.text!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negation()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.negation())
        return tree

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        item = self.take()
        if item == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
            return tree
        if item in ("0", "1"):
            return ("const", int(item))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", item):
            return ("pin", item)
        raise FunctionError(f"unexpected {item!r} in {self.text!r}")


OPERATORS = {"and": "&", "or": "|", "xor": "^"}


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @classmethod
    def parse(cls, text):
        return cls(text, Parser(text).parse())

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, state):
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in state:
                    raise FunctionError(f"{self.text!r} reads {node[1]}, which has no value")
                return int(bool(state[node[1]]))
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return value(self.tree)

    def render(self, negate="!"):
        """The function fully parenthesised, with ! (Liberty) or ~ (Verilog) for negation."""
        def text(node, top=False):
            kind = node[0]
            if kind == "pin":
                return node[1]
            if kind == "const":
                return str(node[1]) if negate == "!" else f"1'b{node[1]}"
            if kind == "not":
                return negate + text(node[1])
            inner = f"{text(node[1])} {OPERATORS[kind]} {text(node[2])}"
            return inner if top else f"({inner})"
        return text(self.tree, top=True)


# arcs
def states(pins):
    """Every assignment of the pins, in counting order with the first pin as the high bit."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def condition(assignments):
    """A Liberty `when` that is true for exactly the given assignments of the side pins."""
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))
             for state in assignments]
    return "|".join(f"({term})" if len(assignments) > 1 and "&" in term else term for term in terms)


@dataclass(frozen=True)
class Arc:
    """Input `pin` switching changes `output` in the sense given, with the side inputs held at any of `sides`."""
    pin: str
    output: str
    sense: str  # positive_unate or negative_unate
    sides: tuple  # of dicts, the side inputs' levels
    when: str  # empty where this sense is the pin's only one


def arcs(output, function, inputs):
    """The arcs of one output over the cell's inputs, grouped by sense."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {"positive_unate": [], "negative_unate": []}
        for side in states(others):
            low, high = function({**side, pin: 0}), function({**side, pin: 1})
            if low != high:
                by_sense["positive_unate" if high else "negative_unate"].append(side)
        senses = [sense for sense, sides in by_sense.items() if sides]
        for sense in senses:
            sides = tuple(by_sense[sense])
            when = condition(sides) if len(senses) > 1 else ""
            found.append(Arc(pin, output, sense, sides, when))
    return found
