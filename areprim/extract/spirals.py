# ======================================================================
# spirals.py             Drawn spirals paired with their schematic models
# ======================================================================

from areprim.extract.spice import SPIRAL_MODEL, ExtractError, spice_number

# ----------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------

def match_spirals(places, inductors, cell):
    """Pair each drawn spiral with the schematic inductor on its nets."""
    pairs = []
    free = list(inductors)
    for place in places:
        nets = {place.nets["LA"], place.nets["LB"]}
        candidates = [inductor for inductor in free
                      if (inductor.p, inductor.m) == (place.nets["LA"], place.nets["LB"])]
        if not candidates:
            raise ExtractError(f"{cell}: spiral {place.cell} between "
                               f"{place.nets['LA']} and {place.nets['LB']} "
                               f"has no {SPIRAL_MODEL} in the schematic")
        if len({tuple(candidate.params) for candidate in candidates}) > 1:
            raise ExtractError(f"{cell}: spirals between {' and '.join(sorted(nets))} "
                               f"differ in the schematic and can't be told apart")
        free.remove(candidates[0])
        pairs.append((place, candidates[0]))
    if free:
        raise ExtractError(f"{cell}: no drawn spiral for "
                           f"{', '.join(inductor.name for inductor in free)} "
                           f"({SPIRAL_MODEL} in the schematic)")
    return pairs


# ----------------------------------------------------------------------
# Substrate branch of a spiral
# ----------------------------------------------------------------------

SPIRAL_GEOMETRY = ("w", "s", "d", "nr_r")


def spiral_branch(inductor):
    """Rsub and Csub of each port of a schematic inductor2, in ohm and farad."""
    # The layout check imports this module and must import no generator,
    # so the model, which reads the spiral generator, is imported here.
    from areprim import spiral_model

    params = dict(inductor.params)
    if len(params) != len(inductor.params):
        raise ExtractError(f"{inductor.name}: a parameter of {SPIRAL_MODEL} is given twice")
    missing = [key for key in SPIRAL_GEOMETRY if key not in params]
    if missing:
        raise ExtractError(f"{inductor.name}: {SPIRAL_MODEL} lacks {', '.join(missing)}")
    values = {}
    for key in SPIRAL_GEOMETRY + ("rho", "cox"):
        if key in params:
            try:
                values[key] = spice_number(params[key])
            except ExtractError as error:
                raise ExtractError(f"{inductor.name}: {key}: {error}") from None

    # Magic's capacitance replaces the model's, which only cox = 1 matches
    if values.get("cox", 1.0) != 1.0:
        raise ExtractError(f"{inductor.name}: cox = {params['cox']} in the schematic, "
                           f"where the extraction writes Magic's whole capacitance")
    if not float(values["nr_r"]).is_integer():
        raise ExtractError(f"{inductor.name}: nr_r = {params['nr_r']} is no whole number")
    if "rho" in values and not values["rho"] > 0:
        raise ExtractError(f"{inductor.name}: rho = {params['rho']} is not positive")
    try:
        g = spiral_model.Geometry(w=values["w"], s=values["s"], d=values["d"],
                                  nr_r=int(values["nr_r"]))
        elements = spiral_model.network(g, rho=values.get("rho"))
    except ValueError as error:
        raise ExtractError(f"{inductor.name}: {error}") from None
    return elements.rsub, elements.csub
