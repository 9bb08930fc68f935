# ----------------------------------------------------------------------
# describe.py    Cell function and ports from its description
# ----------------------------------------------------------------------

import collections
import operator
import os
import re
import tomllib

KEYS       = ("name", "description", "ports", "function", "diffusion_inputs")
PORT_KEYS  = ("name", "direction", "use")
DIRECTIONS = ("input", "output", "inout")
USES       = ("signal", "power", "ground")
NAME       = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

Port = collections.namedtuple("Port", "name direction use")


class DescriptionError(ValueError):
    """A cell description that cannot be used as written."""


class ExpressionError(ValueError):
    """A Boolean function that does not parse or cannot be evaluated."""


# ----------------------------------------------------------------------
# Boolean functions in Liberty syntax
# ----------------------------------------------------------------------

TOKEN      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]")
OPERATIONS = {"and": operator.and_, "or": operator.or_, "xor": operator.xor}
BINARY     = (("or", ("|", "+")), ("and", ("&", "*")), ("xor", ("^",)))


class Parser:
    """Recursive descent over Liberty's operators.

    Inversion binds tightest, then XOR, then AND, then OR, and each binary
    operator groups from the left, as in Liberty's order of precedence.
    Liberty's AND by a bare space is not read, so two operands side by side fail.
    """

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while True:
            while position < len(text) and text[position].isspace():
                position += 1
            if position == len(text):
                break
            match = TOKEN.match(text, position)
            if not match:
                self.fail(f"'{text[position]}' at column {position + 1} is no pin name, "
                          "constant or Liberty operator")
            self.tokens.append((match.group(), position + 1))
            position = match.end()
        self.index = 0

    def fail(self, why):
        raise ExpressionError(f"'{self.text}' does not parse, {why}")

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def column(self):
        if self.index < len(self.tokens):
            return f"'{self.tokens[self.index][0]}' at column {self.tokens[self.index][1]}"
        return "the end"

    def parse(self):
        if not self.tokens:
            self.fail("because it is empty")
        tree = self.binary(0)
        if self.peek() is not None:
            self.fail(f"an operator is wanted before {self.column()}")
        return tree

    def binary(self, level):
        if level == len(BINARY):
            return self.inversion()
        kind, symbols = BINARY[level]
        tree = self.binary(level + 1)
        while self.peek() in symbols:
            self.take()
            tree = (kind, tree, self.binary(level + 1))
        return tree

    def inversion(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        token = self.peek()
        if token == "(":
            self.take()
            tree = self.binary(0)
            if self.peek() != ")":
                self.fail(f"')' is wanted at {self.column()}")
            self.take()
            return tree
        if token in ("0", "1"):
            self.take()
            return ("constant", int(token))
        if token is not None and NAME.fullmatch(token):
            self.take()
            return ("pin", token)
        self.fail(f"a pin, 0, 1, '!' or '(' is wanted at {self.column()}")


def parse(text):
    """The expression tree of a Liberty function."""
    if not isinstance(text, str):
        raise ExpressionError(f"{text!r} is not a string")
    return Parser(text).parse()


def pins(tree):
    """Every pin that an expression tree names."""
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def value(tree, values):
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise ExpressionError(f"no value given for {tree[1]}")
        level = values[tree[1]]
        if level not in (0, 1):
            raise ExpressionError(f"{tree[1]} = {level!r}, not 0 or 1")
        return int(level)
    if kind == "not":
        return 1 - value(tree[1], values)
    return OPERATIONS[kind](value(tree[1], values), value(tree[2], values))


def evaluate(expression, values):
    """0 or 1, the value of a Liberty function for pin values of 0 or 1."""
    return value(parse(expression), values)


# ----------------------------------------------------------------------
# Description file
# ----------------------------------------------------------------------

class Description:
    """A cell's name, summary, ports in order, output functions and diffusion inputs."""

    def __init__(self, path, name, summary, ports, functions, diffusion_inputs):
        self.path = path
        self.name = name
        self.summary = summary
        self.ports = tuple(ports)
        self.functions = dict(functions)
        self.diffusion_inputs = tuple(diffusion_inputs)

    def directions(self):
        return {port.name: port.direction for port in self.ports}

    def uses(self):
        return {port.name: port.use for port in self.ports}

    def names(self, direction):
        return [port.name for port in self.ports if port.direction == direction]

    def signals(self):
        """The signal pins in port order, which a row cell's router gives access points."""
        return [port.name for port in self.ports if port.use == "signal"]


def check_keys(path, where, table, keys):
    if not isinstance(table, dict):
        raise DescriptionError(f"{path}: {where} must be a table")
    unknown = [key for key in table if key not in keys]
    if unknown:
        raise DescriptionError(f"{path}: {where} has unknown key {', '.join(unknown)}")
    missing = [key for key in keys if key not in table]
    if missing:
        raise DescriptionError(f"{path}: {where} lacks key {', '.join(missing)}")


def word(path, where, text, pattern=None):
    if not isinstance(text, str) or not text.strip():
        raise DescriptionError(f"{path}: {where} must be a non-empty string")
    if pattern is not None and not pattern.fullmatch(text):
        raise DescriptionError(f"{path}: {where} '{text}' is not a name")
    return text


def choice(path, name, key, text, allowed):
    if text not in allowed:
        raise DescriptionError(f"{path}: port {name} has {key} {text!r}, "
                               f"not one of {', '.join(allowed)}")
    return text


def read_ports(path, entries):
    if not isinstance(entries, list) or not entries:
        raise DescriptionError(f"{path}: ports must be a non-empty list of tables")
    ports = []
    for number, entry in enumerate(entries, 1):
        check_keys(path, f"port {number}", entry, PORT_KEYS)
        name = word(path, f"the name of port {number}", entry["name"], NAME)
        if name in (port.name for port in ports):
            raise DescriptionError(f"{path}: port {name} is listed twice")
        ports.append(Port(name,
                          choice(path, name, "direction", entry["direction"], DIRECTIONS),
                          choice(path, name, "use", entry["use"], USES)))
    return ports


def read_functions(path, table, ports):
    if not isinstance(table, dict):
        raise DescriptionError(f"{path}: function must be a table")
    directions = {port.name: port.direction for port in ports}
    inputs = {name for name, direction in directions.items() if direction == "input"}
    for name, text in table.items():
        if directions.get(name) != "output":
            raise DescriptionError(f"{path}: function for {name}, which is not an output")
        try:
            named = pins(parse(text))
        except ExpressionError as error:
            raise DescriptionError(f"{path}: the function of {name}, {error}") from None
        strangers = sorted(named - inputs)
        if strangers:
            raise DescriptionError(f"{path}: the function of {name} names {strangers[0]}, "
                                   "which is not an input")
    bare = [name for name, direction in directions.items()
            if direction == "output" and name not in table]
    if bare:
        raise DescriptionError(f"{path}: output {bare[0]} has no function")
    return table


def read_diffusion(path, names, ports):
    if not isinstance(names, list):
        raise DescriptionError(f"{path}: diffusion_inputs must be a list of input names")
    inputs = [port.name for port in ports if port.direction == "input"]
    for name in names:
        if name not in inputs:
            raise DescriptionError(f"{path}: diffusion input {name!r} is not an input")
    if len(set(names)) != len(names):
        raise DescriptionError(f"{path}: diffusion_inputs lists an input twice")
    return names


def beside(generator):
    """The description in the .toml file beside a cell's generator."""
    return load(os.path.splitext(generator)[0] + ".toml")


def read_toml(path, error, what):
    """The table of a TOML file, or error naming the file and what it should hold."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as reason:
        raise error(f"{path}: cannot read the {what} ({reason.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: not a TOML {what} ({reason})") from None


def load(path):
    """The validated description in a cell's .toml file."""
    table = read_toml(path, DescriptionError, "description")

    check_keys(path, "the description", table, KEYS)
    name = word(path, "name", table["name"], NAME)
    summary = word(path, "description", table["description"])
    ports = read_ports(path, table["ports"])
    functions = read_functions(path, table["function"], ports)
    diffusion_inputs = read_diffusion(path, table["diffusion_inputs"], ports)
    return Description(path, name, summary, ports, functions, diffusion_inputs)
