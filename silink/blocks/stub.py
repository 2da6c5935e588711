"""A provisional stub library for the block flow: the tall library's cell names with pins on the
row template (LEF, Liberty, GDS, CDL), for developing and testing the flow before the real
cells exist, and a library that mixes real and stub cells (`mixed_library`).
"""
from __future__ import annotations

import re
from pathlib import Path

from silink.blocks.lef_read import PIN_ROLES
from silink.blocks.tdc import CELLS
from silink.kit import tech
from silink.tall import row


# ---------------------------------------------------------------------------------------------
# a provisional stub library (same cell names, pins on the row template), for developing the flow

STUB_SITES = {"tall_inv_1": 2, "tall_buf_1": 3, "tall_tiehi": 2, "tall_tielo": 2, "tall_tap": 2, "tall_fill_1": 1,
              "tall_fill_2": 2, "tall_fill_4": 4, "tall_dco_cs": 12, "tall_tdc_dl": 8, "tall_tdc_vn": 10,
              "tall_arb": 6, "tall_dff_samp": 6, "tall_div2": 4}
STUB_CLASS = {"tall_tap": "CORE WELLTAP", "tall_fill_1": "CORE SPACER", "tall_fill_2": "CORE SPACER",
              "tall_fill_4": "CORE SPACER", "tall_tiehi": "CORE TIEHIGH", "tall_tielo": "CORE TIELOW"}
_OUT_ROLES = {"out", "q", "qb", "outs", "outf"}
STUB_PIN_Y = (row.track_y(1) - 0.10, row.track_y(13) + 0.10)     # Metal2 pins crossing the router's Metal3 tracks


def _stub_names(cell: str, names: dict[str, dict[str, str]] | None) -> dict[str, str]:
    """role -> pin name of a stub cell: `names` when given, else the first accepted name."""
    return {r: (names or {}).get(cell, {}).get(r, cand[0]) for r, cand in PIN_ROLES.get(cell, {}).items()}


def _stub_pins(cell: str, names: dict[str, dict[str, str]] | None = None) -> list[tuple[str, str, int]]:
    """(pin, direction, column) of a stub cell's signal pins."""
    roles = _stub_names(cell, names)
    n = STUB_SITES[cell]
    names = [(pin, "OUTPUT" if r in _OUT_ROLES else "INPUT") for r, pin in roles.items()]
    step = 2 if 2 * len(names) <= n else 1
    first = (n - step * (len(names) - 1) - 1) // 2
    return [(p, d, first + step * i) for i, (p, d) in enumerate(names)]


def _stub_supplies(cell: str) -> list[str]:
    return ["VDD", "VSS"] + (["VBN", "VDDQ"] if cell == "tall_dco_cs" else [])


