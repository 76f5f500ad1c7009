# ---------------------------------------------------------------------------------------------
# TAP.py: the template frame with contacts on both tie strips
# ---------------------------------------------------------------------------------------------
# Two sites: the bias tracks of one site alone (0.48 x 0.16 um) are under M1.d.
from vosum.cell import Cell

SITES = 2


def build():
    return Cell("TAP", SITES, lef_class="CORE WELLTAP")
