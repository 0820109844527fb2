# ----------------------------------------------------------------------------
# cvcalc.py   hand C-V of the cap_var_lvt varactor bank
# ----------------------------------------------------------------------------
"""Small-signal capacitance of sky130_fd_pr__cap_var_lvt from the kit's own text.

The coefficients, the charge expression and the fixed gate capacitor are read
from the kit's model file, and the corner values from the kit's corner file.
Only the derivative of the charge is written out here.
"""

import ast
import math
import os
import pathlib
import re

VARACTOR   = "sky130_fd_pr__cap_var_lvt"
MODEL      = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice"
CORNER     = "libs.tech/combined/corners/{process}/nonfet.spice"
CORNER_TOP = "libs.tech/combined/corners/{process}.spice"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CheckError(Exception):
    """A figure, file or log that a check cannot accept."""


# ============================================================================
# SPICE text
# ============================================================================

def statements(path):
    """Lines of a SPICE file, lower case, continuations joined, comments dropped."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().lower().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot be read ({error.strerror})") from None
    joined = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


ASSIGN = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)")


def assignments(text):
    return {name: value.strip("'{}") for name, value in ASSIGN.findall(text)}


def number(token):
    """A SPICE number with an optional scale suffix (1.5f, 10meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         token.strip().lower())
    if not match:
        raise CheckError(f"'{token}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# ============================================================================
# Expressions
# ============================================================================

FUNCTIONS = {"sqrt": math.sqrt, "log": math.log, "exp": math.exp, "abs": abs,
             "cosh": math.cosh, "tanh": math.tanh, "max": max, "min": min,
             "agauss": lambda *args: 0.0}


class Scope:
    """Parameters by name, evaluated on demand, with node voltages for v(...)."""

    def __init__(self, params, nodes=None):
        self.params = params
        self.nodes = nodes or {}
        self.values = {}
        self.pending = set()

    def __getitem__(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.params:
            raise CheckError(f"parameter '{name}' is not defined")
        if name in self.pending:
            raise CheckError(f"parameter '{name}' refers to itself")
        self.pending.add(name)
        try:
            self.values[name] = self.eval(self.params[name])
        finally:
            self.pending.discard(name)
        return self.values[name]

    def eval(self, text):
        try:
            tree = ast.parse(text.strip(), mode="eval")
        except SyntaxError:
            raise CheckError(f"'{text}' is not an expression") from None
        try:
            return self._node(tree.body)
        except (ArithmeticError, ValueError, TypeError) as error:
            raise CheckError(f"'{text}' cannot be evaluated ({error})") from None

    def _node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left), self._node(node.right)
            operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                         ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                         ast.Pow: lambda a, b: a ** b}
            if type(node.op) in operators:
                return operators[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            name = node.func.id
            if name == "v" and len(node.args) == 1 and isinstance(node.args[0], ast.Name):
                if node.args[0].id not in self.nodes:
                    raise CheckError(f"node '{node.args[0].id}' has no voltage")
                return self.nodes[node.args[0].id]
            if name in FUNCTIONS:
                return FUNCTIONS[name](*[self._node(arg) for arg in node.args])
        raise CheckError(f"'{ast.unparse(node)}' is not supported")


# ============================================================================
# Varactor model
# ============================================================================

def kit_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return pathlib.Path(root) / "sky130A"


class Varactor:
    """One cap_var_lvt device of width w and length l (um) at a kit process corner."""

    def __init__(self, w, l, process="tt", root=None):
        kit = kit_root(root)
        corner_top = kit / CORNER_TOP.format(process=process)
        corner = kit / CORNER.format(process=process)
        included = " ".join(statements(corner_top))
        if f"{process}/nonfet.spice" not in included:
            raise CheckError(f"{corner_top}: does not include {process}/nonfet.spice")

        # instance values, mismatch off
        params = {"w": str(w), "l": str(l), "vm": "1", "mc_mm_switch": "0"}
        self.elements = {}
        for line in statements(kit / MODEL):
            if line.startswith(".subckt"):
                params.update({key: value for key, value in assignments(line).items()
                               if key not in ("w", "l", "vm")})
            elif line.startswith(".param"):
                params.update(assignments(line))
            elif not line.startswith("."):
                self.elements[line.split()[0]] = line
        for line in statements(corner):
            if line.startswith(".param"):
                params.update({key: value for key, value in assignments(line).items()
                               if key.startswith("cnwvc_")})
        for name in ("cg", "c3"):
            if name not in self.elements:
                raise CheckError(f"{kit / MODEL}: element {name} not found")
        self.params = params
        self.scope = Scope(params)

    def value(self, name):
        """A model or corner parameter by name, evaluated."""
        return self.scope[name.lower()]

    @property
    def fixed(self):
        """The model's fixed gate-to-substrate capacitor, c3 (F)."""
        return self.scope.eval(assignments(self.elements["c3"])["c"])

    def charge(self, v):
        """Charge of element cg at gate-to-well bias v, from the model's own text."""
        scope = Scope(self.params, {"c0": v, "p2": 0.0})
        return scope.eval(assignments(self.elements["cg"])["q"])

    def capacitance(self, v):
        """dq/dv of element cg plus c3, at gate-to-well bias v (F)."""
        s = self.scope
        blend = (math.tanh((v - s["cnwvc_vt1"]) / s["cnwvc_slope1"])
                 + 0.9 * math.tanh((v - s["cnwvc_vt2"]) / s["cnwvc_slope2"])) / 1.9
        swing = 0.5 * (s["cmax"] - s["cmin"])
        return (s["cmin"] + swing * (1 + blend)) * s["vm"] + self.fixed


# ============================================================================
# Netlists
# ============================================================================

def subckt(path, cell):
    """Statements inside .subckt CELL of a netlist."""
    body, inside = [], False
    for line in statements(path):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = True
        elif words[0] == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise CheckError(f"{path}: subcircuit {cell} not found or not closed")


def units_on(path, cell, net):
    """(w, l, m) of every varactor in CELL whose gate (c0) is NET."""
    units = []
    for line in subckt(path, cell):
        words = line.split()
        if not words[0].startswith("x") or VARACTOR not in words:
            continue
        at = words.index(VARACTOR)
        if at != 4:
            raise CheckError(f"{path}: '{line}' does not have three nodes")
        if words[1] == net.lower():
            sizes = assignments(line)
            if "w" not in sizes or "l" not in sizes:
                raise CheckError(f"{path}: '{line}' has no w or l")
            units.append((number(sizes["w"]), number(sizes["l"]), number(sizes.get("m", "1"))))
    return units


def wiring_on(path, cell, net):
    """Sum of the capacitors in CELL with one plate on NET (F)."""
    total = 0.0
    for line in subckt(path, cell):
        words = line.split()
        if words[0].startswith("c") and net.lower() in words[1:3]:
            if len(words) < 4:
                raise CheckError(f"{path}: '{line}' has no value")
            total += number(words[3])
    return total


def wiring_by_neighbour(path, cell, net):
    """{other net: capacitance (F)} of the capacitors in CELL with one plate on NET."""
    found = {}
    for line in subckt(path, cell):
        words = line.split()
        if words[0].startswith("c") and net.lower() in words[1:3]:
            if len(words) < 4:
                raise CheckError(f"{path}: '{line}' has no value")
            other = words[2] if words[1] == net.lower() else words[1]
            found[other] = found.get(other, 0.0) + number(words[3])
    return found


def bank(path, cell, net, v, process="tt", root=None):
    """Hand capacitance of the varactors on NET at gate-to-well bias v (F)."""
    units = units_on(path, cell, net)
    if not units:
        raise CheckError(f"{path}: no {VARACTOR} has its gate on {net}")
    models = {}
    total = 0.0
    for w, l, m in units:
        if (w, l) not in models:
            models[w, l] = Varactor(w, l, process, root)
        total += m * models[w, l].capacitance(v)
    return total


# ============================================================================
# Bench figures and logs
# ============================================================================

def figure(text, name):
    """The number printed as 'NAME = number' in a bench log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
    if not found:
        raise CheckError(f"figure {name} was not printed")
    if len(set(found)) > 1:
        raise CheckError(f"figure {name} was printed with {len(set(found))} values")
    try:
        value = float(found[0])
    except ValueError:
        raise CheckError(f"figure {name} = '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"figure {name} = {found[0]} is not finite")
    return value


def compare(text, name, expected, tolerance):
    """Relative deviation of figure NAME from EXPECTED; CheckError beyond TOLERANCE."""
    if not (expected > 0 and 0 < tolerance < 1):
        raise CheckError(f"figure {name}: expected {expected}, tolerance {tolerance} cannot be judged")
    value = figure(text, name)
    deviation = value / expected - 1
    if abs(deviation) > tolerance:
        raise CheckError(f"figure {name} = {value:.6g} is {deviation:+.1%} from the hand "
                         f"value {expected:.6g} (limit {tolerance:.0%})")
    return deviation


FINISHED = "simulation executed from .control section"


def check_log(path):
    """Lines of an ngspice log; CheckError when it is missing, unfinished or has an error."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"{path}: cannot be read ({error.strerror})") from None
    return check_text(text, path)


def check_text(text, where):
    """Lines of an ngspice log held in TEXT; CheckError naming WHERE when it is
    unfinished or has an error."""
    lines = text.splitlines()

    # A log cut short or overwritten lacks ngspice's closing note.
    if not any(FINISHED in line.lower() for line in lines):
        raise CheckError(f"{where}: ngspice did not finish the control section")
    errors = [line.strip() for line in lines if "error:" in line.lower()]
    if errors:
        raise CheckError(f"{where}: {len(errors)} error lines, first '{errors[0]}'")
    return lines
