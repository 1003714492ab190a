import argparse
import math
import sys
from dataclasses import replace

import numpy as np

from .. import measure, trim
from . import gain, loop, mim

SEED = 7
SAMPLES = 40
CORNERS = ("tt", "ss_hot", "ff_cold")
GAIN_DB = 66.0              # the OTA's least gain, the study's figure for every corner
OTA_PAIR = ("pfet_01v8", 4.0, 1.0, 4)        # the specification's pair as a pfet, the draw before the OTA existed
# The OTA as simulated on its schematic in wide fingers (signoff/ota.toml at 155a89c): the least of gain_vcm,
# gain_top and gain_bottom from `signoff run`, and the sigma of 100 samples of ota_dc's vos_mv
# from `signoff sim signoff/ota.toml ota_dc --corner C --samples 100`
OTA_GAIN_DB = {"tt": 82.07, "ss_hot": 79.73, "ff_cold": 81.18}
OTA_OFFSET_SIGMA = {"tt": 1.900e-3, "ss_hot": 1.90e-3, "ff_cold": 1.94e-3}
COMPARATOR_PAIR = ("nfet_01v8", 0.5, 0.5, 1)  # a small comparator pair before cancelling
OTA_UNITY_HZ = 3e6          # the OTA's least unity-gain frequency with its load
SETTLE_CLOCKS = 8000
FIT_PERIODS = 24


# MEASURE ON THE MODEL

def figures(record, periods=FIT_PERIODS):
    """Per sample: sine fit of the last `periods` periods of held VOUT, and the code span."""
    span = int(periods * 2 * math.pi / loop.W0T * 1.15)    # room for f0 up to 13% low
    rows = []
    for k in range(record.vout.shape[1]):
        fit = measure.sine_fit(record.vout[-span:, k], loop.T, periods=periods)
        codes = record.code[-span:, k]
        rows.append({
            "vpp_mv": 1e3 * fit.vpp_v,
            "fundamental_mvpp": 2e3 * fit.amplitude_v,
            "thd_dbc": fit.thd_dbc,
            "f0_err_pct": measure.f0_error_pct(fit.f0_hz, loop.F_TARGET),
            "f0_hz": fit.f0_hz,
            "code_low": int(codes.min()),
            "code_high": int(codes.max()),
            "offset_mv": 1e3 * fit.offset_v,
            "swing_mv": 1e3 * max(np.abs(record.vout[-span:, k]).max(), np.abs(record.stage_a[-span:, k]).max()),
        })
    return rows


def settled(design, caps, trim_code=8, offsets=None, clocks=SETTLE_CLOCKS):
    record = loop.run(design, caps, clocks, trim_code=trim_code, offsets=offsets, orbit=0.2)
    return figures(record)


def subset(caps, k):
    return loop.Capacitors({name: value[k:k + 1] for name, value in caps.values.items()})


def subset_offsets(offsets, k):
    pick = lambda v: np.asarray(v)[k:k + 1] if np.ndim(v) else v
    return loop.Offsets(tuple(pick(v) for v in offsets.ota), *(pick(getattr(offsets, f))
                        for f in ("high", "low", "compare", "limit_high", "limit_low")))


def trimmed(design, caps, offsets, k):
    """The trim search of brucell.trim on sample k, each code measured on the settled model."""
    one = subset(caps, k)
    one_offsets = subset_offsets(offsets, k)

    def f0_at(code):
        return settled(design, one, trim_code=code, offsets=one_offsets, clocks=4000)[0]["f0_hz"]

    return trim.search(f0_at)


# SECTIONS

def selector_section():
    lines = ["## Selector: forward Euler against the LDI pair", ""]
    lines.append("| w0T | oscillation gain, forward Euler | abs(B) there | abs(B), LDI | f0 / target, both |")
    lines.append("|---|---|---|---|---|")
    for w0t in (0.1, 0.3):
        warped = 2 * math.asin(w0t / 2) / w0t
        lines.append(f"| {w0t} | {3 - w0t:.3f} | {1 / (3 - w0t):.4f} | {1 / 3:.4f} | {warped:.5f} ({100 * (warped - 1):+.3f}%) |")
    return lines


