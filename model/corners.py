"""The five locked corners of the converter and the kit model sections that each one loads."""
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tadc.limits.toml")

# Section names of the kit's corner libraries for each process letter pair and res/cap setting.
_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def load_corners(path=LIMITS):
    """Return the list of corners (dicts: name, process, vdd, temp, res, cap, vref) in file order."""
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    corners = []
    for c in data["corner"]:
        corners.append({
            "name": c["name"],
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "res": c.get("res", "typ"),
            "cap": c.get("cap", "typ"),
            "vref": float(c.get("params", {}).get("vref", 0.7)),
        })
    if not corners:
        raise ValueError(f"no [[corner]] in {path}")
    return corners


def lib_lines(corner, pdk_root=None):
    """SPICE .lib lines that load the kit's MOS, resistor and capacitor models of one corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {_MOS[corner['process']]}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
    ])
