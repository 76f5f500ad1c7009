# ---------------------------------------------------------------------------------------------
# FILL.py: one site of the frame, tie strips without contacts
# ---------------------------------------------------------------------------------------------
from vosum.cell import Cell


def build():
    return Cell("FILL", 1, lef_class="CORE SPACER", strip_contacts=False)
