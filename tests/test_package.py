# ------------------------------------------------------------------
# test_package.py   block rooms and imports of the package
# ------------------------------------------------------------------
import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "sickle_tap"
SHARED = ("sickle_tap.kit", "sickle_tap.runner", "sickle_tap.spec", "sickle_tap.post", "sickle_tap.templates",
          "sickle_tap.designfile", "sickle_tap.wrdata", "sickle_tap.magic")


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, modules):
    """The package's modules that one file imports, at any depth of its body."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rsplit(".", 1)[0]
            target = (base + (f".{node.module}" if node.module else "")) if node.level else node.module
            for alias in node.names:
                found.add(f"{target}.{alias.name}" if f"{target}.{alias.name}" in modules else target)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return {module for module in found if module in modules and module != name}


def graph(folder=PACKAGE):
    paths = {module_name(path): path for path in folder.rglob("*.py")}
    return {name: imported(path, paths) for name, path in paths.items()}


def loops(edges):
    """Every module that can reach itself through the imports."""
    found = set()
    for start in edges:
        seen, stack = set(), list(edges[start])
        while stack:
            module = stack.pop()
            if module == start:
                found.add(start)
                break
            if module not in seen:
                seen.add(module)
                stack.extend(edges.get(module, ()))
    return found


def test_no_two_modules_import_each_other_in_a_loop():
    assert loops(graph()) == set()


def test_a_loop_is_seen():
    assert loops({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == {"a", "b", "c"}
    assert loops({"a": {"b"}, "b": set()}) == set()


def test_shared_modules_know_no_block():
    edges = graph()
    for name in SHARED:
        assert name in edges, f"{name} is missing"
        assert not [module for module in edges[name] if module.startswith(("sickle_tap.dac6", "sickle_tap.bod"))], name


def test_blocks_know_no_other_block():
    edges = graph()
    for name, imports in edges.items():
        for block, other in (("sickle_tap.dac6", "sickle_tap.bod"), ("sickle_tap.bod", "sickle_tap.dac6")):
            if name.startswith(block):
                assert not [module for module in imports if module.startswith(other)], name


def test_every_block_template_is_found():
    import jinja2
    from sickle_tap import templates
    with pytest.raises(jinja2.TemplateNotFound):
        templates.render("nokit/tran.sp.j2")
    names = sorted(path.name for path in (PACKAGE / "dac6" / "templates").glob("*.j2"))
    assert names
    for name in names:
        assert templates._ENVIRONMENT.get_template(f"dac6/{name}").filename.endswith(f"dac6/templates/{name}")
