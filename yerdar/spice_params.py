# =============================================================================
# spice_params.py  Parameters and device sizes read from SPICE cells
# =============================================================================
# Standard library only, because the layout script imports it under KLayout's
# own Python.

import math
import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

FUNCTIONS = {
    "abs":   (1, abs),
    "sqrt":  (1, math.sqrt),
    "exp":   (1, math.exp),
    "ln":    (1, math.log),
    "log10": (1, math.log10),
    "floor": (1, math.floor),
    "ceil":  (1, math.ceil),
    "pow":   (2, math.pow),
    "min":   (2, min),
    "max":   (2, max),
}
CONSTANTS = {"pi": math.pi}

# Dot cards that carry no parameter or size
IGNORED = {".end", ".option", ".options", ".model", ".global", ".temp", ".title"}

NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(ValueError):
    pass


#------------------------------------------------------------------------------
# Numbers
#------------------------------------------------------------------------------

def scale(letters):
    letters = letters.lower()
    if letters.startswith("meg"):
        return SUFFIXES["meg"]
    return SUFFIXES.get(letters[:1], 1.0)


def spice_number(text):
    """A SPICE number with its scale suffix, such as 54p or 1.5meg."""
    match = re.fullmatch(rf"([-+]?{NUMBER})([a-z]*)", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    return float(match.group(1)) * scale(match.group(2))


#------------------------------------------------------------------------------
# Expressions
#------------------------------------------------------------------------------

TOKEN = re.compile(rf"\s*(?:(?P<number>{NUMBER})(?P<suffix>[A-Za-z]*)"
                   r"|(?P<name>[A-Za-z_][\w.]*)"
                   r"|(?P<operator>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^%(),?:<>!]))")

BINARY = [("||",), ("&&",), ("==", "!="), ("<", ">", "<=", ">="), ("+", "-"),
          ("*", "/", "%")]


class Parser:

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                self.fail(f"cannot read '{text[position:].strip()}'")
            if match.group("number") is not None:
                value = float(match.group("number")) * scale(match.group("suffix"))
                self.tokens.append(("number", value))
            elif match.group("name") is not None:
                self.tokens.append(("name", match.group("name").lower()))
            else:
                self.tokens.append(("operator", match.group("operator")))
            position = match.end()
        self.index = 0

    def fail(self, message):
        raise SpiceError(f"{self.where}: {message} in '{self.text.strip()}'")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, operator=None):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end")
        if operator is not None and token != ("operator", operator):
            self.fail(f"'{operator}' expected")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.conditional()
        if self.index != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return tree

    def conditional(self):
        test = self.binary(0)
        if self.peek() == ("operator", "?"):
            self.take("?")
            chosen = self.conditional()
            self.take(":")
            other = self.conditional()
            return ("if", test, chosen, other)
        return test

    def binary(self, level):
        if level == len(BINARY):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek()[0] == "operator" and self.peek()[1] in BINARY[level]:
            operator = self.take()[1]
            tree = ("binary", operator, tree, self.binary(level + 1))
        return tree

    def unary(self):
        if self.peek() in (("operator", "-"), ("operator", "+"), ("operator", "!")):
            operator = self.take()[1]
            return ("unary", operator, self.unary())
        return self.power()

    # Right-associative, and binding tighter than a leading minus
    def power(self):
        tree = self.atom()
        if self.peek() in (("operator", "**"), ("operator", "^")):
            self.take()
            return ("binary", "**", tree, self.unary())
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return ("number", value)
        if kind == "name":
            if self.peek() == ("operator", "("):
                self.take("(")
                arguments = [self.conditional()]
                while self.peek() == ("operator", ","):
                    self.take(",")
                    arguments.append(self.conditional())
                self.take(")")
                if value not in FUNCTIONS:
                    self.fail(f"unknown function '{value}'")
                if len(arguments) != FUNCTIONS[value][0]:
                    self.fail(f"{value}() takes {FUNCTIONS[value][0]} argument(s)")
                return ("call", value, arguments)
            return ("name", value)
        if value == "(":
            tree = self.conditional()
            self.take(")")
            return tree
        self.fail(f"unexpected '{value}'")