def stub_library(folder: Path, names: dict[str, dict[str, str]] | None = None
                 ) -> tuple[list[Path], list[Path], list[Path], list[Path]]:
    """Write a stub `silink_tall` into `folder`: LEF (with the SITE), Liberty, GDS and CDL of every
    cell. Each stub cell is its row frame only: prBoundary, NWell, the Metal1 rails, the reserved Metal3
    tracks, Metal2 signal pins on the pin grid; no devices. Returns (lef, lib, gds, cdl) lists.
    `names` (cell -> role -> pin, as `resolve_pins` returns) renames pins, e.g. to match real cells."""
    import klayout.db as db
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    h, rw = row.HEIGHT, row.RAIL_W
    lef = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", row.lef_site()]
    ly = db.Layout()
    ly.dbu = tech.DBU
    L = {n: ly.layer(*tech.layer(n)) for n in ("prBoundary.boundary", "NWell", "Metal1", "Metal1.pin", "Metal1.text", "Metal2",
                                               "Metal2.pin", "Metal2.text", "Metal3", "Metal3.pin", "Metal3.text")}
    cdl = [f"* stub {row.LIBRARY}: pins only, no devices"]
    lib = [f"library ({row.LIBRARY}_stub) {{",
           '  delay_model : table_lookup ;', '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;',
           '  current_unit : "1mA" ;', '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
           '  capacitive_load_unit (1, pf) ;', "  nom_process : 1 ;", "  nom_voltage : 1.2 ;", "  nom_temperature : 25 ;",
           "  slew_lower_threshold_pct_rise : 20 ;", "  slew_upper_threshold_pct_rise : 80 ;",
           "  slew_lower_threshold_pct_fall : 20 ;", "  slew_upper_threshold_pct_fall : 80 ;",
           "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
           "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
           "  default_max_transition : 1.0 ;",
           "  type (bus4) { base_type : array ; data_type : bit ; bit_width : 4 ; bit_from : 3 ; bit_to : 0 ; "
           "downto : true ; }"]

    def box(x1, y1, x2, y2):
        return db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2))

    def arc(related, kind="combinational", sense=None):
        t = [f"      timing () {{", f'        related_pin : "{related}" ;', f"        timing_type : {kind} ;"]
        if sense:
            t.append(f"        timing_sense : {sense} ;")
        if kind in ("setup_rising", "hold_rising"):
            t += ["        rise_constraint (scalar) { values (\"0.05\") ; }",
                  "        fall_constraint (scalar) { values (\"0.05\") ; }"]
        else:
            t += ["        cell_rise (scalar) { values (\"0.08\") ; }", "        cell_fall (scalar) { values (\"0.08\") ; }",
                  "        rise_transition (scalar) { values (\"0.05\") ; }",
                  "        fall_transition (scalar) { values (\"0.05\") ; }"]
        return t + ["      }"]

    for cell in CELLS:
        n = STUB_SITES[cell]
        w = round(n * row.SITE_W, 3)
        c = ly.create_cell(cell)
        c.shapes(L["prBoundary.boundary"]).insert(box(0, 0, w, h))
        c.shapes(L["NWell"]).insert(box(-row.NWELL_SIDE, row.NWELL_Y, w + row.NWELL_SIDE, row.NWELL_TOP))
        lef += [f"MACRO {cell}", f"  CLASS {STUB_CLASS.get(cell, 'CORE')} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
                f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {row.SITE} ;"]
        sig = _stub_pins(cell, names)
        for p, d, col in sig:
            x = row.pin_x(col)
            r = (x - 0.10, STUB_PIN_Y[0], x + 0.10, STUB_PIN_Y[1])
            for lay in ("Metal2", "Metal2.pin"):
                c.shapes(L[lay]).insert(box(*r))
            c.shapes(L["Metal2.text"]).insert(db.Text(p, db.Trans(db.Vector(tech.um(x), tech.um(h / 2)))))
            lef += [f"  PIN {p}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal2 ;",
                    "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r), "    END", f"  END {p}"]
        rails = {"VSS": (0, -rw / 2, w, rw / 2), "VDD": (0, h - rw / 2, w, h + rw / 2)}
        tracks = {net: (0, row.track_y(k) - row.M3_TRACK_W / 2, w, row.track_y(k) + row.M3_TRACK_W / 2)
                  for net, k in row.RESERVED.items()}
        supplies = _stub_supplies(cell)
        for net, r in rails.items():
            for lay in ("Metal1", "Metal1.pin"):
                c.shapes(L[lay]).insert(box(*r))
            c.shapes(L["Metal1.text"]).insert(db.Text(net, db.Trans(db.Vector(tech.um(w / 2), tech.um((r[1] + r[3]) / 2)))))
        obs = []
        for net, r in tracks.items():
            c.shapes(L["Metal3"]).insert(box(*r))
            if net in supplies:
                c.shapes(L["Metal3.pin"]).insert(box(*r))
                c.shapes(L["Metal3.text"]).insert(db.Text(net, db.Trans(db.Vector(tech.um(w / 2), tech.um((r[1] + r[3]) / 2)))))
            else:
                obs.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r))
        for net in supplies:
            use = "GROUND" if net == "VSS" else "POWER"
            layer, r = ("Metal1", rails[net]) if net in rails else ("Metal3", tracks[net])
            lef += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;",
                    "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*r), "    END", f"  END {net}"]
        if obs:
            lef += ["  OBS", "      LAYER Metal3 ;"] + obs + ["  END"]
        lef += [f"END {cell}", ""]
        ports = [p for p, _, _ in sig] + supplies
        cdl += [f".SUBCKT {cell} {' '.join(ports)}", ".ENDS", ""]
        # Liberty: combinational stages, flops where a pin samples (stub numbers, no characterisation)
        lib += [f"  cell ({cell}) {{", f"    area : {w * h:.4f} ;"]
        if cell in ("tall_tap", "tall_fill_1", "tall_fill_2", "tall_fill_4"):
            lib += ["    dont_use : true ;"]
        roles = _stub_names(cell, names)
        seq = {"tall_tdc_dl": ("clk", "in"), "tall_dff_samp": ("clk", "d"), "tall_div2": ("clk", None)}
        if cell in seq:
            ck, d = seq[cell]
            nxt = f'"{roles[d]}"' if d else '"!IQ"'
            lib += [f'    ff (IQ, IQN) {{ next_state : {nxt} ; clocked_on : "{roles[ck]}" ; }}']
        buses = {}
        for p, _, _ in sig:
            if m := re.fullmatch(r"(\w+)\[(\d+)\]", p):
                buses.setdefault(m.group(1), []).append(int(m.group(2)))
        for base, bits in buses.items():
            lib += [f"    bus ({base}) {{", f"      bus_type : bus{max(bits) + 1} ;", "      direction : input ;",
                    "      capacitance : 0.002 ;", "    }"]
        for p, d, _ in sig:
            role = next(r for r, nm in roles.items() if nm == p)
            if "[" in p:
                continue
            lib += [f"    pin ({p}) {{", f"      direction : {'output' if d == 'OUTPUT' else 'input'} ;"]
            if d == "INPUT":
                lib.append("      capacitance : 0.002 ;")
                if cell in seq and role == seq[cell][0]:
                    lib.append("      clock : true ;")
                if cell in seq and role == seq[cell][1]:
                    lib += arc(roles[seq[cell][0]], "setup_rising") + arc(roles[seq[cell][0]], "hold_rising")
            else:
                lib.append("      max_capacitance : 0.1 ;")
                if cell == "tall_tiehi":
                    lib.append('      function : "1" ;')
                elif cell == "tall_tielo":
                    lib.append('      function : "0" ;')
                elif role == "q" and cell in seq:
                    lib += ['      function : "IQ" ;'] + arc(roles[seq[cell][0]], "rising_edge")
                elif cell == "tall_inv_1":
                    lib += [f'      function : "!{roles["in"]}" ;'] + arc(roles["in"], sense="negative_unate")
                elif cell in ("tall_buf_1", "tall_tdc_dl"):
                    lib += [f'      function : "{roles["in"]}" ;'] + arc(roles["in"], sense="positive_unate")
                elif cell == "tall_tdc_vn":
                    src = {"outs": "ins", "outf": "inf", "q": "ins"}[role]
                    lib += arc(roles[src], sense="non_unate")
                elif cell == "tall_arb":
                    lib += arc(roles["a"], sense="non_unate") + arc(roles["b"], sense="non_unate")
            lib.append("    }")
        lib.append("  }")
    lib.append("}")
    lef.append("END LIBRARY")
    paths = (folder / f"{row.LIBRARY}.lef", folder / f"{row.LIBRARY}.lib", folder / f"{row.LIBRARY}.gds",
             folder / f"{row.LIBRARY}.cdl")
    paths[0].write_text("\n".join(lef) + "\n")
    paths[1].write_text("\n".join(lib) + "\n")
    ly.write(str(paths[2]))
    paths[3].write_text("\n".join(cdl) + "\n")
    return [paths[0]], [paths[1]], [paths[2]], [paths[3]]