def gain_section():
    lines = ["## DR-4: the project's gain stage against N", ""]
    lines.append("| N | abs(G), ideal OTA | phase, deg | abs(G), 66 dB | phase, deg | abs(G), 66 dB and 0.3 MHz | phase, deg |")
    lines.append("|---|---|---|---|---|---|---|")
    ideal = gain.table()
    finite = gain.table(gain_db=GAIN_DB)
    slow = gain.table(gain_db=GAIN_DB, unity_hz=0.3e6)
    for (n, g0, p0), (_, g1, p1), (_, g2, p2) in zip(ideal, finite, slow):
        lines.append(f"| {n} | {g0:.6f} | {p0:+.5f} | {g1:.6f} | {p1:+.5f} | {g2:.6f} | {p2:+.5f} |")
    return lines


def corner_section():
    lines = ["## DR-5: trim unit, mid code and the dropped unit at each corner", ""]
    lines.append(f"Main unit {mim.UNIT_SIDE} um square, {mim.UNIT * 1e15:.2f} fF; trim unit {mim.TRIM_SIDE} um square, "
                 f"{mim.capacitance(mim.TRIM_SIDE) * 1e15:.2f} fF by capacitance.")
    lines.append("")
    lines.append("| corner | cap | Ut/U | Ut/U, 4.47 um by area | f0 error, mid code | with dropped_int_unit | margin over 5% |")
    lines.append("|---|---|---|---|---|---|---|")
    design = replace(loop.Design(), gain_db=GAIN_DB)
    dropped = replace(design, first_int=design.first_int - 1)
    for corner in CORNERS:
        cap = loop.CAP_CORNER[corner]
        ratio = mim.capacitance(mim.TRIM_SIDE, corner=cap) / mim.capacitance(mim.UNIT_SIDE, corner=cap)
        by_area = mim.capacitance(4.47, corner=cap) / mim.capacitance(mim.UNIT_SIDE, corner=cap)
        mid = settled(design, loop.capacitors(design, corner))[0]["f0_err_pct"]
        fault = settled(dropped, loop.capacitors(dropped, corner))[0]["f0_err_pct"]
        lines.append(f"| {corner} | {cap} | {ratio:.4f} | {by_area:.4f} | {mid:+.3f}% | {fault:+.3f}% | {fault - 5:+.3f}% |")
    return lines


def n_cap_section():
    lines = ["## n_cap_2 in the loop", ""]
    lines.append("| corner | f0 error, N = 3 | f0 error, N = 2 | vpp, N = 2 | code, N = 2 |")
    lines.append("|---|---|---|---|---|")
    design = replace(loop.Design(), gain_db=GAIN_DB)
    fault = replace(design, stage_a_n=2)
    for corner in CORNERS:
        good = settled(design, loop.capacitors(design, corner))[0]
        bad = settled(fault, loop.capacitors(fault, corner))[0]
        lines.append(f"| {corner} | {good['f0_err_pct']:+.3f}% | {bad['f0_err_pct']:+.3f}% | {bad['vpp_mv']:.1f} mV | "
                     f"{bad['code_low']} to {bad['code_high']} |")
    return lines


CANCELLED_SIGMA = 1e-3      # residual comparator offset after cancelling, the sensor's requirement


