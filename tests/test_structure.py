"""The package's structure: no import circle, the lower layers never import a library or a cell,
and adding a cell is its recipe and its spec (the README's steps, followed for throw-away cells).

Imports are read with `ast` (every `import` and `from ... import`, inside functions too)."""
from __future__ import annotations

import ast
import json
import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

from .support import ROOT, workdir

PACKAGE = "silink"
# The parts of the package, lowest first (README, "Layout of the code"): a part imports only from
# the parts before it, and from a later part only where stated below.
ORDER = ("silink.errors", "silink.kit", "silink.layout", "silink.cell", "silink.limits", "silink.signoff",
         "silink.crosscheck",
         "silink.characterize", "silink.views", "silink.cml", "silink.tall", "silink.libraries", "silink.blocks",
         "silink.acceptance", "silink.flow", "silink.__main__")
# module -> the modules of later parts it may import: the benches read a library's conventions,
# never its cells; the Liberty characterizer's checks re-read the Liberty view it writes
UPWARD = {"silink.characterize.cml_bench": ("silink.cml.levels",),
          "silink.characterize.cml_function": ("silink.cml.levels",),
          "silink.characterize.tall_function": ("silink.tall.row", "silink.views.liberty"),
          "silink.characterize.nldm": ("silink.views.liberty",)}
# no module over about 500 lines (issue "Folders that show the design...")
MAX_LINES = 500


def _within(name: str, prefixes: tuple[str, ...]) -> bool:
    return any(name == p or name.startswith(p + ".") for p in prefixes)


