"""Layout generators"""

from elk_trim import sizing as sizing_file
from elk_trim.layout import bias, comp, ff, rcomp, startup, vreg
from elk_trim.layout.common import BUILD_DIR, LayoutError

__all__ = ["LayoutError", "main"]


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    """Draw every cell that has a generator."""
    for generator in (rcomp, comp, ff, bias, vreg, startup):
        generator.main(sizing_path, build_dir)
