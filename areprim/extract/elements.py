# ======================================================================
# elements.py            Magic's elements made fit for the kit's models
# ======================================================================

from areprim.extract.spice import Element, ExtractError, format_farad, spice_number

# ----------------------------------------------------------------------
# Floating nodes
# ----------------------------------------------------------------------

def floating_nodes(elements, keep):
    """Nodes that only capacitors touch, other than those in keep."""
    touched, conducting = set(), set()
    for element in elements:
        touched.update(element.nodes)
        if element.model != "C":
            conducting.update(element.nodes)
    return sorted(touched - conducting - set(keep))


def eliminate_floating(elements, keep):
    """Remove nodes that only capacitors touch, by the star-mesh transform.

    Magic gives the body of an rppd a node of its own with capacitance but
    no device terminal. Such a node has no DC path, and ngspice's operating
    point was seen to move by 3 % on the nets around it. A node joined only
    by capacitors C1 ... Cn is replaced exactly by Ci Cj / (C1 + ... + Cn)
    between each pair of its neighbours.
    """
    kept = [element for element in elements if element.model != "C"]
    pairs = {}
    for element in elements:
        if element.model != "C":
            continue
        if len(element.nodes) != 2:
            raise ExtractError(f"capacitor {element.name} has {len(element.nodes)} nodes")
        a, b = element.nodes
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + spice_number(element.value)

    for node in floating_nodes(elements, keep):
        star = {}
        for key in [key for key in pairs if node in key]:
            other = key[0] if key[1] == node else key[1]
            star[other] = star.get(other, 0.0) + pairs.pop(key)
        total = sum(star.values())
        if total <= 0:
            continue
        neighbours = sorted(star)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                key = (first, second)
                pairs[key] = pairs.get(key, 0.0) + star[first] * star[second] / total

    capacitors = [Element(f"C{index}", list(key), "C", value=format_farad(value))
                  for index, (key, value) in enumerate(sorted(pairs.items()))
                  if value > 0]
    return kept + capacitors


# ----------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION  = ("as", "ad", "ps", "pd")


def junctions_estimated(element):
    """A MOS element whose drain and source are one net, its junctions left to the kit.

    Magic gives such a shorted device the net's diffusion a second time on
    one terminal (41.8 um2 on a one-finger dummy of a 40-finger row) and
    none on the other, where the kit's model then puts its own estimate.
    Without as, ad, ps and pd the model estimates both from the device's
    size, which for an end dummy is its outer strip and one shared strip.
    """
    if element.model not in MOS_MODELS or len(element.nodes) != 4:
        return element
    drain, _, source, _ = element.nodes
    if drain != source:
        return element
    params = [(key, value) for key, value in element.params if key not in JUNCTION]
    return Element(element.name, element.nodes, element.model, params, element.value)


def merge_fingers(elements):
    """MOS elements in parallel merged into one device of their fingers' sum.

    Magic writes each finger of a kit cell as a device of its own, but the
    kit's model counts some capacitance once per device: 40 fingers of
    10 um at 0.13 um as 40 devices carried 622 fF of gate capacitance
    against 466 fF as one device of ng = 40. Fingers of one model, length
    and width on the same gate, bulk and pair of source and drain nets are
    written as the schematic writes them, one device with w and ng summed
    and the junctions of each side added up.
    """
    groups, order = {}, []
    for element in elements:
        if element.model not in MOS_MODELS or len(element.nodes) != 4:
            order.append(element)
            continue
        params = dict(element.params)
        drain, gate, source, bulk = element.nodes
        key = (element.model, frozenset((drain, source)), gate, bulk,
               params.get("l"), params.get("w"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(element)

    merged = []
    for item in order:
        if isinstance(item, Element):
            merged.append(item)
            continue
        fingers = groups[item]
        if len(fingers) == 1:
            merged.append(fingers[0])
            continue
        first = fingers[0]
        drain = first.nodes[0]
        width, count, sides = 0.0, 0, {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        estimated = False
        for finger in fingers:
            params = dict(finger.params)
            width += spice_number(params["w"])
            count += int(spice_number(params.get("ng", "1")))
            if not all(key in params for key in JUNCTION):
                estimated = True
                continue
            same = finger.nodes[0] == drain
            sides["ad" if same else "as"] += spice_number(params["ad"])
            sides["as" if same else "ad"] += spice_number(params["as"])
            sides["pd" if same else "ps"] += spice_number(params["pd"])
            sides["ps" if same else "pd"] += spice_number(params["ps"])
        params = [("w", f"{width * 1e6:.6g}u"), ("l", dict(first.params)["l"]),
                  ("ng", str(count))]
        if not estimated:
            params += [("as", f"{sides['as'] * 1e12:.6g}p"), ("ad", f"{sides['ad'] * 1e12:.6g}p"),
                       ("ps", f"{sides['ps'] * 1e6:.6g}u"), ("pd", f"{sides['pd'] * 1e6:.6g}u")]
        merged.append(Element(first.name, list(first.nodes), first.model, params))
    return merged
