"""The kit: where it is and how ngspice runs against it (pdk), corners and PVT labels (corners),
cell netlists (cells), the shipped Liberty header and index grids (shipped), wire RC per layer
(wires), Magic extraction (extract).  The names below are the kit's whole interface."""
from epric.kit.pdk import PDK, atomic_write, kit_dir, pdk_root, prepare_rundir, sha, sim_env, stdcell_spice  # noqa: F401
from epric.kit.corners import CORNERS, PROCESS, SHIPPED_PVTS, Corner, parse_label, pvt_label  # noqa: F401
from epric.kit.cells import Mos, Subckt, get_cell, read_subckts  # noqa: F401
from epric.kit.shipped import (HEADER_ATTRS, cell_grid, corner_info, header_source, shipped_info,  # noqa: F401
                               shipped_lib)
