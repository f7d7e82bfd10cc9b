"""Channel and eye plots."""

import numpy as np

from . import channel


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def channel_loss_png(path, lengths=(10, 50), top_hz=2.5e9):
    pyplot = _pyplot()
    freq = np.linspace(0, top_hz, 501)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for length in lengths:
        axes.plot(freq / 1e9, -channel.loss_db(freq, length), label=f"{length} m")
    axes.axvline(channel.REFERENCE_HZ / 1e9, color="gray", linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("fibre with source (dB)")
    axes.set_ylim(-30, 1)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def eye_png(path, waveform, samples_per_bit, bit_rate, centre_index, title=""):
    """Two-UI eye of a periodic waveform, centred on the eye centre."""
    pyplot = _pyplot()
    waveform = np.asarray(waveform, dtype=float)
    total = waveform.size
    unit = 1.0 / bit_rate
    # Draw at most 64 points a UI, which keeps the PNG small
    stride = max(1, samples_per_bit // 64)
    span = 2 * samples_per_bit
    offsets = np.arange(0, span + 1, stride) - samples_per_bit
    time_ps = offsets / samples_per_bit * unit * 1e12

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for bit in range(total // samples_per_bit):
        index = (bit * samples_per_bit + centre_index + offsets) % total
        axes.plot(time_ps, 1e3 * waveform[index], color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axvline(0, color="gray", linestyle=":")
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def bathtub_png(path, offsets_ui, exponents, title=""):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    axes.plot(offsets_ui, np.maximum(exponents, -40), color="tab:blue")
    axes.axhline(-12, color="gray", linestyle=":")
    axes.set_xlabel("sampling instant from eye centre (UI)")
    axes.set_ylabel("log10 error rate, estimate")
    axes.set_ylim(-40, 0)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def training_png(path, traces, title=""):
    """CTLE code against words, one line a length."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for label, trace in traces.items():
        words = [word for word, _ in trace]
        codes = [code for _, code in trace]
        axes.step(words, codes, where="post", label=label)
    axes.set_xlabel("words")
    axes.set_ylabel("CTLE code")
    axes.set_ylim(-0.5, 15.5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path