def offsets_for(samples, seed, cancelled=True, corner=None, sense=1):
    """Every OTA's and every comparator's offset, each its own draw; sense=-1 turns all of them over.

    corner takes the simulated OTA's sigma at that corner; None, the specification's pair as a pfet.
    """
    if sense not in (1, -1):
        raise ValueError(f"sense is 1 or -1, not {sense!r}")
    ota = loop.pair_offset_sigma(*OTA_PAIR) if corner is None else OTA_OFFSET_SIGMA[corner]
    comparator = CANCELLED_SIGMA if cancelled else loop.pair_offset_sigma(*COMPARATOR_PAIR)
    drawn = loop.draw_offsets(samples, seed, ota, comparator, comparator, comparator)
    return loop.Offsets(tuple(sense * v for v in drawn.ota), *(sense * getattr(drawn, f)
                        for f in ("high", "low", "compare", "limit_high", "limit_low")))


def ota_design(corner, **changes):
    """The loop with the simulated OTA's least gain at this corner."""
    return replace(loop.Design(), gain_db=OTA_GAIN_DB[corner], **changes)


def monte_carlo_section(model="lib", cancelled=True, search=True, corners=CORNERS, centred=True):
    title = "kit library (sw_mm_cmim)" if model == "lib" else "model file in libs.ref (2.8 %)"
    lines = [f"## DR-1: {SAMPLES} samples, MIM mismatch of the {title}, "
             f"comparator offsets {'cancelled' if cancelled else 'as drawn'}, each draw in both senses"
             f"{'' if centred else ', limiter thresholds about VCM'}", ""]
    misses = []
    for corner in corners:
        for sense in (1, -1):
            misses += monte_carlo_corner(lines, model, cancelled, search, corner, centred, sense)
    inside = 2 * len(corners) * SAMPLES - len(misses)
    lines.append(f"Within 340 to 460 mVpp at -45 dBc or better: {inside} of {2 * len(corners) * SAMPLES}.")
    lines += [f"- miss: {m}" for m in misses]
    return lines


def monte_carlo_corner(lines, model, cancelled, search, corner, centred, sense):
    design = ota_design(corner, centred=centred)
    misses = []
    caps = loop.capacitors(design, corner, SAMPLES, seed=SEED, model=model)
    offsets = offsets_for(SAMPLES, SEED + 1, cancelled, corner=corner, sense=sense)
    label = f"{corner} ({'as drawn' if sense > 0 else 'turned over'})"
    rows = settled(design, caps, offsets=offsets)
    trims = [trimmed(design, caps, offsets, k) for k in range(SAMPLES)] if search else []
    vpp = [r["vpp_mv"] for r in rows]
    fund = [r["fundamental_mvpp"] for r in rows]
    thd = [r["thd_dbc"] for r in rows]
    f0 = [r["f0_err_pct"] for r in rows]
    codes = [r["code_low"] for r in rows] + [r["code_high"] for r in rows]
    lines.append(f"{label}: vpp {min(vpp):.1f} to {max(vpp):.1f} mV (fundamental {min(fund):.1f} to {max(fund):.1f}), "
                 f"THD {min(thd):.1f} to {max(thd):.1f} dBc, f0 error at mid code {min(f0):+.3f} to {max(f0):+.3f}%, "
                 f"amplitude code {min(codes)} to {max(codes)}, largest OTA output {max(r['swing_mv'] for r in rows):.0f} mV")
    if trims:
        errors = [t.trim_err_pct for t in trims]
        lines.append(f"{label}: trimmed f0 error {min(errors):+.3f} to {max(errors):+.3f}%, codes "
                     f"{min(t.code for t in trims)} to {max(t.code for t in trims)}")
    for k, r in enumerate(rows):
        if not (340 <= r["vpp_mv"] <= 460 and r["thd_dbc"] <= -45 and 340 <= r["fundamental_mvpp"] <= 460):
            misses.append(f"{label} sample {k}: vpp {r['vpp_mv']:.1f} mV, fundamental {r['fundamental_mvpp']:.1f} mVpp, "
                          f"THD {r['thd_dbc']:.1f} dBc")
    lines.append("")
    return misses


