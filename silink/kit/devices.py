"""Device generation: the kit's own generators, never a copied kit cell.

First choice: Magic's device generators (sg13g2::<device>_draw), all devices of a cell in
one batch Magic session. Fallback: the kit's SG13_dev KLayout PCells under `klayout -zz`
(for devices with no Magic generator, or whose Magic output is not DRC clean, e.g. npn13G2).
Each device records which generator drew it.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from silink.errors import SilinkError
from silink.kit import tech
from silink.kit.netlist import Device

# Options every Magic MOS is drawn with: no per-device guard ring (the cell has one),
# no generator vias (we place our own), fingers' gates joined. Measured DRC clean.
MOS_OPTS = {"viasrc": 0, "viadrn": 0, "viagate": 0, "conn_gates": 1, "guard": 0}

# Which generator draws each model. Magic first; the KLayout PCell where Magic's output is
# not accepted by the kit's own decks (reason recorded beside it).
MAGIC = {"sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos", "cap_cmim": "cap_cmim"}
PCELL = {
    # Magic's rppd/rsil draw no EXTBlock: the kit's KLayout LVS then extracts no resistor.
    "rppd": ("rppd", "Magic rppd has no EXTBlock; the kit LVS does not see it"),
    "rsil": ("rsil", "Magic rsil output kept to one resistor method with rppd"),
    # Magic's npn13G2 fails the kit DRC (NBL.*, CntB.*), see toolchain notes.
    "npn13G2": ("npn13G2", "Magic npn13G2 fails the kit DRC"),
}


@dataclass
class DeviceRequest:
    device: Device               # from the schematic: model and sizes
    opts: dict = field(default_factory=dict)   # layout-only options, e.g. {"topc": 1, "botc": 0}

    @property
    def generator(self) -> str:
        if self.device.model in MAGIC:
            return f"magic sg13g2::{MAGIC[self.device.model]}_draw"
        name, why = PCELL[self.device.model]
        return f"klayout PCell SG13_dev/{name} ({why})"


def magic_params(req: DeviceRequest) -> dict:
    """Schematic sizes -> Magic generator parameters, checked against the kit's limits."""
    d = req.device
    gen = MAGIC[d.model]
    lim = tech.magic_defaults(gen)
    wmin, lmin = float(lim["wmin"]), float(lim["lmin"])
    if d.letter == "M":
        ng = d.params.get("ng", 1)
        if ng < 1 or ng != int(ng):
            raise SilinkError(f"{d.name}: ng={ng:g} must be a whole number >= 1")
        w = d.um("w") / ng      # Magic's w is per finger, the schematic's is the total
        p = {"w": w, "l": d.um("l"), "nf": int(ng), **MOS_OPTS}
        what = "finger width"
    else:
        w = d.um("w")
        p = {"w": w, "l": d.um("l")}
        what = "width"
    if w < wmin - 1e-9:
        raise SilinkError(f"{d.name}: {d.model} {what} {w:g} um is below the kit minimum {wmin:g} um")
    if p["l"] < lmin - 1e-9:
        raise SilinkError(f"{d.name}: {d.model} length {p['l']:g} um is below the kit minimum {lmin:g} um")
    p.update(req.opts)
    return p


def _tcl_dict(p: dict) -> str:
    return " ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}" for k, v in p.items())


def magic_script(reqs: dict[str, DeviceRequest], outdir: Path) -> str:
    lines = ["drc off"]
    for inst, req in reqs.items():
        gen = MAGIC[req.device.model]
        lines += [
            f"load dev_{inst} -silent",
            "box values 0 0 0 0",
            f"set p [dict merge [sg13g2::{gen}_defaults] {{{_tcl_dict(magic_params(req))}}}]",
            f"sg13g2::{gen}_draw [sg13g2::{gen}_check $p]",
            f"gds write {outdir / ('dev_' + inst + '.gds')}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def pcell_params(req: DeviceRequest) -> dict:
    """Schematic sizes -> SG13_dev PCell parameters (strings with units), checked against limits."""
    d = req.device
    if d.letter == "R":
        lim = tech.magic_defaults(d.model)     # the kit's stated minimum sizes
        for key in ("w", "l"):
            if d.um(key) < float(lim[key + "min"]) - 1e-9:
                raise SilinkError(f"{d.name}: {d.model} {key} {d.um(key):g} um is below the kit minimum "
                                  f"{float(lim[key + 'min']):g} um")
        if d.params.get("b", 0) != 0:
            raise SilinkError(f"{d.name}: bent resistors (b != 0) are not drawn: their length is ambiguous in LVS")
        p = {"w": f"{d.um('w'):g}u", "l": f"{d.um('l'):g}u", "b": "0"}
    else:
        p = {}
    p.update({k: str(v) for k, v in req.opts.items()})
    return p


def generate(reqs: dict[str, DeviceRequest], workdir: Path) -> dict[str, db.Layout]:
    """Draw every device of one cell; returns instance name -> Layout holding just that device.

    One Magic session for all Magic devices, one KLayout run for all PCell devices.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    magic = {k: r for k, r in reqs.items() if r.device.model in MAGIC}
    pcell = {k: r for k, r in reqs.items() if r.device.model in PCELL}
    for k, r in reqs.items():
        if k not in magic and k not in pcell:
            raise SilinkError(f"{k}: no generator for model {r.device.model}")
    if magic:
        script = workdir / "devices.tcl"
        script.write_text(magic_script(magic, workdir))
        _run([tech.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)],
             workdir, "magic.log")
    if pcell:
        script = workdir / "devices_pcell.py"
        script.write_text(pcell_script(pcell, workdir))
        _run([tech.tool("klayout"), "-n", "sg13g2", "-zz", "-r", str(script)], workdir, "pcell.log")
    out: dict[str, db.Layout] = {}
    for inst in reqs:
        gds = workdir / f"dev_{inst}.gds"
        if not gds.exists():
            raise SilinkError(f"the generator did not draw device {inst}: see the logs in {workdir}")
        ly = db.Layout()
        ly.read(str(gds))
        out[inst] = ly
    return out


def _run(cmd: list[str], cwd: Path, log: str) -> None:
    res = subprocess.run(cmd, cwd=cwd, env=tech.tool_env(cwd / "tmp"), capture_output=True, text=True, timeout=600)
    (cwd / log).write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise SilinkError(f"{Path(cmd[0]).name} failed (exit {res.returncode}): see {cwd / log}")


def pcell_script(reqs: dict[str, DeviceRequest], outdir: Path) -> str:
    lines = ["import pya"]
    for inst, req in reqs.items():
        name = PCELL[req.device.model][0]
        gds = outdir / f"dev_{inst}.gds"
        lines += [
            "ly = pya.Layout(); ly.technology_name = 'sg13g2'",
            f"top = ly.create_cell('dev_{inst}')",
            f"pc = ly.create_cell({name!r}, 'SG13_dev', {pcell_params(req)!r})",
            f"if pc is None: raise SystemExit('no PCell {name} in SG13_dev')",
            "top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))",
            "top.flatten(True)",
            f"ly.write({str(gds)!r})",
        ]
    return "\n".join(lines) + "\n"


def check(req: DeviceRequest) -> None:
    """Raise SilinkError when the device's sizes are outside the kit's limits (nothing is drawn)."""
    if req.device.model in MAGIC:
        magic_params(req)
    elif req.device.model in PCELL:
        pcell_params(req)
    else:
        raise SilinkError(f"{req.device.name}: no generator for model {req.device.model}")
