"""Reading LEF text: sites and macros (class, ORIGIN, FOREIGN, SIZE, site, pins and their shapes).

The one LEF reader of the project: the LEF pin check (views.abstract) and the block flow
(blocks.lef_read) both read through it. It reads every statement of the text and knows each one's
form (LEF/DEF 5.8 Language Reference: the library, SITE, MACRO, PIN, PORT and OBS statements); a
statement it does not know, a malformed one (a RECT without four numbers, a DIRECTION or USE that is
no LEF value, an END naming another block, a PORT shape it does not read), or text that ends inside
a block raises SilinkError naming the line; keywords are read in any case. Nothing is skipped but the bodies of the technology
statements (UNITS, PROPERTYDEFINITIONS, LAYER, VIA, VIARULE, NONDEFAULTRULE, SPACING, DENSITY,
BEGINEXT), read to their END and not used.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from silink.errors import SilinkError

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
CLASSES = ("COVER", "RING", "BLOCK", "PAD", "CORE", "ENDCAP")      # a macro CLASS's first word
SYMMETRIES = ("X", "Y", "R90")
# statements read to their ';' and not used
_LIBRARY_SIMPLE = {"NAMESCASESENSITIVE", "CLEARANCEMEASURE", "USEMINSPACING", "FIXEDMASK", "NOWIREEXTENSIONATPIN",
                   "MAXVIASTACK"}
_MACRO_SIMPLE = {"SOURCE", "EEQ", "LEQ", "PROPERTY", "FIXEDMASK"}
_PIN_SIMPLE = {"SHAPE", "MUSTJOIN", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "PROPERTY"}
_SITE_SIMPLE = {"ROWPATTERN"}
# technology blocks: KEYWORD ... END KEYWORD, or KEYWORD name ... END name
_UNNAMED_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}


@dataclass
class LefPin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    shapes: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    width: float = 0.0
    height: float = 0.0
    site: str = ""
    size_given: bool = False                       # a SIZE statement was read
    origin: tuple[float, float] | None = None      # ORIGIN x y (None: no statement)
    foreign: tuple[str, float, float] | None = None   # FOREIGN cell x y (None: no statement)
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs_layers: set[str] = field(default_factory=set)   # the layers its OBS names


class _Tokens:
    """The text's tokens with their line numbers ('#' comments dropped, a quoted string one token,
    ';' a token of its own)."""

    def __init__(self, text: str):
        self.toks: list[tuple[str, int]] = []
        for n, line in enumerate(text.splitlines(), 1):
            for m in re.finditer(r'"[^"]*"|;|#.*|[^\s;"#]+|"', line):
                t = m.group(0)
                if t == '"':
                    raise SilinkError(f"LEF line {n}: unterminated string")
                if not t.startswith("#"):
                    self.toks.append((t, n))
        self.i = 0

    def at_end(self) -> bool:
        return self.i >= len(self.toks)

    def line(self) -> int:
        return self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 0

    def next(self, inside: str) -> str:
        if self.at_end():
            raise SilinkError(f"LEF ends inside {inside}")
        self.i += 1
        return self.toks[self.i - 1][0]

    def key(self, inside: str) -> str:
        """The next token as a keyword (LEF keywords are read in any case)."""
        return self.next(inside).upper()

    def statement(self, inside: str) -> list[str]:
        """The tokens up to the next ';' (consumed, not returned)."""
        out = []
        while (t := self.next(inside)) != ";":
            out.append(t)
        return out

    def error(self, what: str, inside: str) -> SilinkError:
        return SilinkError(f"LEF line {self.line()}: {what} in {inside}")

    def skip_to_end(self, name: str, inside: str) -> None:
        """Past `END name`."""
        while True:
            if self.key(inside) == "END" and self.next(inside) == name:
                return


def _num(tok: str, what: str, toks: _Tokens, inside: str) -> float:
    try:
        return float(tok)
    except ValueError:
        raise toks.error(f"{what}: '{tok}' is not a number", inside) from None


def _nums(args: list[str], n: int, what: str, toks: _Tokens, inside: str) -> list[float]:
    if len(args) != n:
        raise toks.error(f"{what} takes {n} numbers, got '{' '.join(args)}'", inside)
    return [_num(a, what, toks, inside) for a in args]


def _end(toks: _Tokens, name: str, inside: str) -> None:
    got = toks.next(inside)
    if got != name:
        raise toks.error(f"END {got} where END {name} closes the block", inside)


def _geometry(toks: _Tokens, inside: str, shapes: list | None, layers: set[str] | None = None) -> None:
    """A PORT's (`shapes`: its RECTs appended as (layer, x1, y1, x2, y2)) or OBS's (`layers`: the
    layers it names, added) statements up to its END."""
    layer = None
    while True:
        line = toks.line()
        key = toks.key(inside)
        if key == "END":
            return
        args = toks.statement(inside)
        if key == "LAYER":
            if not args:
                raise SilinkError(f"LEF line {line}: LAYER without a name in {inside}")
            layer = args[0]
            if layers is not None:
                layers.add(layer)
        elif key == "RECT":
            if [a.upper() for a in args[:1]] == ["MASK"]:
                args = args[2:]
            box = _nums(args, 4, "RECT", toks, inside)
            if layer is None:
                raise SilinkError(f"LEF line {line}: RECT before any LAYER in {inside}")
            if shapes is not None:
                shapes.append((layer, *box))
        elif key in ("WIDTH", "CLASS", "DESIGNRULEWIDTH") or (key in ("POLYGON", "PATH", "VIA") and shapes is None):
            continue        # a path width, a port class; obstruction shapes: not read
        else:
            what = (f"a {key} shape, which this reader does not read (pins are RECTs)"
                    if key in ("POLYGON", "PATH", "VIA") else f"unknown statement '{key}'")
            raise SilinkError(f"LEF line {line}: {what} in {inside}")


def _pin(toks: _Tokens, name: str, macro: str) -> LefPin:
    pin, inside = LefPin(name), f"PIN {name} of MACRO {macro}"
    while True:
        line = toks.line()
        key = toks.key(inside)
        if key == "END":
            _end(toks, name, inside)
            return pin
        if key == "PORT":
            _geometry(toks, f"a PORT of {inside}", pin.shapes)
            continue
        args = toks.statement(inside)
        if key == "DIRECTION":
            if not args or args[0].upper() not in DIRECTIONS:
                raise SilinkError(f"LEF line {line}: DIRECTION '{' '.join(args)}' is none of {DIRECTIONS} in {inside}")
            pin.direction = args[0].upper()
        elif key == "USE":
            if len(args) != 1 or args[0].upper() not in USES:
                raise SilinkError(f"LEF line {line}: USE '{' '.join(args)}' is none of {USES} in {inside}")
            pin.use = args[0].upper()
        elif key not in _PIN_SIMPLE and not key.startswith("ANTENNA"):
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")


def _macro(toks: _Tokens, name: str) -> LefMacro:
    mac, inside = LefMacro(name), f"MACRO {name}"
    while True:
        line = toks.line()
        key = toks.key(inside)
        if key == "END":
            _end(toks, name, inside)
            return mac
        if key == "PIN":
            pname = toks.next(inside)
            if pname in mac.pins:
                raise SilinkError(f"LEF line {line}: a second PIN {pname} in {inside}")
            mac.pins[pname] = _pin(toks, pname, name)
            continue
        if key == "OBS":
            _geometry(toks, f"OBS of {inside}", None, mac.obs_layers)
            continue
        if key == "DENSITY":
            toks.skip_to_end("DENSITY", inside)
            continue
        args = toks.statement(inside)
        if key == "CLASS":
            if not args or args[0].upper() not in CLASSES:
                raise SilinkError(f"LEF line {line}: CLASS '{' '.join(args)}' is none of {CLASSES} in {inside}")
            mac.cls = " ".join(args)
        elif key == "SYMMETRY":
            _symmetry(args, line, inside)
        elif key == "SIZE":
            if len(args) != 3 or args[1].upper() != "BY" or mac.size_given:
                raise SilinkError(f"LEF line {line}: SIZE '{' '.join(args)}' is not one 'SIZE w BY h' in {inside}")
            mac.width, mac.height = _nums([args[0], args[2]], 2, "SIZE", toks, inside)
            mac.size_given = True
        elif key == "ORIGIN":
            if mac.origin is not None:
                raise SilinkError(f"LEF line {line}: a second ORIGIN in {inside}")
            mac.origin = tuple(_nums(args, 2, "ORIGIN", toks, inside))
        elif key == "FOREIGN":
            if mac.foreign is not None or not args or len(args) not in (1, 3, 4):
                raise SilinkError(f"LEF line {line}: FOREIGN '{' '.join(args)}' is not one 'FOREIGN cell [x y "
                                  f"[orient]]' in {inside}")
            xy = _nums(args[1:3], 2, "FOREIGN", toks, inside) if len(args) > 1 else [0.0, 0.0]
            mac.foreign = (args[0], *xy)
        elif key == "SITE":
            if not args:
                raise SilinkError(f"LEF line {line}: SITE without a name in {inside}")
            mac.site = args[0]
        elif key not in _MACRO_SIMPLE:
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")


def _symmetry(args: list[str], line: int, inside: str) -> None:
    if not args or any(a.upper() not in SYMMETRIES for a in args):
        raise SilinkError(f"LEF line {line}: SYMMETRY '{' '.join(args)}' is not made of {SYMMETRIES} in {inside}")


def _header(key: str, args: list[str], line: int) -> None:
    """VERSION n ; BUSBITCHARS "xy" ; DIVIDERCHAR "x" ; MANUFACTURINGGRID n ;"""
    if key in ("VERSION", "MANUFACTURINGGRID"):
        ok = len(args) == 1 and re.fullmatch(r"\d+(\.\d*)?(e-?\d+)?", args[0], re.I) is not None
    else:
        n = 2 if key == "BUSBITCHARS" else 1
        ok = len(args) == 1 and len(args[0]) == n + 2 and args[0][0] == args[0][-1] == '"'
    if not ok:
        raise SilinkError(f"LEF line {line}: {key} '{' '.join(args)}' is malformed in the library")


def _site(toks: _Tokens, name: str) -> tuple[float, float] | None:
    inside, size = f"SITE {name}", None
    while True:
        line = toks.line()
        key = toks.key(inside)
        if key == "END":
            _end(toks, name, inside)
            return size
        args = toks.statement(inside)
        if key == "SIZE":
            if len(args) != 3 or args[1].upper() != "BY":
                raise SilinkError(f"LEF line {line}: SIZE '{' '.join(args)}' is not 'SIZE w BY h' in {inside}")
            size = tuple(_nums([args[0], args[2]], 2, "SIZE", toks, inside))
        elif key == "SYMMETRY":
            _symmetry(args, line, inside)
        elif key != "CLASS" and key not in _SITE_SIMPLE:
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")


def read_lef_text(text: str) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of one LEF text; SilinkError on a statement it cannot read (module docstring)."""
    toks = _Tokens(text)
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    inside = "the library"
    while not toks.at_end():
        line = toks.line()
        key = toks.key(inside)
        if key == "END":
            if (what := toks.key(inside)) != "LIBRARY":
                raise SilinkError(f"LEF line {line}: END {what} closes no open block")
            if not toks.at_end():
                raise SilinkError(f"LEF line {toks.line()}: text after END LIBRARY")
            break
        if key == "MACRO":
            name = toks.next(inside)
            if name in macros:
                raise SilinkError(f"LEF line {line}: a second MACRO {name}")
            macros[name] = _macro(toks, name)
        elif key == "SITE":
            name = toks.next(inside)
            size = _site(toks, name)
            if size is not None:
                sites[name] = size
        elif key in _UNNAMED_BLOCKS:
            toks.skip_to_end(key, f"{key} (line {line})")   # END UNITS etc.: the keyword again
        elif key in _NAMED_BLOCKS:
            name = toks.next(inside)
            toks.skip_to_end(name, f"{key} {name} (line {line})")
        elif key == "BEGINEXT":
            while toks.key(f"BEGINEXT (line {line})") != "ENDEXT":
                pass
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID"):
            _header(key, toks.statement(key), line)
        elif key in _LIBRARY_SIMPLE:
            toks.statement(key)
        else:
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")
    return macros, sites


def read_lef(paths: list[Path]) -> tuple[dict[str, LefMacro], dict[str, tuple[float, float]]]:
    """Macros and sites of LEF files (a later file's macro of the same name replaces an earlier one);
    SilinkError naming the file on one it cannot read."""
    macros: dict[str, LefMacro] = {}
    sites: dict[str, tuple[float, float]] = {}
    for path in paths:
        try:
            m, s = read_lef_text(Path(path).read_text())
        except SilinkError as e:
            raise SilinkError(f"{path}: {e}") from None
        macros.update(m)
        sites.update(s)
    return macros, sites
