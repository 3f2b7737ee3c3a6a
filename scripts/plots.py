"""Plots for the README from the last `signoff run`: start-up and the sine run.

Writes doc/startup.png and doc/sine.png. Needs matplotlib, which only this
script uses.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import decode  # noqa: E402
import modulator_post  # noqa: E402
import sine_fit  # noqa: E402


def load(path):
    data = np.loadtxt(path, skiprows=1)
    with open(path) as f:
        names = f.readline().split()
    return {name: data[:, i] for i, name in enumerate(names)}


def startup(build, out):
    col = load(os.path.join(build, "modulator", "tt", "streams.txt"))
    time = col["time"] * 1e9
    window = time < 1300
    fig, ax = plt.subplots(figsize=(7, 3.2))
    ax.plot(time[window], col["v(xdut.vcm)"][window], label="VCM", lw=1.5, color="k")
    for stage in range(1, 5):
        cm = 0.5 * (col[f"v(xdut.x{stage}p)"] + col[f"v(xdut.x{stage}n)"])
        ax.plot(time[window], cm[window], label=f"x{stage} common mode", lw=0.7)
    ax.set_xlabel("time (ns), supplies ramped over the first 100 ns")
    ax.set_ylabel("V")
    ax.set_title("Start-up at tt, -0.5 V DC input (integrator1 extracted, the rest schematic)", fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def sine(build, out):
    run = modulator_post.read_run(os.path.join(build, "sine", "tt", "streams.txt"), 288)
    words = run["dout"][32:] / decode.CODES_PER_VOLT
    filtered, delay = sine_fit.sinc_lowpass(words)
    fig, ax = plt.subplots(2, 1, figsize=(7, 5))
    cycles = np.arange(len(words))
    ax[0].step(cycles, words, lw=0.5, where="post", label="DOUT / 7")
    ax[0].plot(np.arange(len(filtered)) + delay, filtered, lw=1.5, label="sinc^5 filtered")
    ax[0].set_xlabel("clock cycle after start-up")
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7)
    ax[0].set_title("558 kHz sine at -6 dBFS, decoded by cancel.sv (tt, integrator1 extracted, the rest schematic)", fontsize=9)
    spectrum = np.abs(np.fft.rfft(words * np.blackman(len(words)))) ** 2
    spectrum /= spectrum.max()
    freq = np.fft.rfftfreq(len(words), 28e-9) / 1e6
    ax[1].plot(freq, 10 * np.log10(spectrum + 1e-20), lw=0.8)
    ax[1].axvline(1.116, color="k", lw=0.5, ls="--")
    ax[1].set_xlabel("MHz (band edge dashed)")
    ax[1].set_ylabel("dB")
    ax[1].set_ylim(-120, 5)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "orisca", "spec")
    startup(build, os.path.join(ROOT, "doc", "startup.png"))
    sine(build, os.path.join(ROOT, "doc", "sine.png"))


if __name__ == "__main__":
    main()
