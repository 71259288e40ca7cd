"""The conductor stack that the own extraction follows, with the kit's sheet and cut resistances.

The resistances are those of the kit's Magic extraction technology (libs.tech/magic/ihp-sg13g2-extract.tech,
section extract, style ngspice): the nominal variant (), the high-R variants (hrhc, hrlc) and the low-R variants
(lrhc, lrlc). Magic names TopMetal1 and TopMetal2 metal6 and metal7, and TopVia1 and TopVia2 via5 and via6.
"""

from dataclasses import dataclass

from .. import tech

STYLES = ("nominal", "high", "low")

# name in the kit's Magic technology, for the test that reads the values back from it
MAGIC_NAMES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
               "TopMetal1": "metal6", "TopMetal2": "metal7", "Cont": "alldiffcont", "Via1": "via1", "Via2": "via2",
               "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}


@dataclass(frozen=True)
class Conductor:
    layer: tech.Layer
    sheet: dict  # ohm a square, by style


@dataclass(frozen=True)
class Cut:
    layer: tech.Layer
    below: str   # conductor name under the cut; "" for a device contact
    above: str
    resistance: dict  # ohm a cut, by style


def _styles(nominal, high, low):
    return {"nominal": nominal, "high": high, "low": low}


CONDUCTORS = (
    Conductor(tech.METAL1, _styles(0.110, 0.135, 0.085)),
    Conductor(tech.METAL2, _styles(0.088, 0.103, 0.073)),
    Conductor(tech.METAL3, _styles(0.088, 0.103, 0.073)),
    Conductor(tech.METAL4, _styles(0.088, 0.103, 0.073)),
    Conductor(tech.METAL5, _styles(0.088, 0.103, 0.073)),
    Conductor(tech.TOPMETAL1, _styles(0.018, 0.021, 0.015)),
    Conductor(tech.TOPMETAL2, _styles(0.011, 0.015, 0.007)),
)

CUTS = (
    Cut(tech.VIA1, "Metal1", "Metal2", _styles(9.0, 20.0, 5.0)),
    Cut(tech.VIA2, "Metal2", "Metal3", _styles(9.0, 20.0, 5.0)),
    Cut(tech.VIA3, "Metal3", "Metal4", _styles(9.0, 20.0, 5.0)),
    Cut(tech.VIA4, "Metal4", "Metal5", _styles(9.0, 20.0, 5.0)),
    Cut(tech.TOPVIA1, "Metal5", "TopMetal1", _styles(2.2, 4.0, 1.0)),
    Cut(tech.TOPVIA2, "TopMetal1", "TopMetal2", _styles(1.1, 2.2, 0.5)),
)

# Contacts down from Metal1 belong to the device they land on: the kit's models take their terminals at Metal1.
DEVICE_CONTACTS = (tech.CONT, tech.EMWIND, tech.VMIM)

CONDUCTOR = {conductor.layer.name: conductor for conductor in CONDUCTORS}
