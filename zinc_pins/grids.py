"""Geometry and bias grids of the device tables."""

import numpy as np

# single-finger diffusion: 0.29 um from gate edge to diffusion edge on each side
DIFFUSION_UM = 0.29

# The wide points keep zp_inv_4 and zp_rx_1's 2.6 and 4.0 um devices between points of their own model bin.
GEOMETRY = {
    "nfet_01v8": {"w": [0.42, 0.84, 1.26, 2.0, 2.9], "l": [0.15, 0.18, 0.25, 0.30, 0.50]},
    "pfet_01v8": {"w": [0.42, 0.84, 1.26, 2.0, 3.2, 4.8], "l": [0.15, 0.18, 0.25, 0.30, 0.50]},
    "pfet_01v8_hvt": {"w": [0.42, 0.84, 1.26, 2.0, 3.2, 4.8], "l": [0.15, 0.25, 0.50]},
    "nfet_01v8_lvt": {"w": [0.42, 0.84, 1.26], "l": [0.15, 0.25, 0.50]},
    "pfet_01v8_lvt": {"w": [0.42, 0.84, 1.26, 2.0], "l": [0.35, 0.50, 1.0]},
    # zp_iobuf_1's pad driver, 24 and 60 um at L = 0.5 um, inside the model bin that starts at 20 um
    "nfet_g5v0d10v5": {"w": [20.0, 32.0], "l": [0.50, 1.0]},
    "pfet_g5v0d10v5": {"w": [40.0, 80.0], "l": [0.50, 1.0]},
}

# a table spans three steps past each rail, so coupled nodes stay inside: a floating pFET stack node of the
# kit's mux2i_1 and ebufn_4 is pushed to 2.12 V at tt_nom_25 by the gate it couples to
BIAS_STEPS = 12
BIAS_MARGIN_STEPS = 3


def diffusion(w, extent=DIFFUSION_UM):
    """ad, as, pd, ps for a single-finger device of width w (um), extent um of diffusion beyond the gate."""
    area = round(w * extent, 6)
    perimeter = round(2 * (w + extent), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def bias(vdd):
    step = vdd / BIAS_STEPS
    return np.round(np.arange(-BIAS_MARGIN_STEPS, BIAS_STEPS + BIAS_MARGIN_STEPS + 1) * step, 9)


def ptype(device):
    return device.startswith("pfet")
