# Boolean functions in Liberty syntax

import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^*+()])")


class FunctionError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read the function {text!r} at {text[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


class Parser:
    # Precedence: ! over & (or *) over ^ over | (or +)
    def __init__(self, text):
        self.text = text
        self.words = tokens(text)
        self.position = 0

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self):
        word = self.peek()
        self.position += 1
        return word

    def parse(self):
        if not self.words:
            raise FunctionError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"cannot read the function {self.text!r} at {self.peek()!r}")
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
        tree = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        word = self.take()
        if word == "!":
            return ("not", self.unary())
        if word == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return tree
        if word in ("0", "1"):
            return ("const", word == "1")
        if word is None or not re.match(r"[A-Za-z_]", word):
            raise FunctionError(f"cannot read the function {self.text!r} at {word!r}")
        return ("pin", word)


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"the function reads {tree[1]}, which is no input")
        return values[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def states(inputs):
    # Every input vector, as dicts, in binary order
    for bits in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, bits))
