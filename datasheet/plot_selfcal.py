"""One self-calibration at tt from a selfcal run: Vout, the trim code, az, strobe and dec against time."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotting  # noqa: E402
from runs import MissingInput, RunFolder  # noqa: E402

TRACES = ["v(outp)", "v(outn)", "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
          "v(cmp_az)", "v(cmp_strobe)", "v(cmp)"]


def read_raw(path):
    """{name: array} from an ngspice binary raw file of one real plot; MissingInput when it is not one."""
    data = Path(path).read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise MissingInput(f"{path} is no binary ngspice raw file")
    text = head.decode(errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M).group(1))
    except AttributeError:
        raise MissingInput(f"{path}: the header has no variable or point count")
    if "Flags: real" not in text:
        raise MissingInput(f"{path} holds a complex plot")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", text.partition("Variables:")[2], re.M)
    if len(names) != count or len(body) < 8 * count * points:
        raise MissingInput(f"{path}: {len(names)} names and {len(body)} bytes for {count} variables of {points} points")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def code_of(trace, supply):
    bits = [(trace[f"v(trim{b})"] > supply / 2).astype(int) for b in range(5, -1, -1)]
    magnitude = sum(bit << (4 - k) for k, bit in enumerate(bits[1:]))
    return np.where(bits[0] == 1, -magnitude, magnitude)


def window_means(time, vout, az, strobe):
    """Vout's mean over each integration (from az falling to the strobe), at the integration's midpoint."""
    def edges(trace, rising):
        high = trace > 0.5 * trace.max()
        return np.flatnonzero(high[1:] & ~high[:-1] if rising else ~high[1:] & high[:-1]) + 1

    falls = edges(az, rising=False)
    middles, means = [], []
    for end in edges(strobe, rising=True):
        before = falls[falls < end]
        if not len(before):
            continue
        span = slice(before[-1], end + 1)
        means.append(np.trapezoid(vout[span], time[span]) / (time[end] - time[before[-1]]))
        middles.append((time[before[-1]] + time[end]) / 2)
    return np.array(middles), np.array(means)


def run(args):
    folder = RunFolder(args.run, "selfcal run")
    # the tt run whose calibration moved the code furthest, so that every trial shows
    runs = sorted(folder.path.glob("spec/selfcal/tt*/selfcal.raw"))
    if not runs:
        raise MissingInput(f"selfcal run: no tt run with selfcal.raw under {folder.path / 'spec/selfcal'}")
    traces = {}
    for path in runs:
        trace = read_raw(path)
        missing = [name for name in TRACES if name not in trace]
        if missing:
            raise MissingInput(f"{path} lacks {missing}")
        supply = max(trace["v(cmp_az)"].max(), trace["v(cmp_strobe)"].max())
        traces[path] = (abs(int(code_of(trace, supply)[-1])), trace, supply)
    raw = max(runs, key=lambda path: traces[path][0])
    _, trace, supply = traces[raw]
    time = trace["time"] * 1e6
    vout = (trace["v(outp)"] - trace["v(outn)"]) * 1e3
    middles, means = window_means(time, vout, trace["v(cmp_az)"], trace["v(cmp_strobe)"])

    fig, axes = plotting.figure(height=4.6, nrows=3, sharex=True, gridspec_kw={"height_ratios": [3, 2, 2]})
    axes[0].plot(time, vout, lw=0.3, color="0.7", label="Vout with the injected noise")
    axes[0].plot(middles, means, "o", ms=3, color="black", label="mean over each integration")
    axes[0].axhline(0, color="tab:red", lw=0.6)
    # the comparator's switching spikes are left off the scale
    low, high = np.percentile(vout, [0.5, 99.5])
    axes[0].set_ylim(low - 0.2 * (high - low), high + 0.2 * (high - low))
    axes[0].set_ylabel("Vout (mV)")
    axes[0].legend(fontsize=6, loc="upper right")
    axes[1].step(time, code_of(trace, supply), where="post", lw=1, color="tab:blue")
    axes[1].set_ylabel("trim code")
    axes[1].text(time[-1], code_of(trace, supply)[-1], f" {code_of(trace, supply)[-1]:+d}", fontsize=7, va="center")
    for offset, name, label in ((2.4, "v(cmp_az)", "az"), (1.2, "v(cmp_strobe)", "strobe"), (0, "v(cmp)", "dec")):
        axes[2].plot(time, offset + trace[name] / supply, lw=0.8, label=label)
        axes[2].text(time[0], offset + 0.5, label, fontsize=6, va="center")
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Self-calibration at tt, {raw.parent.name}", fontsize=9)
    for ax in axes:
        ax.grid(alpha=0.3)
    return plotting.save(fig, args.out, f"datasheet/plot_selfcal.py, {folder.path.name}/{raw.parent.name} at "
                                        f"{folder.commit()}, extracted core, other blocks schematic")


if __name__ == "__main__":
    plotting.main(run)
