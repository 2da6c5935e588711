"""The measured tables (reports/cml.csv, cml_dc.csv, tall.csv, tall_dc.csv): their columns, the
precision of each, and the CSV text.
"""
from __future__ import annotations

import csv
import io


CML_COLUMNS = ["cell", "corner", "swing_mv", "stated_swing_mv", "tail_ua", "delay_ps", "fmax_ghz",
               "area_um2", "drc_violations", "lvs", "pex"]
DC_COLUMNS = ["cell", "corner", "quantity", "value", "low", "high", "pass"]
TALL_COLUMNS = ["cell", "corner", "vdd_v", "temp_c", "area_um2", "delay_arc", "delay_ps", "energy_fj", "leakage_nw",
                "drc_violations", "lvs", "ringqa", "function"]

# printed precision per column: measured numbers are rounded to what the bench resolves
_PREC = {"swing_mv": 1, "stated_swing_mv": 0, "tail_ua": 1, "delay_ps": 2, "fmax_ghz": 2, "area_um2": 2,
         "value": 3, "low": 3, "high": 3, "ref_area_um2": 2, "ref_delay_ps": 2, "ref_fmax_ghz": 2,
         "supply_ua_at_1ghz": 1, "ref_supply_ua_at_1ghz": 1, "fmax_ratio": 3, "tail_ratio": 3,
         "conventional_swing_mv": 1, "conventional_tail_ua": 1, "xor_fraction": 4,
         "vdd_v": 2, "temp_c": 0, "energy_fj": 2, "leakage_nw": 4}


def fmt(col: str, v) -> str:
    if v is None or v == "":
        return ""
    if isinstance(v, bool):
        return "yes" if v else "no"
    if isinstance(v, float):
        return f"{v:.{_PREC.get(col, 3)}f}"
    return str(v)


def csv_text(columns: list[str], rows: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns)
    for r in rows:
        w.writerow([fmt(c, r.get(c)) for c in columns])
    return buf.getvalue()
