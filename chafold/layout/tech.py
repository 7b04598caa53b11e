"""Layer numbers and the drawing rules that the layout generators follow."""

from dataclasses import dataclass

from chafold.kit import KitError


@dataclass(frozen=True)
class Tech:
    pcell_module: str
    layers: dict
    grid: float

    # contact and via squares
    cont: float
    via: float

    # taps and wells
    tap_width: float
    psd_enclosure: float
    nwell_enclosure: float


TECHS = {
    "ihp-sg13g2": Tech(
        pcell_module="sg13g2_pycell_lib",
        layers={
            "activ": (1, 0),
            "gatpoly": (5, 0),
            "cont": (6, 0),
            "psd": (14, 0),
            "nwell": (31, 0),
            "thickox": (44, 0),
            "metal1": (8, 0),
            "via1": (19, 0),
            "metal2": (10, 0),
            "via2": (29, 0),
            "metal3": (30, 0),
            "via3": (49, 0),
            "metal4": (50, 0),
            "metal3.pin": (30, 2),
            "metal4.pin": (50, 2),
            "metal3.label": (30, 25),
            "metal4.label": (50, 25),
        },
        grid=0.005,
        cont=0.16,
        via=0.19,
        tap_width=0.5,
        psd_enclosure=0.03,
        nwell_enclosure=0.62,
    ),
}


def get_tech(kit):
    try:
        return TECHS[kit.name]
    except KeyError:
        raise KitError(f"chafold.layout has no layer table for kit {kit.name}") from None
