"""Sign-off: DRC (Magic, KLayout kit deck), extraction (Magic), LVS (netgen), DRC harnesses
and the kit-twin XOR.  Every function takes paths and cell names and returns a result
object or a path; tool output stays in the given work folder."""
from .drc import DrcResult, klayout_drc, magic_drc
from .extract import ExtractError, extract, gds_pin_names, subckt_ports
from .harness import (Harness, HarnessError, abutment_array, abutment_arrays, between_taps,
                      cell_boundary, kit_cell_gds)
from .lvs import LvsResult, cdl_to_spice, netgen_lvs
from .xor import kit_twins

__all__ = [
    "DrcResult", "magic_drc", "klayout_drc",
    "ExtractError", "extract", "gds_pin_names", "subckt_ports",
    "Harness", "HarnessError", "between_taps", "abutment_array", "abutment_arrays", "cell_boundary", "kit_cell_gds",
    "LvsResult", "netgen_lvs", "cdl_to_spice",
    "kit_twins",
]
