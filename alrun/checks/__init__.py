class CheckError(Exception):
    """Input that a layout check cannot judge: a missing file, cell, layer, group or label."""
