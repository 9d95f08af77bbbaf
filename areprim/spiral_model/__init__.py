# ======================================================================
# __init__.py            Lumped inductor2 model of the spiral
# ======================================================================

# The functions geometry and inductance take the names of their modules
# here, so code of the package imports from the modules by full path.
from areprim.spiral_model.geometry import (FREQUENCY, KEEPOUT, MU0, TAN_EIGHTH, TM1_HEIGHT,
                                           TM1_SHEET, TM1_THICK, TM2_HEIGHT, TM2_SHEET,
                                           TM2_THICK, TV2_ENCL, TV2_OHM, TV2_SIZE,
                                           TV2_SPACE, Geometry, fill_ratio, geometry,
                                           jumper_drawn, mean_diameter, outer_diameter,
                                           track_length_tm1, track_length_tm2,
                                           underpass_drawn, via_cuts, via_pads)
from areprim.spiral_model.inductance import (FILAMENTS, SHEET_C1, SHEET_C2, SHEET_C3,
                                             SHEET_C4, TM1_CENTRE, TM2_CENTRE,
                                             WHEELER_K1, WHEELER_K2, Track,
                                             filament_mutual, inductance,
                                             inductance_current_sheet, inductance_partial,
                                             pair_gmd, path_inductance, rectangle_gmd,
                                             spiral_track, track_filaments)
from areprim.spiral_model.resistance import (METAL, METAL_DATA, Metal, MetalError,
                                             quality, quality_estimate, read_metal,
                                             resistance_ac, resistance_dc,
                                             series_resistance, skin_depth, skin_factor,
                                             tempco, tempco_mix, temperature_factor)
from areprim.spiral_model.capacitance import (MAGIC_TECH, SHIELD_FACTOR, SUBSTRATE,
                                              RulesError, SubstrateRules, area_capacitance,
                                              area_tm1, area_tm2, edges_tm1, edges_tm2,
                                              fringe_capacitance,
                                              fringe_capacitance_shielded,
                                              octagon_perimeter, overlap_area,
                                              read_substrate_rules, shield_fraction,
                                              substrate_capacitance)
from areprim.spiral_model.substrate import (BULK, DATA, EPS0, Bulk, BulkError, Network,
                                            ResonanceError, effective_quality,
                                            footprint_radius, impedance_faults, lowest_fall,
                                            network, one_port_impedance, read_bulk,
                                            self_resonance)
from areprim.spiral_model.writer import (CHECK_FIGURES, IMPEDANCE_FIGURES, ModelCheckError,
                                         main, model_text, report_lines, simulate_impedance,
                                         simulate_model, write_model)
