"""Import order of the package."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "catapulse"


def imported(path, modules):
    """The package modules that one module imports anywhere in its text."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = "catapulse" if node.level else node.module or ""
            if node.level and node.module:
                base += "." + node.module
            names = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            parts = name.split(".")
            if parts[0] == "catapulse" and len(parts) > 1 and parts[1] in modules:
                found.add(parts[1])
    return found - {path.stem}


def cycle(graph):
    """One import cycle as a list of modules that ends where it starts, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        trail = trail + [module]
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail)
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [])
            if found:
                return found
    return None


def test_no_import_cycle():
    # read every module's imports
    modules = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}
    graph = {module: imported(PACKAGE / f"{module}.py", modules) for module in sorted(modules)}
    for module, targets in graph.items():
        print(f"imports: {module} -> {', '.join(sorted(targets)) or 'none'}")

    # follow them for a cycle
    found = cycle(graph)
    assert found is None, "import cycle: " + " -> ".join(found)


def test_cycle_is_found():
    graph = {"blocks": {"model"}, "model": {"spectrum"}, "spectrum": {"blocks", "fit"}, "fit": set()}
    assert cycle(graph) == ["blocks", "model", "spectrum", "blocks"]
    assert cycle({"model": set(), "fit": set(), "blocks": {"model", "fit"}}) is None
