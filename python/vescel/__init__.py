"""Vescel: reading ngspice results and computing the specification's section 9 figures.

numpy only. `python3 -m vescel.post zin|node|testmode` is the benches' post-script.
"""

from .errors import VescelError
from .wrdata import read_complex, read_counts
from .figures import (cap_parallel, cap_series, cneg_ff, cneg_series_ff, cneg_dev_pct,
                      rneg_ohm, re_y_us, coff_ff, zin_figures, bandwidth_hz, peaking_db,
                      cnode_min_ff, node_figures, r_count, check_counts, testmode_figures,
                      spot)

__all__ = ["VescelError", "read_complex", "read_counts", "cap_parallel", "cap_series",
           "cneg_ff", "cneg_series_ff", "cneg_dev_pct", "rneg_ohm", "re_y_us", "coff_ff",
           "zin_figures", "bandwidth_hz", "peaking_db", "cnode_min_ff", "node_figures",
           "r_count", "check_counts", "testmode_figures", "spot"]
