import ast
import sys

from aalna import kit

PACKAGE = kit.ROOT / "aalna"
LAYOUT = kit.ROOT / "layout"


def module_path(name):
    if name.startswith("aalna."):
        path = PACKAGE.joinpath(*name.split(".")[1:])
        return path.with_suffix(".py") if path.with_suffix(".py").is_file() else path / "__init__.py"
    if (LAYOUT / f"{name}.py").is_file():
        return LAYOUT / f"{name}.py"
    return None


def imports_of(name):
    """Project modules that a module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(module_path(name).read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "aalna":
                found |= {f"aalna.{alias.name}" for alias in node.names}
            else:
                found.add(node.module)
    return {item for item in found if module_path(item) is not None and module_path(item).is_file()}


def below(name):
    seen, todo = set(), [name]
    while todo:
        for item in imports_of(todo.pop()):
            if item not in seen:
                seen.add(item)
                todo.append(item)
    return seen


def test_no_module_below_extract_imports_it():
    under = below("aalna.extract")
    assert "aalna.passives" in under and "aalna.kit" in under
    assert "aalna.extract" not in under, sorted(under)


def test_the_walk_finds_an_import_inside_a_function(tmp_path, monkeypatch):
    (tmp_path / "aalna").mkdir()
    (tmp_path / "aalna" / "low.py").write_text("def f():\n    from aalna import high\n")
    (tmp_path / "aalna" / "high.py").write_text("from aalna import low\n")
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path / "aalna")
    assert "aalna.high" in below("aalna.high")
