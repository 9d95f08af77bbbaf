# ======================================================================
# __init__.py            Parasitic netlists of cells that hold spirals
# ======================================================================

# Tests replace a step by patching its own module (extract.elements,
# extract.magic), because the extraction calls the steps through them.
from areprim.extract.spice import (ORIGIN, PARAM, SCALE, SPIRAL_MODEL, Element,
                                   ExtractError, Inductor, Subckt, element_line,
                                   flat_name, format_farad, format_ohm, logical_lines,
                                   node_name, parse_element, read_spice,
                                   schematic_inductors, spice_number, split_params)
from areprim.extract.layout import (CUTS, FILL_EXCLUSIONS, METALS, SPIRAL_MARKER,
                                    SPIRAL_PINS, SPIRAL_TEXT, SpiralPin, SpiralPlace,
                                    clip_to_marker, conductor_layers, cut_layers,
                                    find_layer, inside, is_spiral, label_nets,
                                    marker_region, name_pin_nets, outside_marker,
                                    pin_regions, read_layout, region_of, spiral_alone,
                                    spiral_cells, spiral_places, text_layers, texts_of,
                                    top_cell, wired_layers, without_spirals)
from areprim.extract.magic import (MAGIC_SCRIPT, MAGIC_TIMEOUT, capacitance, magic_program,
                                   magic_rcfile, run_magic, spiral_capacitance)
from areprim.extract.elements import (JUNCTION, MOS_MODELS, eliminate_floating,
                                      floating_nodes, junctions_estimated, merge_fingers)
from areprim.extract.spirals import SPIRAL_GEOMETRY, match_spirals, spiral_branch
from areprim.extract.cell import extract_cell, main
