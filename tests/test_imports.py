import ast
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "adsm"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__")


def own_imports(name):
    found = set()
    for node in ast.walk(ast.parse((PACKAGE / f"{name}.py").read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("adsm"):
            found |= {node.module.split(".")[1]} if "." in node.module else {alias.name for alias in node.names}
    return found


def cycle(graph):
    """A module path that returns to its start, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return path + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_import_circle():
    graph = {name: own_imports(name) for name in MODULES}
    assert all(imported <= set(MODULES) for imported in graph.values()), graph
    assert cycle(graph) is None


def test_a_circle_is_found():
    assert cycle({"loop": {"model"}, "model": {"record", "loop"}, "record": set()}) == ["loop", "model", "loop"]
    assert cycle({"loop": {"model"}, "model": {"record"}, "record": set()}) is None


@pytest.mark.parametrize("name", MODULES)
def test_module_imports_alone(name):
    run = subprocess.run([sys.executable, "-c", f"import adsm.{name}"], cwd=PACKAGE.parent, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
