#==============================================================================
# figures.py    Datasheet figures drawn with matplotlib
#==============================================================================
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402
import numpy as np  # noqa: E402

WIDTH_IN  = 6.0
HEIGHT_IN = 4.0
DPI       = 100


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


#------------------------------------------------------------------------------
# Block diagram
#------------------------------------------------------------------------------

BLOCKS = {
    # name: (x, y, width, height, second line)
    "capnull_bias":    (0.30, 4.60, 2.40, 0.90, "beta multiplier"),
    "capnull_stage1":  (0.30, 2.50, 2.40, 1.10, "PMOS pair, folded cascode"),
    "capnull_comp":    (3.60, 3.90, 2.40, 0.90, "Cc + triode Rz"),
    "capnull_stage2":  (3.60, 2.50, 2.40, 1.10, "NMOS common source"),
    "capnull_divider": (3.60, 0.40, 2.40, 0.90, "Rf = Rg, lead Cf"),
}


def _box(axes, name):
    x, y, width, height, detail = BLOCKS[name]
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02",
                                  facecolor="#e8eef7", edgecolor="#1f3b63", linewidth=1.2))
    axes.text(x + width / 2, y + height * 0.62, name, ha="center", va="center",
              fontsize=8.5, fontweight="bold", family="monospace")
    axes.text(x + width / 2, y + height * 0.28, detail, ha="center", va="center", fontsize=7.5)


def _arrow(axes, start, end, label=None, where=None, style="-|>"):
    axes.annotate("", xy=end, xytext=start,
                  arrowprops=dict(arrowstyle=style, color="#333333", linewidth=1.1,
                                  shrinkA=0, shrinkB=0))
    if label:
        x, y = where if where else ((start[0] + end[0]) / 2, (start[1] + end[1]) / 2)
        axes.text(x, y, label, fontsize=8, family="monospace", ha="center", va="bottom",
                  color="#8a1c1c")


def _line(axes, points):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="#333333", linewidth=1.1)


def block_diagram(path):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.set_xlim(-0.9, 8.4)
    axes.set_ylim(0.0, 5.9)
    axes.axis("off")

    for name in BLOCKS:
        _box(axes, name)

    # Core outline
    axes.add_patch(FancyBboxPatch((0.15, 2.30), 6.00, 2.65, boxstyle="round,pad=0.02",
                                  facecolor="none", edgecolor="#7f7f7f", linestyle="--"))
    axes.text(0.20, 2.05, "capnull_core", fontsize=7.5, color="#555555", family="monospace")

    # Bias
    _arrow(axes, (1.50, 4.60), (1.50, 3.60), "pb, nb", (1.95, 4.05))
    _line(axes, [(2.70, 5.25), (4.80, 5.25)])
    _arrow(axes, (4.80, 5.25), (4.80, 4.80), "pb", (3.75, 5.30))

    # Signal path
    _arrow(axes, (-0.85, 3.30), (0.30, 3.30), "vin (inp)", (-0.25, 3.35))
    _arrow(axes, (2.70, 3.05), (3.60, 3.05), "out1", (3.15, 2.75))
    _line(axes, [(3.15, 3.05), (3.15, 4.35)])
    _arrow(axes, (3.15, 4.35), (3.60, 4.35))
    _arrow(axes, (6.00, 3.05), (7.00, 3.05), "vout", (6.35, 2.75))
    _line(axes, [(6.00, 4.35), (6.55, 4.35), (6.55, 3.05)])

    # Feedback
    _line(axes, [(6.70, 3.05), (6.70, 0.85)])
    _arrow(axes, (6.70, 0.85), (6.00, 0.85))
    _line(axes, [(3.60, 0.85), (-0.75, 0.85), (-0.75, 2.80)])
    _arrow(axes, (-0.75, 2.80), (0.30, 2.80), "fb (inn)", (-0.20, 2.40))

    # ADC load
    axes.add_patch(FancyBboxPatch((7.00, 2.55), 1.25, 1.00, boxstyle="round,pad=0.02",
                                  facecolor="#f4efe2", edgecolor="#6b5a2b"))
    axes.text(7.625, 3.20, "ADC switch", ha="center", fontsize=7.5)
    axes.text(7.625, 2.85, "2 pF", ha="center", fontsize=7.5)

    _save(figure, path)


#------------------------------------------------------------------------------
# Typical curves
#------------------------------------------------------------------------------

