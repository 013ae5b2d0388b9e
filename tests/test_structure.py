import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "ilex"

# modules below every step, which may import only each other
BASE = {"ilex", "ilex.inputs", "ilex.outputs", "ilex.config", "ilex.cells", "ilex.kit", "ilex.wrap", "ilex.spice",
        "ilex.liberty", "ilex.surrogate", "ilex.gates", "ilex.pending"}


def module_name(path, root=ROOT):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(path, root=ROOT):
    """The ilex modules that one file imports, by full name."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "ilex"}
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            origin = f"{base}.{node.module}" if node.level and node.module else (base if node.level else node.module)
            if origin.split(".")[0] != "ilex":
                continue
            for alias in node.names:
                candidate = f"{origin}.{alias.name}"
                found.add(candidate if (root / (candidate.replace(".", "/") + ".py")).exists()
                          or (root / candidate.replace(".", "/")).is_dir() else origin)
    return found - {name}


def graph(root=PACKAGE):
    return {module_name(path): imports(path) for path in sorted(root.rglob("*.py"))}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_no_import_circle():
    assert cycle(graph()) is None


def test_base_modules_import_no_step():
    for name, targets in graph().items():
        if name in BASE:
            assert targets <= BASE, f"{name} imports {sorted(targets - BASE)}"


def test_ageing_and_checks_import_nothing_of_the_fresh_step():
    for name, targets in graph().items():
        if name.startswith("ilex.ageing") or name in ("ilex.checks", "ilex.montecarlo", "ilex.characterise.stepstudy"):
            assert "ilex.characterise.fresh" not in targets, name


def test_cycle_finds_a_circle_and_a_clean_graph():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) is None


@pytest.mark.parametrize("text, expected", [
    ("from .. import spice, FlowError\n", {"ilex.spice", "ilex"}),
    ("from . import search, nothing\n", {"ilex.ageing.search", "ilex.ageing"}),
    ("from ..characterise import fresh\n", {"ilex.characterise.fresh"}),
    ("from .search import bracket\n", {"ilex.ageing.search"}),
    ("import ilex.kit\nimport numpy\n", {"ilex.kit"}),
])
def test_imports_resolve_relative_names(tmp_path, text, expected):
    # a file placed as ilex/ageing/case.py of a copy of the package's layout
    folder = tmp_path / "ilex" / "ageing"
    folder.mkdir(parents=True)
    (tmp_path / "ilex" / "characterise").mkdir()
    for name in ("spice.py", "kit.py", "__init__.py"):
        (tmp_path / "ilex" / name).write_text("")
    (tmp_path / "ilex" / "characterise" / "fresh.py").write_text("")
    (folder / "search.py").write_text("")
    path = folder / "case.py"
    path.write_text(text)
    assert imports(path, tmp_path) == expected
