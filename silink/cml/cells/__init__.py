"""The CML library's cells, one module per cell, listed here in the order of the tables."""
from __future__ import annotations

from silink.cml.cells.cml_bbpd import CmlBbpd
from silink.cml.cells.cml_bias import CmlBias
from silink.cml.cells.cml_buf import CmlBuf
from silink.cml.cells.cml_c2c import CmlC2c
from silink.cml.cells.cml_dco4 import CmlDco4
from silink.cml.cells.cml_dff import CmlDff
from silink.cml.cells.cml_dffm import CmlDffm
from silink.cml.cells.cml_latch import CmlLatch
from silink.cml.cells.cml_mux2 import CmlMux2
from silink.cml.cells.cml_mux2fb import CmlMux2Fb
from silink.cml.cells.cml_term100 import CmlTerm100, CmlTerm50
from silink.cml.cells.cml_xor2 import CmlXor2

CML_CELLS = (CmlBuf, CmlBias, CmlTerm100, CmlTerm50, CmlLatch, CmlDff, CmlDffm, CmlMux2, CmlMux2Fb, CmlXor2,
             CmlBbpd, CmlDco4, CmlC2c)
