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
    direction: str = ""         # as stated ("OUTPUT TRISTATE" in full); "" when the PIN states none
    use: str = "SIGNAL"         # LEF 5.8's default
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

    def skip_to_end(self, name: str, inside: str) -> None:
        """Past `END name`."""
        while True:
            if self.key(inside) == "END" and self.next(inside) == name:
                return

    def statements(self, inside: str, name: str | None = None):
        """(line, keyword) of each statement of a block, up to its END (consumed; `END name` when the
        block is named, another name an error)."""
        while True:
            line = self.line()
            key = self.key(inside)
            if key == "END":
                if name is not None and (got := self.next(inside)) != name:
                    raise SilinkError(f"LEF line {line}: END {got} where END {name} closes the block in {inside}")
                return
            yield line, key


def _nums(args: list[str], n: int, what: str, line: int, inside: str) -> list[float]:
    if len(args) != n:
        raise SilinkError(f"LEF line {line}: {what} takes {n} numbers, got '{' '.join(args)}' in {inside}")
    out = []
    for a in args:
        try:
            out.append(float(a))
        except ValueError:
            raise SilinkError(f"LEF line {line}: {what}: '{a}' is not a number in {inside}") from None
    return out


def _choice(key: str, args: list[str], choices: tuple[str, ...], line: int, inside: str, alone: bool = False) -> str:
    """The statement's first word (upper case), which must be one of `choices` (and, `alone`, its only one)."""
    if not args or args[0].upper() not in choices or (alone and len(args) != 1):
        raise SilinkError(f"LEF line {line}: {key} '{' '.join(args)}' is none of {choices} in {inside}")
    return args[0].upper()


def _size(args: list[str], line: int, inside: str) -> tuple[float, float]:
    """SIZE w BY h."""
    if len(args) != 3 or args[1].upper() != "BY":
        raise SilinkError(f"LEF line {line}: SIZE '{' '.join(args)}' is not one 'SIZE w BY h' in {inside}")
    w, h = _nums([args[0], args[2]], 2, "SIZE", line, inside)
    return w, h


def _symmetry(args: list[str], line: int, inside: str) -> None:
    if not args or any(a.upper() not in SYMMETRIES for a in args):
        raise SilinkError(f"LEF line {line}: SYMMETRY '{' '.join(args)}' is not made of {SYMMETRIES} in {inside}")


def _geometry(toks: _Tokens, inside: str, shapes: list | None, layers: set[str] | None = None) -> None:
    """A PORT's (`shapes`: its RECTs appended as (layer, x1, y1, x2, y2)) or OBS's (`layers`: the
    layers it names, added) statements up to its END."""
    layer = None
    for line, key in toks.statements(inside):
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
            box = _nums(args, 4, "RECT", line, inside)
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
    for line, key in toks.statements(inside, name):
        if key == "PORT":
            _geometry(toks, f"a PORT of {inside}", pin.shapes)
            continue
        args = toks.statement(inside)
        if key == "DIRECTION":
            tristate = [a.upper() for a in args] == ["OUTPUT", "TRISTATE"]        # the one two-word form
            _choice(key, args, DIRECTIONS, line, inside, alone=not tristate)
            pin.direction = " ".join(args).upper()
        elif key == "USE":
            pin.use = _choice(key, args, USES, line, inside, alone=True)
        elif key not in _PIN_SIMPLE and not key.startswith("ANTENNA"):
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")
    return pin


def _macro(toks: _Tokens, name: str) -> LefMacro:
    mac, inside = LefMacro(name), f"MACRO {name}"
    for line, key in toks.statements(inside, name):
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
            _choice(key, args, CLASSES, line, inside)
            mac.cls = " ".join(args)
        elif key == "SYMMETRY":
            _symmetry(args, line, inside)
        elif key == "SIZE":
            if mac.size_given:
                raise SilinkError(f"LEF line {line}: a second SIZE in {inside}")
            mac.width, mac.height = _size(args, line, inside)
            mac.size_given = True
        elif key == "ORIGIN":
            if mac.origin is not None:
                raise SilinkError(f"LEF line {line}: a second ORIGIN in {inside}")
            mac.origin = tuple(_nums(args, 2, "ORIGIN", line, inside))
        elif key == "FOREIGN":
            if mac.foreign is not None or not args or len(args) not in (1, 3, 4):
                raise SilinkError(f"LEF line {line}: FOREIGN '{' '.join(args)}' is not one 'FOREIGN cell [x y "
                                  f"[orient]]' in {inside}")
            xy = _nums(args[1:3], 2, "FOREIGN", line, inside) if len(args) > 1 else [0.0, 0.0]
            mac.foreign = (args[0], *xy)
        elif key == "SITE":
            if not args:
                raise SilinkError(f"LEF line {line}: SITE without a name in {inside}")
            mac.site = args[0]
        elif key not in _MACRO_SIMPLE:
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")
    return mac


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
    for line, key in toks.statements(inside, name):
        args = toks.statement(inside)
        if key == "SIZE":
            size = _size(args, line, inside)
        elif key == "SYMMETRY":
            _symmetry(args, line, inside)
        elif key != "CLASS" and key not in _SITE_SIMPLE:
            raise SilinkError(f"LEF line {line}: unknown statement '{key}' in {inside}")
    return size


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
