"""Corners of the kit tables"""
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

# name: process, supply (V), temperature (C), as in the sign-off corners
CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot": ("ss", 1.62, 125),
    "ff_hot": ("ff", 1.98, 125),
    "sf_hot": ("sf", 1.62, 125),
}
