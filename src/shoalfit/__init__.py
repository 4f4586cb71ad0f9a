from shoalfit.render import RenderError, render_netlist, render_tcl, write_outputs
from shoalfit.sizing import Group, SizingError, format_value, load_sizing

__all__ = [
    "Group",
    "RenderError",
    "SizingError",
    "format_value",
    "load_sizing",
    "render_netlist",
    "render_tcl",
    "write_outputs",
]
