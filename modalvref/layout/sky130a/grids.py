import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import TECH


def _placement(name, pitch):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[0]),
    )


def _tracks(name, pitch, offset, horizontal, vertical, via):
    width = TECH["grid"]["route_width"]
    extension = TECH["grid"]["route_extension"]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[offset]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[offset]),
        vwidth=CircularMapping([width]),
        hwidth=CircularMapping([width]),
        vextension=CircularMapping([extension]),
        hextension=CircularMapping([extension]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
        primary_grid="horizontal",
    )


def load_grids(templates):
    pitch = TECH["pnp"]["pitch"]
    library = GridLibrary(name="modalvref_grids")
    library.append(_placement("pnp_unit", pitch))
    library.append(_placement("tap", TECH["grid"]["tap"]))
    library.append(_tracks("emitter", pitch, pitch // 2, "met1", "met2", templates["vref_via_met1_met2"]))
    return library
