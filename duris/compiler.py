# ==============================================================================
# compiler.py  draws every cell of the switch into GDS
# ==============================================================================

from pathlib import Path

from .array_cell import Buses, draw_array
from .branch_cell import BranchPlan, draw_branch
from .canvas import new_layout, write_cell
from .unit_cell import draw_unit


# ------------------------------------------------------------------------------
# Build every cell into its own GDS
# ------------------------------------------------------------------------------

def build_in_memory(design, unit_only=False, branches=True):
    layout = new_layout()
    unit = draw_unit(layout, design)
    drawn = {"duris_unit": unit}
    if unit_only:
        return layout, drawn

    for side in ("tx", "rx"):
        name = f"duris_array_{side}"
        drawn[name] = draw_array(layout, unit, design[f"array.{side}.units"], name,
                                 Buses.from_design(design))
    if not branches:
        return layout, drawn

    plan = BranchPlan.from_design(design)
    for side in ("tx", "rx"):
        drawn[f"duris_branch_{side}"] = draw_branch(layout, drawn[f"duris_array_{side}"], plan,
                                                    f"duris_branch_{side}")
    return layout, drawn


def write_all(built, gds_dir):
    layout, drawn = built
    for name, cell in drawn.items():
        write_cell(layout, cell.cell, Path(gds_dir) / f"{name}.gds")
