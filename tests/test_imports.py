# ----------------------------------------------------------------------------
# test_imports.py    import structure of the library
# ----------------------------------------------------------------------------

import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "chukar"


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules() -> dict[str, Path]:
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imports(path: Path, known: set[str], own: str = "") -> set[str]:
    """Modules of the package that a file imports anywhere, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.add(node.module)
            found |= {f"{node.module}.{alias.name}" for alias in node.names}

    # importing a.b.c runs a and a.b first
    found |= {".".join(name.split(".")[:depth]) for name in found for depth in range(1, name.count(".") + 1)}
    return {name for name in found if name in known and name != own}


def cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Every strongly connected group of more than one module, or one that imports itself."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                item = stack.pop()
                on_stack.discard(item)
                group.append(item)
                if item == node:
                    break
            if len(group) > 1 or node in graph.get(node, ()):
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return groups


def test_cycle_finder_by_hand():
    assert cycles({"a": {"b"}, "b": {"c"}, "c": set()}) == []
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c"]]
    assert cycles({"a": {"a"}}) == [["a"]]
    assert sorted(cycles({"x": {"y"}, "y": {"x"}, "p": {"q"}, "q": {"p"}})) == [["p", "q"], ["x", "y"]]


def test_imports_inside_functions_count(tmp_path):
    path = tmp_path / "demo.py"
    path.write_text("def main():\n    from chukar.sizing.design import unit_steps_f\n")
    known = {"chukar", "chukar.sizing", "chukar.sizing.design", "chukar.sizing.unit"}
    assert imports(path, known) == {"chukar", "chukar.sizing", "chukar.sizing.design"}


def test_no_module_imports_itself_back():
    table = modules()
    known = set(table)
    graph = {name: imports(path, known, name) for name, path in table.items()}
    assert len(graph) > 20
    assert cycles(graph) == []


def test_importing_builds_nothing_from_the_kit():
    # with PDK_ROOT unset, default_kit() raises, so any module that builds
    # a kit object at import time fails here
    names = sorted(modules())
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code = "import importlib, sys\nfor name in sys.argv[1:]:\n    importlib.import_module(name)\nprint('imported', len(sys.argv) - 1)\n"
    result = subprocess.run([sys.executable, "-c", code, *names], capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"imported {len(names)}"


@pytest.mark.parametrize("name", ["chukar.sizing.unit", "chukar.build"])
def test_a_module_that_builds_at_import_is_caught(name, tmp_path):
    # the same run on a copy of a module with a kit object at import must fail
    source = modules()[name].read_text() + "\nfrom chukar.kit import default_kit\nPLANTED = default_kit()\n"
    planted = tmp_path / "planted.py"
    planted.write_text(source)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(planted)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