def ota_offset_section():
    lines = ["## DR-9: OTA offsets in both polarities", ""]
    lines.append("| OTA | offset | VOUT mean, mV | vpp, mV | fundamental, mVpp |")
    lines.append("|---|---|---|---|---|")
    design = replace(loop.Design(), gain_db=GAIN_DB)
    caps = loop.capacitors(design)
    for index, name in enumerate(("first integrator", "second integrator", "stage A", "stage B")):
        for vos in (-4e-3, 4e-3):
            ota = [0.0] * 4
            ota[index] = vos
            r = settled(design, caps, offsets=loop.Offsets(ota=tuple(ota)))[0]
            lines.append(f"| {name} | {1e3 * vos:+.0f} mV | {r['offset_mv']:+.2f} | {r['vpp_mv']:.1f} | {r['fundamental_mvpp']:.1f} |")
    return lines


def tracker_section():
    lines = ["## DR-11: tracker and comparator offsets", ""]
    lines.append("| offset | high tracker | low tracker | peak-to-peak comparator |")
    lines.append("|---|---|---|---|")
    design = replace(loop.Design(), gain_db=GAIN_DB)
    caps = loop.capacitors(design)
    for value in (-18e-3, -4e-3, -1e-3, 1e-3, 4e-3, 18e-3):
        cells = []
        for field in ("high", "low", "compare"):
            offsets = replace(loop.Offsets(), **{field: value})
            r = settled(design, caps, offsets=offsets)[0]
            cells.append(f"{r['vpp_mv']:.1f}")
        lines.append(f"| {1e3 * value:+.0f} mV | " + " | ".join(cells) + " |")
    return lines


def startup_section():
    lines = ["## DR-15: start-up from rest at the loop-gain tails", ""]
    lines.append("| kick on VOUT | loop gain | corner | time to 90% | peak after RSTN | settle_ms | final vpp | code |")
    lines.append("|---|---|---|---|---|---|---|---|")
    design = replace(loop.Design(), gain_db=GAIN_DB)
    plain = replace(design, arrival=False, anti_windup=False)
    for tail in (-0.014, 0.0, 0.014):
        r = startup(plain, "tt", tail, 1e-3)
        lines.append(f"| 1 mV, no anti-windup | {100 * tail:+.1f}% | tt | {r['t90_ms']:.1f} ms | "
                     f"{r['peak_mv']:.0f} mV | {r['settle_ms']:.1f} | {r['final_mv']:.0f} mV | {r['code']} |")
    for kick in (1e-3, 5e-3):
        for corner in CORNERS:
            for tail in (-0.014, 0.0, 0.014):
                r = startup(design, corner, tail, kick)
                lines.append(f"| {1e3 * kick:.0f} mV | {100 * tail:+.1f}% | {corner} | {r['t90_ms']:.1f} ms | "
                             f"{r['peak_mv']:.0f} mV | {r['settle_ms']:.1f} | {r['final_mv']:.0f} mV | {r['code']} |")
    return lines


def startup_monte_carlo_section():
    lines = ["## DR-15: start-up of the 40 samples with their offsets", ""]
    lines.append("| mismatch | corner | offsets | kick on VOUT | peak after RSTN, mVpp | settle_ms | final vpp, mV |")
    lines.append("|---|---|---|---|---|---|---|")
    for model in ("lib", "ref"):
        for corner in CORNERS:
            design = ota_design(corner)
            width, clocks = design.window, 6000
            for kick, sense in ((1e-3, 1), (1e-3, -1), (5e-3, 1), (5e-3, -1)):
                caps = loop.capacitors(design, corner, SAMPLES, seed=SEED, model=model)
                offsets = offsets_for(SAMPLES, SEED + 1, corner=corner, sense=sense)
                record = loop.run(design, caps, clocks, kick=kick / 3, offsets=offsets)
                reads = np.array([np.ptp(record.vout[k:k + width], axis=0) for k in range(0, clocks - width + 1, width)])
                outside = (reads < 0.34) | (reads > 0.46)
                settle = [(np.flatnonzero(outside[:, j])[-1] + 1) * width * loop.T * 1e3 if outside[:, j].any() else 0.0
                          for j in range(SAMPLES)]
                final = reads[-10:].mean(axis=0) * 1e3
                lines.append(f"| {model} | {corner} | {'as drawn' if sense > 0 else 'turned over'} | {1e3 * kick:.0f} mV | "
                             f"{1e3 * reads.max(axis=0).min():.0f} to "
                             f"{1e3 * reads.max(axis=0).max():.0f} | {min(settle):.1f} to {max(settle):.1f} | "
                             f"{final.min():.0f} to {final.max():.0f} |")
    return lines


