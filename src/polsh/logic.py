"""Boolean expressions in Liberty's syntax, for cell functions and power-down functions.

Liberty writes NOT as ! or a trailing ', AND as &, * or a space, OR as | or +,
and XOR as ^. An expression is parsed once into a tree of tuples, which can be
evaluated on a dict of pin values or compared with another expression over
every assignment of their names.
"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([!'&*|+^()01]))")


class ExpressionError(ValueError):
    pass


def tokens(text: str) -> list:
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read {text[position:]!r} in {text!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"{self.text!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.disjunction()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()!r} in {self.text!r}")
        return tree

    def disjunction(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.negation()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", "^", ")"):
                return tree
            tree = ("and", tree, self.negation())

    def negation(self):
        if self.peek() == "!":
            self.take()
            tree = ("not", self.negation())
        else:
            tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        token = self.take()
        if token == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise ExpressionError(f"unbalanced parentheses in {self.text!r}")
            return tree
        if token in ("0", "1"):
            return ("constant", token == "1")
        if token[0].isalpha() or token[0] == "_":
            return ("name", token)
        raise ExpressionError(f"unexpected {token!r} in {self.text!r}")


def parse(text: str):
    return Parser(text).parse()


def names(tree) -> set:
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values: dict) -> bool:
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ExpressionError(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def equivalent(first: str, second: str) -> bool:
    """True when the two expressions agree for every assignment of their names."""
    trees = parse(first), parse(second)
    pins = sorted(names(trees[0]) | names(trees[1]))
    for bits in itertools.product((False, True), repeat=len(pins)):
        values = dict(zip(pins, bits))
        if evaluate(trees[0], values) != evaluate(trees[1], values):
            return False
    return True


def states(pins) -> list:
    """Every assignment of the pins, the first pin changing slowest."""
    return [dict(zip(pins, bits)) for bits in itertools.product((False, True), repeat=len(pins))]


def sensitising(expression: str, pin: str, pins) -> list:
    """Side states of the other pins under which the output follows a change of pin, each with the
    output's sense: 'positive_unate' where it follows, 'negative_unate' where it inverts."""
    tree = parse(expression)
    others = [other for other in pins if other != pin]
    found = []
    for side in states(others):
        low = evaluate(tree, {**side, pin: False})
        high = evaluate(tree, {**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def condition(side: dict) -> str:
    """A side state as a Liberty when string."""
    return "&".join(pin if value else f"!{pin}" for pin, value in side.items())
