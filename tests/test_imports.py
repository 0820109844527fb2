# ----------------------------------------------------------------------------
# test_imports.py   the modules of tincap import each other in no circle
# ----------------------------------------------------------------------------
import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "imports"


class GraphError(Exception):
    """The import graph could not be read; never a pass."""


def imports(folder, package):
    """{module: {modules of the same package it imports}}, reading every import
    statement anywhere in the file and every __import__ of a literal name."""
    folder = pathlib.Path(folder)
    modules = sorted(p.stem for p in folder.glob("*.py") if p.stem != "__init__")
    if not modules:
        raise GraphError(f"{folder}: no modules")
    graph = {}
    for name in modules:
        path = folder / f"{name}.py"
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise GraphError(f"{path}: does not parse ({error.msg}, line {error.lineno})") from None
        found = set()
        for node in ast.walk(tree):
            targets = []
            if isinstance(node, ast.ImportFrom):
                if node.level == 1:
                    base = node.module
                elif node.level == 0 and node.module and (node.module + ".").startswith(package + "."):
                    base = node.module[len(package) + 1:] or None
                else:
                    continue
                if base:
                    targets.append(base.split(".")[0])
                else:
                    targets += [alias.name for alias in node.names]
            elif isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name.startswith(package + "."):
                        targets.append(alias.name[len(package) + 1:].split(".")[0])
            elif (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                  and node.func.id == "__import__" and node.args
                  and isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, str)):
                target = node.args[0].value
                if target.startswith(package + "."):
                    targets.append(target[len(package) + 1:].split(".")[0])
            found |= {t for t in targets if t in modules}
        graph[name] = found
    return graph


def circles(graph):
    """Every circle as a list of modules, each found once from its least member."""
    found = []
    for start in sorted(graph):
        stack = [(start, [start])]
        while stack:
            node, trail = stack.pop()
            for target in sorted(graph[node]):
                if target == start:
                    found.append(trail + [start])
                elif target not in trail and target > start:
                    stack.append((target, trail + [target]))
    return found


# ============================================================================
# The library
# ============================================================================

def test_tincap_has_no_import_circle():
    graph = imports(ROOT / "tincap", "tincap")
    assert {"arrays", "delay", "mos", "build", "generators"} <= set(graph)
    assert circles(graph) == []


def test_generators_import_no_other_generator():
    graph = imports(ROOT / "tincap", "tincap")
    for name in ("arrays", "mos", "delay"):
        assert graph[name].isdisjoint({"arrays", "mos", "delay", "generators"}), (name, graph[name])


# ============================================================================
# The reader on its cases
# ============================================================================

@pytest.mark.parametrize("case, expected", [
    ("two_way", [["a", "b", "a"]]),
    ("three_way", [["a", "b", "c", "a"]]),
    ("lazy", [["a", "b", "a"]]),
    ("dunder", [["a", "b", "a"]]),
])
def test_circles_are_found(case, expected):
    assert circles(imports(CASES / case, f"caseroot.{case}")) == expected


def test_clean_package_has_no_circle():
    graph = imports(CASES / "clean", "caseroot.clean")
    assert graph == {"a": {"b"}, "b": {"c"}, "c": set()}
    assert circles(graph) == []


@pytest.mark.parametrize("case, why", [("garbled", "does not parse"), ("empty", "no modules"),
                                       ("absent", "no modules")])
def test_unreadable_package_fails(case, why):
    with pytest.raises(GraphError, match=why):
        imports(CASES / case, f"caseroot.{case}")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_circle_found_whatever_the_order(order):
    graph = {"x": {"y"}, "y": {"z"}, "z": {"x"}, "w": set()}
    if order == "reversed":
        graph = dict(reversed(list(graph.items())))
    assert circles(graph) == [["x", "y", "z", "x"]]
