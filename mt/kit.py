"""Where the IHP SG13G2 kit is, and the names of its devices."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Thick-oxide MOS. The kit's LVS deck writes rfnmoshv and rfpmoshv as sg13_hv_nmos and sg13_hv_pmos with rfmode=1.
THICK = {"sg13_hv_nmos", "sg13_hv_pmos", "rfnmoshv", "rfpmoshv"}
# The nmoscl clamps are thin-oxide NMOS
THIN = {"sg13_lv_nmos", "sg13_lv_pmos", "rfnmos", "rfpmos", "nmoscl_2", "nmoscl_4"}
MOS = THICK | THIN

# Devices with no MOS gate to judge. sg13_hv_svaricap is a MOS varactor, but a capacitor to the circuit.
NOT_MOS = {
    "ptap1", "ntap1", "rsil", "rppd", "rhigh", "lvsres", "rparasitic", "cparasitic",
    "cap_cmim", "cap_rfcmim", "rfcmim", "sg13_hv_svaricap",
    "dantenna", "dpantenna", "schottky_nbl1", "isolbox", "ddnwpsub", "dpwdnw",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "idiodevdd_2kv", "idiodevdd_4kv", "idiodevss_2kv", "idiodevss_4kv",
    "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t", "pnpmpa",
    "bondpad", "inductor2", "inductor3",
}


class KitError(Exception):
    pass


def root():
    """$PDK_ROOT/ihp-sg13g2."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    folder = Path(base, KIT)
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={base} holds no {KIT}")
    return folder


def path(relative):
    """A file or folder of the kit, which must exist."""
    found = root() / relative
    if not found.exists():
        raise KitError(f"the kit has no {relative} (PDK_ROOT={os.environ['PDK_ROOT']})")
    return found


def holds(name):
    """True for a file inside the kit, however the path was written."""
    base = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in str(name) or bool(base) and Path(name).resolve().is_relative_to(Path(base).resolve())