class Expression:
    """One parameter value as written, parsed once and evaluated on demand."""

    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tree = Parser(text, where).parse()

    def evaluate(self, values):
        try:
            result = self.node(self.tree, values)
        except (ZeroDivisionError, ValueError, OverflowError) as failure:
            if isinstance(failure, SpiceError):
                raise
            raise SpiceError(f"{self.where}: {failure} in '{self.text}'") from None
        if not math.isfinite(result):
            raise SpiceError(f"{self.where}: '{self.text}' is not finite")
        return float(result)

    def node(self, tree, values):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            if tree[1] in values:
                return values[tree[1]]
            if tree[1] in CONSTANTS:
                return CONSTANTS[tree[1]]
            raise SpiceError(f"{self.where}: '{tree[1]}' is not defined in '{self.text}'")
        if kind == "unary":
            operand = self.node(tree[2], values)
            return {"-": -operand, "+": operand, "!": float(not operand)}[tree[1]]
        if kind == "if":
            return self.node(tree[2] if self.node(tree[1], values) else tree[3], values)
        if kind == "call":
            arguments = [self.node(argument, values) for argument in tree[2]]
            return float(FUNCTIONS[tree[1]][1](*arguments))
        operator, left = tree[1], self.node(tree[2], values)
        if operator == "&&":
            return float(bool(left) and bool(self.node(tree[3], values)))
        if operator == "||":
            return float(bool(left) or bool(self.node(tree[3], values)))
        right = self.node(tree[3], values)
        if operator == "+":
            return left + right
        if operator == "-":
            return left - right
        if operator == "*":
            return left * right
        if operator == "/":
            return left / right
        if operator == "%":
            return math.fmod(left, right)
        if operator == "**":
            return math.pow(left, right)
        return float({"==": left == right, "!=": left != right, "<": left < right,
                      ">": left > right, "<=": left <= right, ">=": left >= right}[operator])


#------------------------------------------------------------------------------
# Lines
#------------------------------------------------------------------------------

ASSIGNMENT = re.compile(r"(?<![\w.=!<>])([A-Za-z_][\w.]*)\s*=(?!=)")


def depths(text, where):
    """Bracket depth before each character, with quotes counted as depth."""
    levels, depth, quote = [], 0, None
    for character in text:
        levels.append(depth if quote is None else depth + 1)
        if quote is not None:
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
            if depth < 0:
                raise SpiceError(f"{where}: unbalanced '{character}' in '{text.strip()}'")
    if depth or quote:
        raise SpiceError(f"{where}: unbalanced brackets or quotes in '{text.strip()}'")
    return levels


def unwrap(value, where):
    value = value.strip()
    if not value:
        raise SpiceError(f"{where}: a parameter has no value")
    if value[0] == "{" and value[-1] == "}":
        return value[1:-1]
    if value[0] in "'\"" and value[-1] == value[0] and len(value) > 1:
        return value[1:-1]
    if re.search(r"\s", value):
        raise SpiceError(f"{where}: '{value}' needs braces around it")
    return value


def split_assignments(text, where):
    """The bare words ahead of the first name=value, then every pair in order."""
    levels = depths(text, where)
    found = [match for match in ASSIGNMENT.finditer(text) if levels[match.start()] == 0]
    head = text[:found[0].start()] if found else text
    if any(level for level in levels[:len(head)]):
        raise SpiceError(f"{where}: an expression stands where a node or model belongs")
    pairs = []
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        value = unwrap(text[match.end():end], where)
        name = match.group(1).lower()
        if name in (pair[0] for pair in pairs):
            raise SpiceError(f"{where}: '{name}' is given twice")
        pairs.append((name, Expression(value, where)))
    return head.split(), pairs


