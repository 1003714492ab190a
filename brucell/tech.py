from .errors import BadArgument
from .layers import LAYERS

DBU = 0.001  # um per database unit
GRID = 5     # database units: the manufacturing grid, 0.005 um (x.1b)

# Each rule is (value in um, the rule's name in the kit's deck, the deck). 'klayout' is the kit's
# KLayout deck (sky130A_mr.drc); 'magic' is the kit's Magic technology file (sky130A.tech, style
# drc(full)), for rules the KLayout deck does not hold; 'magic output' is a layer that Magic grows
# when it writes GDS (implants and npc), which no deck checks, so it is drawn as Magic would.
RULES = {
    "diff_width":          (0.15, "difftap.1_a", "klayout"),
    "difftap_space":       (0.27, "difftap.3", "klayout"),
    "nwell_pdiff_enclose": (0.18, "diff/tap.8", "magic"),
    "nwell_ntap_enclose":  (0.18, "diff/tap.10", "magic"),
    "ndiff_nwell_space":   (0.34, "diff/tap.9", "magic"),
    "ptap_nwell_space":    (0.13, "diff/tap.11", "magic"),
    "tap_area":            (0.07011, "nsd.10b", "magic"),
    "nwell_width":         (0.84, "nwell.1", "klayout"),
    "nwell_space":         (1.27, "nwell.2a", "klayout"),
    "poly_width":          (0.15, "poly.1a", "klayout"),
    "poly_space":          (0.21, "poly.2", "klayout"),
    "poly_diff_space":     (0.075, "poly.4", "magic"),
    "poly_tap_space":      (0.055, "poly.5", "magic"),
    "diff_past_gate":      (0.25, "poly.7", "magic"),
    "poly_past_diff":      (0.13, "poly.8", "magic"),
    "implant_width":       (0.38, "nsdm.2", "klayout"),
    "implant_space":       (0.38, "nsdm.1", "klayout"),
    "psdm_space":          (0.38, "psdm.1", "klayout"),
    "implant_enclose":     (0.125, "baseNSDM", "magic output"),
    "npc_width":           (0.27, "npc.1", "klayout"),
    "npc_space":           (0.27, "npc.2", "klayout"),
    "npc_diff_licon_space": (0.09, "licon.4", "klayout"),
    "npc_enclose":         (0.1, "NPC", "magic output"),
    "licon":               (0.17, "licon.3", "klayout"),
    "licon_space":         (0.17, "licon.2", "klayout"),
    "diff_licon_enclose":  (0.04, "licon.5a", "magic"),
    "diff_licon_enclose_dir": (0.06, "licon.5c", "magic"),
    "tap_licon_enclose_dir": (0.12, "licon.7", "magic"),
    "poly_licon_enclose":  (0.05, "licon.8", "magic"),
    "poly_licon_enclose_dir": (0.08, "licon.8a", "magic"),
    "licon_gate_space":    (0.055, "licon.11", "magic"),
    "polycon_diff_space":  (0.19, "licon.14", "magic"),
    "polycon_pdiff_space": (0.235, "licon.9 + psdm.5a", "magic"),
    "li_width":            (0.17, "li.1", "klayout"),
    "li_space":            (0.17, "li.3", "klayout"),
    "li_licon_enclose_dir": (0.08, "li.5", "klayout"),
    "li_area":             (0.0561, "li.6", "klayout"),
    "mcon":                (0.17, "ct.1_a", "klayout"),
    "mcon_space":          (0.19, "ct.2", "klayout"),
    "m1_width":            (0.14, "m1.1", "klayout"),
    "m1_space":            (0.14, "m1.2", "klayout"),
    "m1_mcon_enclose":     (0.03, "791_m1.4", "klayout"),
    "m1_mcon_enclose_dir": (0.06, "m1.5", "klayout"),
    "m1_area":             (0.083, "m1.6", "klayout"),
    "via":                 (0.15, "via.1a_a", "klayout"),
    "via_space":           (0.17, "via.2", "klayout"),
    "m1_via_enclose":      (0.055, "via.4a", "klayout"),
    "m1_via_enclose_dir":  (0.085, "via.5a", "klayout"),
    "m2_width":            (0.14, "m2.1", "klayout"),
    "m2_space":            (0.14, "m2.2", "klayout"),
    "m2_via_enclose":      (0.055, "m2.4", "klayout"),
    "m2_via_enclose_dir":  (0.085, "m2.5", "klayout"),
    "m2_area":             (0.0676, "m2.6", "klayout"),
    "via2":                (0.2, "via2.1a_a", "klayout"),
    "via2_space":          (0.2, "via2.2", "klayout"),
    "m2_via2_enclose":     (0.04, "via2.4", "klayout"),
    "m2_via2_enclose_dir": (0.085, "via2.5", "klayout"),
    "m3_width":            (0.3, "m3.1", "klayout"),
    "m3_space":            (0.3, "m3.2", "klayout"),
    "m3_wide_space":       (0.4, "m3.3cd", "klayout"),
    "m3_via2_enclose":     (0.065, "m3.4", "klayout"),
    "m3_area":             (0.24, "m3.6", "klayout"),
    "m3_hole_area":        (0.2, "m3.7", "klayout"),
    "via3":                (0.2, "via3.1_a", "klayout"),
    "via3_space":          (0.2, "via3.2", "klayout"),
    "m3_via3_enclose":     (0.06, "via3.4", "klayout"),
    "m3_via3_enclose_dir": (0.09, "via3.5", "klayout"),
    "m4_width":            (0.3, "m4.1", "klayout"),
    "m4_space":            (0.3, "m4.2", "klayout"),
    "m4_wide_space":       (0.4, "m4.5ab", "klayout"),
    "m4_via3_enclose":     (0.065, "m4.3", "klayout"),
    "m4_area":             (0.24, "m4.4a", "klayout"),
    "capm_width":          (1.0, "capm.1", "klayout"),
    "capm_space":          (0.84, "capm.2a", "klayout"),
    "capm_plate_space":    (1.2, "capm.2b", "klayout"),
    "capm_plate_m3_space": (1.2, "capm.2b_a", "klayout"),
    "m3_capm_enclose":     (0.14, "capm.3", "klayout"),
    "capm_via3_enclose":   (0.14, "capm.4", "klayout"),
    "capm_via3_space":     (0.14, "capm.5", "klayout"),
    "capm_m3_space":       (0.5, "capm.11", "klayout"),
    "capm_other_m3_space": (1.34, "capm.11", "magic"),
    "capm_via2_space":     (0.1, "capm.8 - via2.4", "magic"),
}

# Devices: the kit's model name, the implant of the channel and of its body tie, whether it
# sits in an n-well, and the least drawn width and length of the kit's model bins
# (sky130_fd_pr__nfet_01v8 and __pfet_01v8 in libs.tech/combined/continuous/models_fet.spice).
# The longest bin ends at 20.2 um, so l_max is 20 um; w_max, 100 um a finger, is brucell's own
# bound (the bins reach 1 mm, which no row of fingers needs).
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "tie": "psdm", "nwell": False,
                  "w_min": 0.42, "l_min": 0.15, "w_max": 100, "l_max": 20},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "tie": "nsdm", "nwell": True,
                  "w_min": 0.42, "l_min": 0.15, "w_max": 100, "l_max": 20},
}


def snap(value):
    """Down to the manufacturing grid, in database units."""
    return value // GRID * GRID


def rule(name):
    """A rule's value in database units."""
    return nm(RULES[name][0])


def nm(um):
    """um -> database units, exactly."""
    return int(round(um / DBU))


def layer(name):
    return LAYERS[name]


def device(name):
    if name not in DEVICES:
        raise BadArgument("dev", f"'{name}' is not a device of this kit; known: {', '.join(sorted(DEVICES))}")
    return DEVICES[name]
