import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def key(coupling, scale):
    return f"cc{coupling}_s{scale:g}".replace(".", "p")


def main(study=ROOT / "design" / "kuramoto_study.toml", folder=ROOT / "doc"):
    with open(study, "rb") as handle:
        data = tomllib.load(handle)
    choice = data["choice"]
    coupling, scale, sample = choice["coupling"], choice["scale"], choice["sample_ns"]
    grids = data["grid"]

    # against sample time at the chosen coupling code and scale
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, grid in grids.items():
        point = grid[key(coupling, scale)]
        axis.plot(grid["sample_ns"], point["r2"], "-o", color=COLOURS.get(name), label=f"{name}, nominal")
        axis.plot(grid["sample_ns"], point["r2_mean"], "--", color=COLOURS.get(name), label=f"{name}, mean of draws")
        axis.plot(grid["sample_ns"], point["r2_worst"], ":", color=COLOURS.get(name), label=f"{name}, worst draw")
    axis.axvline(sample, color="grey", linewidth=0.8)
    axis.axhline(0.75, color="black", linewidth=0.6)
    axis.axhline(0.89, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("sample time after trig (ns)")
    axis.set_ylabel("R2 of DOM against the dot product")
    axis.set_title(f"coupling code {coupling}, {scale:g} codes a unit of pixel difference", fontsize=9)
    axis.set_ylim(0, 1)
    axis.legend(fontsize=6, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "kuramoto_r2_time.png", dpi=110)

    # against coupling code at the chosen scale and sample time, with the span
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, grid in grids.items():
        index = grid["sample_ns"].index(sample)
        codes = sorted({int(entry[2:].split("_")[0]) for entry in grid if entry.startswith("cc")})
        upper.plot(codes, [grid[key(code, scale)]["r2"][index] for code in codes], "-o", color=COLOURS.get(name),
                   label=f"{name}, nominal")
        upper.plot(codes, [grid[key(code, scale)]["r2_mean"][index] for code in codes], "--",
                   color=COLOURS.get(name), label=f"{name}, mean of draws")
        lower.plot(codes, [grid[key(code, scale)]["span_mv"][index] for code in codes], "-o",
                   color=COLOURS.get(name), label=name)
    upper.axvline(coupling, color="grey", linewidth=0.8)
    lower.axvline(coupling, color="grey", linewidth=0.8)
    lower.axhline(choice["span_floor_mv"], color="black", linewidth=0.6)
    upper.set_ylabel("R2")
    upper.set_ylim(0, 1)
    upper.set_title(f"sample at {sample:g} ns, {scale:g} codes a unit of pixel difference", fontsize=9)
    upper.legend(fontsize=6, ncol=3)
    lower.set_ylabel("DOM span (mV)")
    lower.set_xlabel("coupling code")
    lower.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "kuramoto_r2_coupling.png", dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
