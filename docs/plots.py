"""The datasheet's curves, drawn from the runs of `make plots` (a recorded make target):

    python3 docs/plots.py build/plots docs CORNER

reads
    build/plots/model/spec/model/<corner>/command.log    the model bench's printed parameters at that corner
    build/plots/wakeup/spec/wakeup/tt/wakeup_wave.txt    the wake-up bench's waveform on transistors (tt)
and writes
    docs/spectrum.png            the model's output spectrum at -6 dBFS with that corner's parameters
    docs/sndr_vs_amplitude.png   the model's SNDR against input amplitude at that corner
    docs/wakeup.png              EN, READY, bias current and common modes through the wake-up
Each picture names its source (model or transistors) and the corner. Nothing here is typed in but the plot layout.
"""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "docs"))
from tables import VIEWS  # noqa: E402  what signoff/pulsdm.toml simulates extracted and as schematic


def wakeup_plot(wave, out):
    with open(wave) as f:
        names = f.readline().split()
    d = np.loadtxt(wave, skiprows=1)
    col = {n: d[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(t, col["v(en)"], label="EN")
    ax[0].plot(t, col["v(ready)"], label="READY")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="center right")
    ax[1].plot(t, col["bias_pct_t"], color="C2")
    ax[1].set_ylabel("bias core current (% of final)")
    ax[2].plot(t, col["v(xm.xcore.vocm)"], label="VOCM")
    ax[2].plot(t, col["v(xm.xcore.vcmi)"], label="VCMI")
    ax[2].plot(t, col["cm1"], label="OTA1 output CM", lw=0.6)
    ax[2].plot(t, col["cm2"], label="OTA2 output CM", lw=0.6)
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(loc="lower right", fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    ax[2].set_xlim(0, 120)
    fig.suptitle("Wake-up, whole macro on transistors, tt, 1.8 V, 27 C\n(" + VIEWS.split(";")[0] + ")",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def printed_parameters(log):
    """The model bench's 'name = number' lines, as the model's parameter dict."""
    params = {}
    for line in pathlib.Path(log).read_text().splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if m:
            params[m.group(1)] = float(m.group(2))
    if "sndr_db" not in params:
        sys.exit(f"plots: {log} holds no sndr_db: the model bench did not finish")
    return params


def model_plots(log, corner, spectrum_png, sweep_png):
    from model.pulsdm_model import simulate, tone
    from model.sndr import BAND, FS, RECORD, coherent_f0, sndr_db, spectrum
    params = printed_parameters(log)
    seed = 20261224                      # the model bench's noise draw
    f0 = coherent_f0(50.0)
    y = simulate(params, tone(RECORD, -6.0, f0), seed=seed, noise=True)
    s = sndr_db(y, band=BAND, f0=f0)
    f, p = spectrum(y.astype(float))
    w = np.hanning(RECORD)
    pdb = 10 * np.log10(p / (np.sum(w) / 2) ** 2 + 1e-30)     # dB relative to a full-scale sine
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.semilogx(f[1:], pdb[1:], lw=0.4)
    ax.axvspan(*BAND, color="C1", alpha=0.12, label="band 0.5 Hz to 500 Hz")
    ax.set_xlim(0.2, FS / 2)
    ax.set_ylim(-180, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Hann, 2^20 points)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(loc="lower right")
    ax.set_title(f"Model output spectrum, -6 dBFS at {f0:.2f} Hz, {corner} parameters: SNDR {s:.1f} dB "
                 f"(bench printed {params['sndr_db']:.1f})", fontsize=8)
    fig.tight_layout()
    fig.savefig(spectrum_png, dpi=90)
    plt.close(fig)
    amps = [-100, -80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1]
    sndrs = [sndr_db(simulate(params, tone(RECORD, a, f0), seed=seed, noise=True), band=BAND, f0=f0) for a in amps]
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(amps, sndrs, "o-")
    ax.axhline(78, color="C3", lw=0.8, ls="--", label="specification, 78 dB at -6 dBFS")
    ax.set_xlabel("input amplitude (dBFS)")
    ax.set_ylabel("SNDR, 0.5 Hz to 500 Hz (dB)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(f"SNDR against amplitude, model with {corner} parameters (2^20 points)", fontsize=9)
    fig.tight_layout()
    fig.savefig(sweep_png, dpi=90)
    plt.close(fig)
    return list(zip(amps, sndrs))


def main():
    runs, docs, corner = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    sweep = model_plots(runs / "model" / "spec" / "model" / corner / "command.log", corner,
                        docs / "spectrum.png", docs / "sndr_vs_amplitude.png")
    print("plots: SNDR against amplitude (" + corner + "): "
          + ", ".join(f"{a} dBFS {s:.1f} dB" for a, s in sweep))
    wakeup_plot(runs / "wakeup" / "spec" / "wakeup" / "tt" / "wakeup_wave.txt", docs / "wakeup.png")
    print(f"plots: wrote {docs / 'spectrum.png'}, {docs / 'sndr_vs_amplitude.png'}, {docs / 'wakeup.png'}")


if __name__ == "__main__":
    main()
