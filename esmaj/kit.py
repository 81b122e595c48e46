"""Kit location"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    # Find the kit under PDK_ROOT
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit %s cannot be found" % kit)
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError("kit %s not found under PDK_ROOT (%s)" % (kit, root))
    return path


def kit_file(relative, kit=KIT, pdk_root=None):
    # Resolve one file of the kit and insist that it exists
    path = kit_root(kit, pdk_root) / relative
    if not path.is_file():
        raise KitError("kit file %s is missing" % path)
    return path


STDCELL = "libs.ref/sg13g2_stdcell"
STDCELL_GDS = STDCELL + "/gds/sg13g2_stdcell.gds"
STDCELL_LEF = STDCELL + "/lef/sg13g2_stdcell.lef"
TECH_LEF = STDCELL + "/lef/sg13g2_tech.lef"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
