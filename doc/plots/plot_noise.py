"""Phase noise by source"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "model"))

import noise  # noqa: E402

LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "supply": "regulator onto vreg",
    "pump": "pump onto vctrl",
}


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_noise.py BUDGET_JSON RUN_NAME OUT_PNG")
    path, run, out = sys.argv[1:]
    print(f"plot_noise: reading {path}")
    with open(path) as f:
        result = json.load(f)
    spectra = result["spectra"]
    offset = np.array(spectra["offset_hz"])
    f_out = noise.F_OUT

    # draw each source and the total
    fig, ax = plt.subplots(figsize=(7, 4.5))
    total = np.zeros(offset.size)
    for name in noise.SOURCES:
        density = np.array(spectra[name])
        total += density
        ax.semilogx(offset, noise.phase_noise_dbc(density, f_out),
                    label=f"{LABELS[name]}: {result[f'jitter_{name}_ps']:.2f} ps")
    ax.semilogx(offset, noise.phase_noise_dbc(total, f_out), "k", lw=2,
                label=f"MDLL output: {result['jitter_rms_ps']:.2f} ps rms")
    ax.semilogx(offset, noise.phase_noise_dbc(np.array(spectra["free_running"]), f_out), "k--",
                label="ring alone, free-running")

    ax.set_xlabel("offset from 500 MHz (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"Model estimate from simulated sensitivities and device noise\n"
                 f"{run}, N = 10 from 50 MHz, g = {result['loop_gain']:g}, schematic",
                 fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print(f"plot_noise: wrote {out}")


if __name__ == "__main__":
    main()
