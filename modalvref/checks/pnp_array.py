from collections import Counter

import klayout.db as db

from ..layout.sky130a import LAYERS, TECH
from . import InputError, open_top

CONDUCTORS = ["li1", "mcon", "met1", "via1", "met2"]
NETS = {"R": "q1", "S": "q2", "VSS": "dummy"}


def _extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS}
    for name in ("met1", "met2"):
        labels = l2n.make_text_layer(layout.layer(*LAYERS[f"{name}_label"]), f"{name}_label")
        l2n.connect(layers[name], labels)
    for lower, cut, upper in (("li1", "mcon", "met1"), ("met1", "via1", "met2")):
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["met2"])
    l2n.extract_netlist()
    return l2n, layers


def units(gds, cell, device):
    """role of every placed unit of device, keyed by its (column, row) on the unit pitch"""
    layout, top = open_top(gds, cell)
    l2n, layers = _extract(layout, top)
    pitch = TECH["pnp"]["pitch"]
    middle = pitch // 2
    base = TECH["pnp"]["base_li"][0] + 20

    roles = {}
    for instance in top.each_inst():
        if instance.cell.name != device:
            continue
        x, y = instance.trans.disp.x, instance.trans.disp.y
        if x % pitch or y % pitch:
            raise InputError(f"unit at ({x}, {y}) nm is off the {pitch} nm placement grid")
        place = (x // pitch, y // pitch)
        if place in roles:
            raise InputError(f"two units are placed at {place}")
        emitter = l2n.probe_net(layers["met1"], db.DPoint((x + middle) * layout.dbu, (y + middle) * layout.dbu))
        base_net = l2n.probe_net(layers["li1"], db.DPoint((x + base) * layout.dbu, (y + middle) * layout.dbu))
        name = emitter.expanded_name() if emitter else ""
        role = NETS.get(name, "open")
        if role == "dummy" and (base_net is None or base_net.cluster_id != emitter.cluster_id):
            role = "open"
        roles[place] = role
    return roles


def centroid(roles, role):
    places = [place for place, value in roles.items() if value == role]
    if not places:
        return None
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def check(gds, cell, record):
    """faults of the array against the record; an empty list passes"""
    pnp = record.pnp
    try:
        roles = units(gds, cell, pnp.layout)
    except InputError as error:
        return [str(error)]
    return judge(roles, pnp)


def judge(roles, pnp):
    faults = []
    counts = Counter(roles.values())
    for role, wanted in (("q1", pnp.q1), ("q2", pnp.q2), ("dummy", pnp.dummies)):
        if counts[role] != wanted:
            faults.append(f"{counts[role]} {role} units in the layout, the record asks for {wanted}")
    if counts["open"]:
        faults.append(f"{counts['open']} units whose emitter reaches neither R, S nor VSS")

    # one placement step is the tolerance, so a shift by a whole unit fails
    q1, q2 = centroid(roles, "q1"), centroid(roles, "q2")
    if q1 is None or q2 is None:
        faults.append("no centroid: Q1 or Q2 is missing")
    elif max(abs(q1[0] - q2[0]), abs(q1[1] - q2[1])) >= 1:
        faults.append(f"Q1 centroid {q1} and Q2 centroid {q2} differ by a placement step or more")

    border = [(column, row) for column in range(pnp.columns) for row in range(pnp.rows)
              if column in (0, pnp.columns - 1) or row in (0, pnp.rows - 1)]
    gaps = [place for place in border if roles.get(place) != "dummy"]
    if gaps:
        faults.append(f"dummy ring incomplete at {sorted(gaps)}")
    return faults
