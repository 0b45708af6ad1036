# ===========================================================================
# __init__.py
# Folded-cascode topology: bias, figures and search
# ===========================================================================
from jiago.topologies.folded_cascode.bias import (BalanceError, Bias, balance,
                                                   operating_point)
from jiago.topologies.folded_cascode.design import (CELLS, OVERLAP_F_PER_UM, SATURATION_MARGIN,
                                                     CornerMismatch, Design, Device, Infeasible,
                                                     Targets, cell_of, corner_of, draft,
                                                     mim_units, snap_design, switch_width)
from jiago.topologies.folded_cascode.figures import (_crossover, _margin, _settling, figures,
                                                      leakage, tail_halved, worst_phase)
from jiago.topologies.folded_cascode.search import (ROWS, Result, _bias_problem, _meets, complete,
                                                     size, sizing_corner, worst_corner)
