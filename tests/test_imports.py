"""Import structure of the bench library"""

import ast
from pathlib import Path

LIBRARY = Path(__file__).resolve().parents[1] / "eggtap"


def library_imports(folder):
    """Each module of the library with the library modules that it imports."""
    modules = {path.stem for path in folder.glob("*.py")}
    graph = {}
    for path in folder.glob("*.py"):
        imported = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module == folder.name:
                imported |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith(folder.name + "."):
                imported.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                imported |= {alias.name.split(".")[1] for alias in node.names
                             if alias.name.startswith(folder.name + ".")}
        graph[path.stem] = sorted(imported & modules)
    return graph


def circle(graph):
    """One import circle as a list of modules, or an empty list where there is none."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for child in graph.get(module, []):
            if state.get(child) == "open":
                return path[path.index(child):] + [child]
            if child not in state:
                found = visit(child, path + [child])
                if found:
                    return found
        state[module] = "done"
        return []

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return []


# finder on known graphs
def test_circle_finds_a_known_circle():
    graph = {"characterise": ["search_rule", "model_bench"], "model_bench": ["pump"], "pump": ["characterise"],
             "search_rule": []}
    found = circle(graph)
    assert found[0] == found[-1] and set(found) == {"characterise", "model_bench", "pump"}


def test_circle_passes_a_tree():
    assert circle({"model_bench": ["characterise", "pump"], "pump": ["characterise"],
                   "characterise": ["search_rule"], "search_rule": []}) == []


def test_library_imports_read_both_forms(tmp_path):
    package = tmp_path / "eggtap"
    package.mkdir()
    (package / "first.py").write_text("from eggtap import second\nimport eggtap.third\n")
    (package / "second.py").write_text("from eggtap.third import value\n")
    (package / "third.py").write_text("value = 1\n")
    assert library_imports(package) == {"first": ["second", "third"], "second": ["third"], "third": []}


# the library itself
def test_library_has_no_import_circle():
    print("reading the imports of", LIBRARY)
    assert circle(library_imports(LIBRARY)) == []
