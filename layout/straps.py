"""Prints the current-density table of every drawn cell (doc/straps.rst)."""

from drawing import strap_table
from iselna_cascode import draw_cascode
from iselna_core import draw_core
from iselna_mirror import draw_mirror
from iselna_ptat import draw_ptat

print(strap_table([draw_cascode(), draw_mirror(), draw_ptat(), draw_core()]), end="")