def startup(design, corner, tail, kick, clocks=6000):
    caps = loop.capacitors(design, corner)
    caps.values["loop_in"] = caps["loop_in"] * (1 + tail)
    record = loop.run(design, caps, clocks, kick=kick / 3)
    vout = record.vout[:, 0]
    width = design.window
    reads = np.array([vout[k:k + width].max() - vout[k:k + width].min() for k in range(0, clocks - width + 1, width)])
    final = reads[-10:].mean()
    outside = np.flatnonzero((reads < 0.34) | (reads > 0.46))
    return {
        "t90_ms": np.argmax(reads > 0.9 * final) * width * loop.T * 1e3,
        "peak_mv": 1e3 * reads.max(),
        "settle_ms": (outside[-1] + 1) * width * loop.T * 1e3 if outside.size else 0.0,
        "final_mv": 1e3 * final,
        "code": int(record.code[-1, 0]),
    }


def fit_section():
    lines = ["## The sine fit against the linear loop", ""]
    # no limiter and no amplitude decisions: the loop gain stays exactly one
    design = replace(loop.Design(), depth=0.0, window=10 ** 9)
    caps = loop.capacitors(design)
    record = loop.run(design, caps, 3000, orbit=0.2, code=design.mid)
    fit = measure.sine_fit(record.vout[-1600:, 0], loop.T, periods=16)
    # the loop without limiter and with ideal OTAs is the LDI pair, so its frequency is exact
    second = caps["second_main"][0] + caps["second_fixed_trim"][0] + caps["trim3"][0] + caps["damping"][0]
    x = math.sqrt(caps["first_in"][0] / caps["first_int"][0] * caps["second_in"][0] / second)
    exact = 2 * math.asin(x / 2) / (2 * math.pi * loop.T)
    lines.append(f"Sine fit {fit.f0_hz:.4f} Hz, LDI pair by hand {exact:.4f} Hz, difference {1e6 * (fit.f0_hz / exact - 1):+.2f} ppm; "
                 f"fitted amplitude {2e3 * fit.amplitude_v:.2f} mVpp.")
    return lines


def paper_section():
    from . import paper
    return [paper.report(ota_gbw_hz=OTA_UNITY_HZ)]


SECTIONS = {
    "paper": paper_section,
    "selector": selector_section,
    "gain": gain_section,
    "corners": corner_section,
    "ncap": n_cap_section,
    "offsets": ota_offset_section,
    "trackers": tracker_section,
    "startup": startup_section,
    "startup_mc": startup_monte_carlo_section,
    "fit": fit_section,
    "mc": lambda: monte_carlo_section("lib"),
    "mc_ref": lambda: monte_carlo_section("ref"),
    "mc_raw": lambda: monte_carlo_section("ref", cancelled=False, search=False, corners=("tt",)),
    "mc_vcm": lambda: monte_carlo_section("lib", search=False, corners=("tt",), centred=False),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brucell.sizing.study")
    parser.add_argument("sections", nargs="*", choices=list(SECTIONS), help="default: all")
    args = parser.parse_args(argv)
    for name in args.sections or SECTIONS:
        print("\n".join(SECTIONS[name]()))
        print()
        sys.stdout.flush()


if __name__ == "__main__":
    main()
