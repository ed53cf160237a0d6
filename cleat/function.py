"""Boolean functions as Liberty writes them: !A, A&B, A|B, A^B, (..), 0 and 1."""

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class FunctionError(ValueError):
    pass


class Function:
    """A parsed function; evaluate with a dict of input levels (0 or 1)."""

    def __init__(self, text):
        self.text = text.strip()
        self._tokens = _tokenise(self.text)
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"function {text!r}: unexpected {self._tokens[self._position][1]!r}")
        self.inputs = sorted(_names(self._tree))

    def __call__(self, levels):
        missing = [name for name in self.inputs if name not in levels]
        if missing:
            raise FunctionError(f"function {self.text!r}: no level for {', '.join(missing)}")
        return _evaluate(self._tree, levels)

    def verilog(self):
        return _verilog(self._tree)

    # recursive descent, loosest first: or, and, xor, not. Liberty binds ^ tighter than &,
    # as OpenSTA and Yosys read it, so A^B&C is (A^B)&C.
    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _binary(self, symbol, operand):
        left = operand()
        while self._peek() == ("op", symbol):
            self._take()
            left = (symbol, left, operand())
        return left

    def _or(self):
        return self._binary("|", self._and)

    def _and(self):
        return self._binary("&", self._xor)

    def _xor(self):
        return self._binary("^", self._not)

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("!", self._not())
        return self._atom()

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", int(value))
        if (kind, value) == ("op", "("):
            inner = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: unclosed parenthesis")
            return inner
        raise FunctionError(f"function {self.text!r}: expected a name, 0, 1 or '('")


def _tokenise(text):
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        name, const, op = match.groups()
        tokens.append(("name", name) if name else ("const", const) if const else ("op", op))
        position = match.end()
    if not tokens:
        raise FunctionError("empty function")
    return tokens


def _names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        return 1 if levels[tree[1]] else 0
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def _verilog(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{_verilog(tree[1])}"
    return f"({_verilog(tree[1])} {kind} {_verilog(tree[2])})"
