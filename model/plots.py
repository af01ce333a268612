# ==============================================================================
# plots.py  the model's figures: channel, replica fit, bathtub
# ==============================================================================
import numpy as np

try:
    from . import params as P
except ImportError:                     # run as a script
    import params as P

UI = P.UI
FLOOR = 1e-15               # drawn floor: the densities' numerical floor is ~1e-14


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


# ------------------------------------------------------------------------------
# bathtub: rate against sampling time, one curve a slicer
# ------------------------------------------------------------------------------
def bathtub(eye, path, run):
    """eye: stateye.model_eye()'s result; run: what made it (corner, parameter set, codes)."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(4.5, 3), dpi=90)
    for k, e in sorted(eye["slicers"].items()):
        x = (e["t"] - e["instant_s"]) / UI
        ax.semilogy(x, np.clip(e["ber"], FLOOR, None), lw=0.9,
                    label=f"slicer {k}: {e['width_ui']:.2f} UI, {e['height_v'] * 1e3:.0f} mV")
    ax.axhline(eye["ber"], color="k", lw=0.6, ls=":")
    ax.axvline(0.0, color="gray", lw=0.6, ls="--")
    ax.set_ylim(FLOOR / 10, 1.0)
    ax.set_xlabel("sampling time from the trained instant (UI)")
    ax.set_ylabel(f"bit error rate at the trained level\n(floor {FLOOR:g} drawn)")
    ax.set_title(f"bathtub, model estimate: {run}\n{eye['rj_s'] * 1e12:g} ps rms jitter, "
                 f"{eye['noise_v'] * 1e3:g} mV rms noise; width {eye['width_ui']:.2f} UI at {eye['ber']:g}",
                 fontsize=7, wrap=True)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, loc="lower center")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------
# channel: loss, pulse, replica fit (model/channel.py computes, these draw)
# ------------------------------------------------------------------------------
def channel_loss(path, f, s21_model, s21_realised, f_ref, il_target_db):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(4.5, 3), dpi=90)
    ax.plot(f / 1e9, 20 * np.log10(np.abs(s21_model)), label="RLGC model (scikit-rf)")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(s21_realised)), "--", label="realised sections (circuits/channel.sp)")
    ax.plot([f_ref / 1e9], [-il_target_db], "ko")
    ax.annotate(f"{il_target_db:g} dB at {f_ref/1e9:g} GHz", (f_ref / 1e9, -il_target_db), (1.5, -1.5),
                arrowprops=dict(arrowstyle="->"))
    ax.set_xlabel("f (GHz)")
    ax.set_ylabel("S21 (dB), 50 ohm ends")
    ax.set_title("40 mm stripline, model")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def channel_pulse(path, spice_tv, fft_tv, err, run):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(4.5, 3), dpi=90)
    ax.plot(fft_tv[0] * 1e9, fft_tv[1] * 1e3, label="FFT of S21 (scikit-rf)")
    ax.plot(spice_tv[0] * 1e9, spice_tv[1] * 1e3, "--", label="ngspice, circuits/channel.sp")
    ax.set_xlim(0, 2.5)
    ax.set_xlabel("t (ns)")
    ax.set_ylabel("far end (mV), 1 V 1-UI pulse")
    ax.set_title(f"pulse, worst difference {err*100:.2f}% of peak ({run})")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def rep_line_fit(path, f, z_fit, z_ref, run):
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(4.5, 4), dpi=90, sharex=True)
    a1.semilogx(f, np.abs(z_ref), label="4*Zin (model)")
    a1.semilogx(f, np.abs(z_fit), "--", label=f"fit + legs as drawn ({run})")
    a1.set_ylabel("|Z| (ohm)")
    a1.legend()
    a1.grid(alpha=0.3)
    a2.semilogx(f, np.degrees(np.angle(z_ref)))
    a2.semilogx(f, np.degrees(np.angle(z_fit)), "--")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    a2.grid(alpha=0.3)
    a1.set_title("replica line: 4*Zin against the rppd/cap_cmim fit")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