def logical_lines(path):
    """(where, text) of every statement, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.sub(r";.*|(?:^|\s)\$(?:\s.*|$)", "", raw).rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1][1] += " " + text.lstrip()[1:]
            continue
        lines.append([f"{path}:{number}", text.strip()])
    return [tuple(line) for line in lines]


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

class Element:

    def __init__(self, name, words, parameters, where):
        self.name = name
        self.nodes = words[:-1]
        self.model = words[-1].lower() if words else ""
        self.parameters = dict(parameters)
        self.where = where


class Subcircuit:

    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.defaults = dict(defaults)
        self.parameters = []
        self.elements = {}
        self.where = where


class Netlist:
    """The parameters, subcircuits and elements of a SPICE file and its includes."""

    def __init__(self, path):
        self.parameters = []
        self.subcircuits = {}
        self.elements = {}
        self.read(Path(path), [])

    def read(self, path, chain):
        if path.resolve() in chain:
            raise SpiceError(f"{path} includes itself")
        if not path.is_file():
            raise SpiceError(f"there is no file {path}")
        chain = chain + [path.resolve()]
        current = None
        control = False
        for where, text in logical_lines(path):
            card = text.split()[0].lower()
            if control:
                control = card != ".endc"
                continue
            if card == ".control":
                control = True
            elif card in (".include", ".inc"):
                words = text.split(None, 1)
                if len(words) != 2:
                    raise SpiceError(f"{where}: .include names no file")
                self.read(path.parent / words[1].strip("'\" "), chain)
            elif card == ".param":
                words, pairs = split_assignments(text[len(card):], where)
                if words or not pairs:
                    raise SpiceError(f"{where}: unreadable .param line")
                target = current.parameters if current else self.parameters
                target.extend((name, expression) for name, expression in pairs)
            elif card == ".subckt":
                if current:
                    raise SpiceError(f"{where}: .subckt inside {current.name}")
                words, pairs = split_assignments(text[len(card):], where)
                if not words:
                    raise SpiceError(f"{where}: .subckt has no name")
                name = words[0].lower()
                if name in self.subcircuits:
                    raise SpiceError(f"{where}: {name} is defined twice")
                current = Subcircuit(name, words[1:], pairs, where)
                self.subcircuits[name] = current
            elif card == ".ends":
                if not current:
                    raise SpiceError(f"{where}: .ends without .subckt")
                current = None
            elif card.startswith("."):
                if card not in IGNORED:
                    raise SpiceError(f"{where}: {card} is not read here")
            else:
                words, pairs = split_assignments(text, where)
                if len(words) < 2:
                    raise SpiceError(f"{where}: element '{text}' has no nodes")
                target = current.elements if current else self.elements
                key = words[0].lower()
                if key in target:
                    raise SpiceError(f"{where}: element {words[0]} is given twice")
                target[key] = Element(words[0], words[1:], pairs, where)
        if current:
            raise SpiceError(f"{path}: {current.name} has no .ends")

    def globals(self):
        values = {}
        for name, expression in self.parameters:
            values[name] = expression.evaluate(values)
        return values

    def scope(self, name, overrides=None):
        """Parameter values inside one subcircuit, as placed with overrides."""
        if name.lower() not in self.subcircuits:
            raise SpiceError(f"no subcircuit {name} is defined")
        return Scope(self, self.subcircuits[name.lower()], self.globals(), overrides or {}, "")


class Scope:

    def __init__(self, netlist, subcircuit, outer, overrides, path):
        self.netlist = netlist
        self.subcircuit = subcircuit
        self.path = path
        unknown = set(overrides) - set(subcircuit.defaults)
        if unknown:
            raise SpiceError(f"{subcircuit.name} has no parameter {', '.join(sorted(unknown))}")
        values = dict(outer)
        for name, expression in subcircuit.defaults.items():
            values[name] = overrides[name] if name in overrides else expression.evaluate(outer)
        for name, expression in subcircuit.parameters:
            values[name] = expression.evaluate(values)
        self.values = values
        self.outer = outer

    def __getitem__(self, name):
        if name.lower() not in self.values:
            raise SpiceError(f"{self.subcircuit.name} has no parameter {name}")
        return self.values[name.lower()]

    def has(self, element):
        return element.lower() in self.subcircuit.elements

    def element(self, name):
        key = name.lower()
        if key not in self.subcircuit.elements:
            raise SpiceError(f"{self.subcircuit.name} has no element {name}")
        return self.subcircuit.elements[key]

    def device(self, name):
        """One element's model and evaluated parameters."""
        element = self.element(name)
        sizes = {key: expression.evaluate(self.values)
                 for key, expression in element.parameters.items()}
        return Device(self.name(element.name), element.model, element.nodes, sizes)

    def name(self, element):
        """An element's name with the instance path, as LVS reports give it."""
        return f"{self.path}/{element}" if self.path else element

    def instance(self, name):
        """The scope of the subcircuit that one X element places."""
        element = self.element(name)
        overrides = {key: expression.evaluate(self.values)
                     for key, expression in element.parameters.items()}
        if element.model not in self.netlist.subcircuits:
            raise SpiceError(f"{element.where}: {element.model} is not a subcircuit here")
        return Scope(self.netlist, self.netlist.subcircuits[element.model], self.outer,
                     overrides, self.name(element.name))


class Device:

    def __init__(self, name, model, nodes, sizes):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.sizes = sizes

    def __getitem__(self, key):
        if key.lower() not in self.sizes:
            raise SpiceError(f"{self.name} gives no {key}")
        return self.sizes[key.lower()]

    def get(self, key, default):
        return self.sizes.get(key.lower(), default)


def read_netlist(path):
    return Netlist(path)
