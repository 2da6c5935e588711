"""The process corners as the kit's Liberty files name them: models, supply and temperature.

`SECTIONS` holds the kit's ngspice model sections of each model corner (`tt`, `ss`, `ff`: the
sections of cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib); `CORNERS` the two PVT points of the
tall library's Liberty files and benches (typical: tt at 1.2 V, 25 C; slow: ss at 1.08 V, 125 C);
`library_name` names a Liberty library after its corner (`silink_tall_typ_1p20V_25C`).

`CML` holds the CML benches' three corners: `tt` and `ff` at 1.2 V and 27 C (the project's own
points: the kit's typical and fast PVT are not these), `ss` the kit's slow corner itself (mos_ss,
res_wcs, cap_wcs at 1.08 V and 125 C, the corner of the slow Liberty), so that a CML figure "at
ss" is the figure at the corner the mission's acceptance names.
"""
from __future__ import annotations

from dataclasses import dataclass

from silink.errors import SilinkError


# model corner -> (.lib section of cornerMOSlv.lib, of cornerRES.lib, of cornerCAP.lib)
SECTIONS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs"),
            "ff": ("mos_ff", "res_bcs", "cap_bcs")}


@dataclass(frozen=True)
class Corner:
    key: str          # short name used in library names
    models: str       # SECTIONS key
    vdd: float
    temp: float

    @property
    def library(self) -> str:
        return library_name(self)

    @property
    def opcond(self) -> str:
        return f"{self.key}_{_volt(self.vdd)}V_{self.temp:g}C"


def _volt(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


CORNERS = {"typical": Corner("typ", "tt", 1.2, 25.0), "slow": Corner("slow", "ss", 1.08, 125.0)}
CORNERS["typ"] = CORNERS["typical"]

# the CML benches' corners (key -> PVT); ss is the kit's slow corner, not mos_ss at 1.2 V
CML = {"tt": Corner("tt", "tt", 1.2, 27.0), "ss": CORNERS["slow"], "ff": Corner("ff", "ff", 1.2, 27.0)}


def cml(corner: str) -> Corner:
    """The PVT of a CML bench corner (`tt`, `ss`, `ff`)."""
    if corner not in CML:
        raise SilinkError(f"unknown CML corner '{corner}' (known: {', '.join(CML)})")
    return CML[corner]


def corner_of(corner: str | Corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise SilinkError(f"unknown Liberty corner '{corner}' (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def library_name(corner: str | Corner, family: str = "silink_tall") -> str:
    c = corner_of(corner)
    return f"{family}_{c.opcond}"