def loop_gain(path, frequency, gain, pm_deg, ugf_hz, title):
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    top.semilogx(frequency, magnitude, color="#1f3b63")
    top.axhline(0, color="#999999", linewidth=0.8)
    top.axvline(ugf_hz, color="#8a1c1c", linestyle="--", linewidth=0.9)
    top.text(ugf_hz * 1.3, 0.55 * magnitude.max(), f"UGF {ugf_hz / 1e6:.1f} MHz",
             fontsize=8, color="#8a1c1c")
    top.set_ylabel("|T| (dB)")
    top.set_title(title, fontsize=9)
    top.grid(True, which="both", linewidth=0.3)

    bottom.semilogx(frequency, phase, color="#1f3b63")
    bottom.axvline(ugf_hz, color="#8a1c1c", linestyle="--", linewidth=0.9)
    at_ugf = np.interp(np.log10(ugf_hz), np.log10(frequency), phase)
    bottom.plot([ugf_hz, ugf_hz], [-180, at_ugf], color="#8a1c1c", linewidth=2.0)
    bottom.axhline(-180, color="#999999", linewidth=0.8)
    bottom.text(ugf_hz * 1.3, (at_ugf - 180) / 2, f"PM {pm_deg:.1f} deg", fontsize=8,
                color="#8a1c1c")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)

    _save(figure, path)


def spectrum(path, frequency, level_dbc, harmonics, title, floor_db=-160.0):
    shown = frequency <= (max(f for _, f, _ in harmonics) * 1.15)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.vlines(frequency[shown] / 1e3, floor_db, np.maximum(level_dbc[shown], floor_db),
                color="#1f3b63", linewidth=1.0)
    for order, at, level in harmonics:
        axes.plot(at / 1e3, max(level, floor_db), "o", color="#8a1c1c", markersize=4)
        axes.text(at / 1e3, max(level, floor_db) + 4, f"H{order}", ha="center", fontsize=7.5,
                  color="#8a1c1c")
    axes.set_ylim(floor_db, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    _save(figure, path)


def step(path, time, vout, cap, edges, band, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN))
    top.plot(time * 1e6, vout, label="vout", linewidth=1.0)
    top.plot(time * 1e6, cap, label="capacitor", linewidth=1.0, linestyle="--")
    top.set_xlabel("time (us)", fontsize=8)
    top.set_ylabel("voltage (V)", fontsize=8)
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)

    # Error against each step's final value, both edges on one time axis
    for label, values, start, stop, final, style in edges:
        inside = (time >= start) & (time < stop)
        bottom.plot((time[inside] - start) * 1e9, (values[inside] - final) * 1e3, style,
                    label=label, linewidth=1.0)
    bottom.axhspan(-band * 1e3, band * 1e3, color="#8a1c1c", alpha=0.12, label="0.1% band")
    bottom.set_xlim(0, 400)
    bottom.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    bottom.set_xlabel("time after the input edge (ns)", fontsize=8)
    bottom.set_ylabel("error (mV)", fontsize=8)
    bottom.legend(fontsize=6, ncol=3)
    bottom.grid(True, linewidth=0.3)
    _save(figure, path)


#------------------------------------------------------------------------------
# Wake-up
#------------------------------------------------------------------------------

def wake(path, time, en, ready, vout, rzok, marks, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True)
    top.plot(time * 1e6, en, label="en", linewidth=1.0)
    top.plot(time * 1e6, rzok, label="interlock (rzok)", linewidth=1.0, linestyle=":")
    top.plot(time * 1e6, ready, label="ready", linewidth=1.0, linestyle="--")
    top.set_ylabel("logic (V)", fontsize=8)
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)

    bottom.plot(time * 1e6, vout, label="vout", linewidth=1.0, color="#8a1c1c")
    middle = 0.5 * (np.max(vout) + np.min(vout))
    for label, when in marks:
        bottom.axvline(when * 1e6, linewidth=0.6, color="0.4", linestyle="--")
        bottom.text(when * 1e6 + 0.02, middle, label, fontsize=7, color="0.3")
    bottom.set_xlabel("time after en rises (us)", fontsize=8)
    bottom.set_ylabel("vout (V)", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    _save(figure, path)


def dip(path, time, supply, ready, vout, marks, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True)
    top.plot(time * 1e6, supply, label="vdd", linewidth=1.0)
    top.plot(time * 1e6, ready, label="ready", linewidth=1.0, linestyle="--")
    top.set_ylabel("supply, logic (V)", fontsize=8)
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)

    bottom.plot(time * 1e6, vout, label="vout", linewidth=1.0, color="#8a1c1c")
    middle = 0.5 * (np.max(vout) + np.min(vout))
    for label, when in marks:
        for axes in (top, bottom):
            axes.axvline(when * 1e6, linewidth=0.6, color="0.4", linestyle="--")
        bottom.text(when * 1e6 + 0.02, middle, label, fontsize=7, color="0.3")
    bottom.set_xlabel("time after the supply starts to fall (us)", fontsize=8)
    bottom.set_ylabel("vout (V)", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    _save(figure, path)
