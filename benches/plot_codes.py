#!/usr/bin/env python3
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) < 3:
    raise SystemExit("usage: plot_codes.py RUN_FOLDER... OUTPUT.png")

figure, axes = plt.subplots(len(sys.argv) - 2, 1, figsize=(7, 3 * (len(sys.argv) - 2)), squeeze=False)
for axis, folder in zip(axes[:, 0], sys.argv[1:-1]):
    tables = sorted(pathlib.Path(folder).rglob("codes.csv"))
    if not tables:
        raise SystemExit(f"no codes.csv under {folder}")
    data = np.loadtxt(tables[0], delimiter=",", skiprows=1)
    axis.step(data[:, 0], data[:, 2], where="post", label="code")
    axis.step(data[:, 0], data[:, 3], where="post", label="ideal", linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.set_title(pathlib.Path(folder).name)
    axis.legend()
figure.tight_layout()
figure.savefig(sys.argv[-1], dpi=80)