def modules(root: Path) -> dict[str, Path]:
    """Module name -> file, for every module of the package under `root`."""
    out = {}
    for p in sorted((root / PACKAGE).rglob("*.py")):
        parts = p.relative_to(root).with_suffix("").parts
        out[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = p
    return out


def imports(root: Path) -> dict[str, set[str]]:
    """Module -> the package's modules it imports (a `from pkg import name` names the module
    pkg.name when there is one, else pkg)."""
    mods = modules(root)
    graph: dict[str, set[str]] = {}
    for name, path in mods.items():
        is_pkg = path.name == "__init__.py"
        deps = set()
        for n in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(n, ast.ImportFrom):
                if n.level:
                    base = name.split(".") if is_pkg else name.split(".")[:-1]
                    base = base[:len(base) - (n.level - 1)]
                    src = ".".join(base + ([n.module] if n.module else []))
                else:
                    src = n.module or ""
                if not _within(src, (PACKAGE,)):
                    continue
                for a in n.names:
                    deps.add(f"{src}.{a.name}" if f"{src}.{a.name}" in mods else src)
            elif isinstance(n, ast.Import):
                deps |= {a.name for a in n.names if _within(a.name, (PACKAGE,))}
        graph[name] = {d for d in deps if d in mods and d != name}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """The import circles: every strongly connected set of more than one module (Tarjan)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v: str) -> None:
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(graph.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))
    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def part(module: str) -> str:
    for p in ORDER:
        if _within(module, (p,)):
            return p
    raise AssertionError(f"{module} is in no part of ORDER: add its folder to the table (README) and ORDER")


def layer_breaches(graph: dict[str, set[str]]) -> list[str]:
    """Every import of a later part that UPWARD does not state."""
    out = []
    for mod, deps in sorted(graph.items()):
        for d in sorted(deps - {PACKAGE}):
            a, b = part(mod), part(d)
            if ORDER.index(b) > ORDER.index(a) and d not in UPWARD.get(mod, ()):
                out.append(f"{mod} imports {d}, of the later part {b}")
    return out


def too_long(root: Path) -> list[str]:
    return [f"{name}: {n} lines" for name, path in modules(root).items()
            if (n := len(path.read_text().splitlines())) > MAX_LINES]


def copy_package(dest: Path) -> Path:
    """A copy of the package (sources and models only) to plant things in."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT / PACKAGE, dest / PACKAGE, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


class Imports(unittest.TestCase):
    def test_no_import_circle(self):
        self.assertEqual(circles(imports(ROOT)), [])

    def test_a_planted_circle_is_found(self):
        root = copy_package(workdir() / "planted_circle")
        tech = root / PACKAGE / "kit" / "tech.py"
        tech.write_text(tech.read_text() + "\n\ndef _planted():\n    from silink.flow import build\n    return build\n")
        found = circles(imports(root))
        self.assertEqual(len(found), 1, found)
        self.assertIn("silink.kit.tech", found[0])
        self.assertIn("silink.flow.build", found[0])

    def test_every_part_imports_only_the_parts_before_it(self):
        self.assertEqual(layer_breaches(imports(ROOT)), [])
        self.assertEqual(sorted({part(m) for m in imports(ROOT) if m != PACKAGE}), sorted(ORDER))   # each part holds code

    def test_a_planted_breach_is_found(self):
        graph = imports(ROOT)
        graph["silink.layout.stack"] = graph["silink.layout.stack"] | {"silink.cml.levels"}
        graph["silink.characterize.sim"] = graph["silink.characterize.sim"] | {"silink.tall.cells.tall_inv"}
        graph["silink.kit.tech"] = graph["silink.kit.tech"] | {"silink.limits.gates"}
        graph["silink.characterize.sim"] |= {"silink.cml.levels"}           # stated for the benches, not for sim
        graph["silink.characterize.cml_bench"] |= {"silink.cml.cell"}      # a bench importing a cell base
        self.assertEqual(layer_breaches(graph),
                         ["silink.characterize.cml_bench imports silink.cml.cell, of the later part silink.cml",
                          "silink.characterize.sim imports silink.cml.levels, of the later part silink.cml",
                          "silink.characterize.sim imports silink.tall.cells.tall_inv, of the later part silink.tall",
                          "silink.kit.tech imports silink.limits.gates, of the later part silink.limits",
                          "silink.layout.stack imports silink.cml.levels, of the later part silink.cml"])


class Sizes(unittest.TestCase):
    def test_no_module_over_the_limit(self):
        self.assertEqual(too_long(ROOT), [])

    def test_a_planted_long_module_is_found(self):
        root = copy_package(workdir() / "planted_long")
        (root / PACKAGE / "kit" / "long.py").write_text("x = 0\n" * (MAX_LINES + 1))
        (root / PACKAGE / "kit" / "edge.py").write_text("x = 0\n" * MAX_LINES)
        self.assertEqual(too_long(root), [f"silink.kit.long: {MAX_LINES + 1} lines"])


# --------------------------------------------------------------------------- switches only tests turn
# Issue "Planted faults are switches in the product": a fault planted to prove a check is a damaged
# copy or a patch that the test applies to a copy (signoff/damage, tests/support.patched_module),
# never a switch in the shipped package that any caller can turn. A switch here: a function's
# parameter, or a class's (dataclass) field, whose default is True or False.
def _trees(folder: Path) -> list[tuple[str, ast.AST]]:
    return [(f"{p.parent.name}/{p.name}", ast.parse(p.read_text(), str(p))) for p in sorted(folder.rglob("*.py"))]


def switches(trees: list[tuple[str, ast.AST]]) -> dict[tuple[str, str, int], str]:
    """(function or class, name, index among a call's positional arguments or -1) -> where, of every
    switch; a method's index does not count its `self` or `cls`, which its calls do not pass."""
    out = {}
    for path, tree in trees:
        for n in ast.walk(tree):
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = n.args
                pos = a.posonlyargs + a.args
                bound = 1 if pos and pos[0].arg in ("self", "cls") else 0
                pairs = [(x, d, pos.index(x) - bound) for x, d in zip(pos[len(pos) - len(a.defaults):], a.defaults)]
                pairs += [(x, d, -1) for x, d in zip(a.kwonlyargs, a.kw_defaults)]
                for x, d, i in pairs:
                    if isinstance(d, ast.Constant) and isinstance(d.value, bool):
                        out[(n.name, x.arg, i)] = f"{n.name}({x.arg}={d.value}) at {path}:{n.lineno}"
            elif isinstance(n, ast.ClassDef):
                for b in n.body:
                    if isinstance(b, ast.AnnAssign) and isinstance(b.target, ast.Name) and \
                            isinstance(b.value, ast.Constant) and isinstance(b.value.value, bool):
                        out[(n.name, b.target.id, -1)] = \
                            f"{n.name}.{b.target.id} = {b.value.value} at {path}:{b.lineno}"
    return out


def turned(trees: list[tuple[str, ast.AST]]) -> tuple[set[str], dict[str, int]]:
    """(names given a value by keyword or by assignment to an attribute, function or method name ->
    the most positional arguments a call of it passes)."""
    names, most = set(), {}
    for _, tree in trees:
        for n in ast.walk(tree):
            if isinstance(n, ast.Call):
                names |= {k.arg for k in n.keywords if k.arg}
                f = n.func.attr if isinstance(n.func, ast.Attribute) else getattr(n.func, "id", None)
                if f and not any(isinstance(a, ast.Starred) for a in n.args):
                    most[f] = max(most.get(f, 0), len(n.args))
            elif isinstance(n, (ast.Assign, ast.AugAssign, ast.AnnAssign)):
                for t in (n.targets if isinstance(n, ast.Assign) else [n.target]):
                    names |= {x.attr for x in ast.walk(t) if isinstance(x, ast.Attribute)}
    return names, most


def switches_only_tests_turn(root: Path, tests: Path) -> list[str]:
    """Every switch of the package under `root` that the tests under `tests` turn and no code of
    the package does: a planted fault's switch (or a dead one a test keeps alive)."""
    product = _trees(root / PACKAGE)
    (pn, pm), (tn, tm) = turned(product), turned(_trees(tests))

    def by(names, most, key):
        owner, name, i = key
        return name in names or (i >= 0 and most.get(owner, 0) > i)
    return sorted(where for key, where in switches(product).items() if by(tn, tm, key) and not by(pn, pm, key))


class Switches(unittest.TestCase):
    def test_no_switch_that_only_tests_turn(self):
        self.assertEqual(switches_only_tests_turn(ROOT, ROOT / "tests"), [])

    def test_planted_switches_are_found(self):
        """A copy of the package with the two switches of the issue put back, and four more; tests
        (written into the copy) turn them by keyword, by position (of a function and of a method)
        and on a field; a switch the package itself turns, or calls that leave a switch at its
        default, are not reported."""
        root = copy_package(workdir() / "planted_switch")
        decks = root / PACKAGE / "crosscheck" / "tall_decks.py"
        decks.write_text(decks.read_text() + "\n\ndef _early(x, early: bool = False):\n    return x\n"
                         "\n\ndef _late(x, late: bool = False):\n    return x\n"
                         "\n\nclass _Bench:\n    def go(self, x, flip: bool = False):\n        return x\n"
                         "\n\ndef _used(x, used: bool = False):\n    return x\n\n\n_used(1, used=True)\n")
        dffm = root / PACKAGE / "cml" / "cells" / "cml_dffm.py"
        dffm.write_text(dffm.read_text().replace("    l_ls: float = 4.0\n",
                                                 "    l_ls: float = 4.0\n    level_shift: bool = True\n"))
        tests = root / "tests"
        tests.mkdir()
        (tests / "test_x.py").write_text("CmlDffm(level_shift=False)\n_early(1, early=True)\nt._late(1, True)\n"
                                         "_used(2, used=False)\n_Bench().go(1, True)\n")
        got = switches_only_tests_turn(root, tests)
        self.assertEqual([g.split(" at ")[0] for g in got],
                         ["CmlDffmParams.level_shift = True", "_early(early=False)", "_late(late=False)",
                          "go(flip=False)"])
        (tests / "test_x.py").write_text("_late(1)\n_Bench().go(1)\n")     # calls that leave them at their defaults
        self.assertEqual(switches_only_tests_turn(root, tests), [])


# --------------------------------------------------------------------------- adding a cell
# The README's "Adding a cell" steps, followed in a copy of the package: a new CML cell and two new
# tall cells, each module written as a newcomer would start one (from a cell of its library,
# renamed), registered as the steps say, then built as far as its schematic and layout.
CML_NEW = {"cml_buf": "cml_tmpbuf", "CmlBuf": "CmlTmpBuf"}
TALL_NEW = {"tall_inv_1": "tall_tmpinv", "TallInv1": "TallTmpInv", "tall_buf_1": "tall_tmpbuf", "TallBuf1": "TallTmpBuf"}

PROBE = """
import json, sys
from pathlib import Path
from silink import libraries
from silink.flow import build
out = {"names": libraries.names()}
for name in ("cml_tmpbuf", "tall_tmpinv", "tall_tmpbuf"):
    cell = libraries.get(name)()
    ph = build.layout(cell, Path(sys.argv[1]) / name)
    out[name] = {"library": cell.library, "ports": cell.sch.ports, "devices": sorted(d.name for d in cell.sch.devices),
                 "pins": sorted(ph.builder.pins), "gds": ph.gds.stat().st_size,
                 "area": round(ph.builder.bbox.w * ph.builder.bbox.h, 3), "module": type(cell).__module__}
out["model"] = str(libraries.get("tall_tmpinv")().verilog_path())
print(json.dumps(out))
"""


def renamed(text: str, names: dict[str, str]) -> str:
    for old, new in names.items():
        text = text.replace(old, new)
    return text


class AddingACell(unittest.TestCase):
    """Steps (README, "Adding a cell"): CML: a module in silink/cml/cells/ and its class in CML_CELLS
    (silink/cml/cells/__init__.py); tall: a module in silink/tall/cells/ (found by the scan) and the
    Verilog models beside it."""

    @classmethod
    def setUpClass(cls):
        cls.root = copy_package(workdir() / "adding_a_cell")
        cml = cls.root / PACKAGE / "cml" / "cells"
        (cml / "cml_tmpbuf.py").write_text(renamed((cml / "cml_buf.py").read_text(), CML_NEW))
        reg = cml / "__init__.py"
        text = reg.read_text()
        anchor = "from silink.cml.cells.cml_xor2 import CmlXor2\n"
        if anchor not in text or "CmlC2c)" not in text:
            raise AssertionError("the CML registry no longer reads as the README's step describes")
        reg.write_text(text.replace(anchor, anchor + "from silink.cml.cells.cml_tmpbuf import CmlTmpBuf\n")
                       .replace("CmlC2c)", "CmlC2c, CmlTmpBuf)"))
        tall = cls.root / PACKAGE / "tall" / "cells"
        (tall / "tall_tmpinv.py").write_text(renamed((tall / "tall_inv.py").read_text(), TALL_NEW))
        for old in ("tall_inv_1", "tall_buf_1"):
            (tall / f"{TALL_NEW[old]}.v").write_text(renamed((tall / f"{old}.v").read_text(), TALL_NEW))
        env = dict(os.environ, PYTHONPATH=str(cls.root), PDK="ihp-sg13g2")
        run = subprocess.run([sys.executable, "-c", PROBE, str(cls.root / "build")], cwd=cls.root, env=env,
                             capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise AssertionError(f"the copy with the added cells failed:\n{run.stderr[-3000:]}")
        cls.got = json.loads(run.stdout.splitlines()[-1])

    def test_registered_in_their_libraries(self):
        names = self.got["names"]
        self.assertEqual(names[names.index("cml_c2c") + 1], "cml_tmpbuf")      # last of the CML list
        cml = [n for n in names if n.startswith("cml_")]
        self.assertEqual(names, cml + sorted(n for n in names if n.startswith("tall_")))
        self.assertTrue({"tall_tmpinv", "tall_tmpbuf", "tall_inv_1", "tall_buf_1"} <= set(names))
        self.assertEqual(self.got["cml_tmpbuf"]["library"], "silink_cml")
        for name in ("tall_tmpinv", "tall_tmpbuf"):
            self.assertEqual(self.got[name]["library"], "silink_tall")
            self.assertEqual(self.got[name]["module"], "silink.tall.cells.tall_tmpinv")
        self.assertEqual(self.got["cml_tmpbuf"]["module"], "silink.cml.cells.cml_tmpbuf")

    def test_schematics_and_layouts(self):
        buf = self.got["cml_tmpbuf"]
        self.assertEqual(buf["ports"], ["INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"])
        self.assertEqual(buf["devices"], ["M1", "M2", "M7", "RL1", "RL2"])
        self.assertEqual(buf["pins"], sorted(buf["ports"]))
        self.assertEqual(self.got["tall_tmpinv"]["devices"], ["MN", "MP"])
        self.assertEqual(self.got["tall_tmpbuf"]["devices"], ["MN1", "MN2", "MP1", "MP2"])
        for name in ("tall_tmpinv", "tall_tmpbuf"):
            self.assertEqual(self.got[name]["pins"], ["A", "VDD", "VSS", "Y"])
        for name in ("cml_tmpbuf", "tall_tmpinv", "tall_tmpbuf"):
            self.assertGreater(self.got[name]["gds"], 0)
            self.assertGreater(self.got[name]["area"], 0)

    def test_the_model_beside_the_module(self):
        self.assertEqual(Path(self.got["model"]), self.root / PACKAGE / "tall" / "cells" / "tall_tmpinv.v")
