"""Layout generators"""

from elk_trim.layout.rcomp import LayoutError, main

__all__ = ["LayoutError", "main"]
