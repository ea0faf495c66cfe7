from alrun.measure.linearity import Linearity, code_widths, linearity

__all__ = ["Linearity", "code_widths", "linearity"]
