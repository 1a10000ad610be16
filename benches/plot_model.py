#!/usr/bin/env python3
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) != 3:
    raise SystemExit("usage: plot_model.py MODEL_MATCH_RUN_FOLDER OUTPUT.png")

tables = sorted(pathlib.Path(sys.argv[1]).rglob("transitions.csv"))
if not tables:
    raise SystemExit(f"no transitions.csv under {sys.argv[1]}")
data = np.genfromtxt(tables[0], delimiter=",", names=True)
code = data["code"]
lsb = (data["ideal_v"][-1] - data["ideal_v"][0]) / (code[-1] - code[0])

# transistor transitions sit at the middle of the ramp's step, so each is known to half a step
figure, axis = plt.subplots(figsize=(7, 3.2))
transistor = (data["transistor_v"] - data["ideal_v"]) / lsb
axis.errorbar(code, transistor, yerr=data["half_step_v"] / lsb, fmt="o", markersize=3, capsize=2, label="transistor ramp")
axis.plot(code, (data["model_v"] - data["ideal_v"]) / lsb, "s-", markersize=3, label="model")
axis.set_xlabel("transition (code k-1 to k)")
axis.set_ylabel("from ideal tap (LSB)")
axis.set_title(f"model against the transistor ramp, {tables[0].parent.name}")
axis.grid(alpha=0.3)
axis.legend()
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=80)
