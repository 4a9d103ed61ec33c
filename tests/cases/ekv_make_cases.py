#!/usr/bin/env python3
"""Writes the EKV extraction's test sweeps beside this script."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

# Known answers, also typed into tests/test_ekv.py
NMOS = {"n": 1.25, "beta": 200e-6, "vt0": 0.45}
PMOS = {"n": 1.38, "beta": 1.6e-3, "vt0": 0.95}


def ekv_current(vg, n, beta, vt0):
    specific = 2.0 * n * beta * THERMAL_VOLTAGE**2
    return specific * np.logaddexp(0.0, (vg - vt0) / (2.0 * n * THERMAL_VOLTAGE)) ** 2


def write(name, vgs, current, header=("v-sweep", "vgs", "id")):
    lines = [" " + "".join(f"{column:<16}" for column in header)]
    for v, i in zip(vgs, current):
        lines.append(f" {v: .8e}  {v: .8e}  {i: .8e} ")
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def main():
    vgs = np.round(np.arange(0.0, 1.8 + 1e-9, 0.005), 6)
    nmos = ekv_current(vgs, **NMOS)
    write("ekv_nmos_synthetic.dat", vgs, nmos)
    write("ekv_pmos_synthetic.dat", vgs, ekv_current(vgs, **PMOS))

    # Garbled sweeps, each from the NMOS curve
    garbled = nmos.copy()
    garbled[200] = math.nan
    write("ekv_nan.dat", vgs, garbled)

    swapped = vgs.copy()
    swapped[[150, 151]] = swapped[[151, 150]]
    write("ekv_unordered_gate.dat", swapped, nmos)

    dipped = nmos.copy()
    dipped[250] = 0.5 * dipped[249]
    write("ekv_falling_current.dat", vgs, dipped)

    lines = write("ekv_truncated.dat", vgs, nmos)
    (HERE / "ekv_truncated.dat").write_text("\n".join(lines[:120]) + "\n" + lines[120][:20] + "\n")

    write("ekv_missing_column.dat", vgs, nmos, header=("v-sweep", "vgs", "i(vd)"))
    (HERE / "ekv_empty.dat").write_text("")
    write("ekv_short.dat", vgs[:20], nmos[:20])
    write("ekv_wrong_sign.dat", vgs, -nmos)

    late = vgs >= NMOS["vt0"]
    write("ekv_few_weak.dat", vgs[late], nmos[late])

    early = vgs <= NMOS["vt0"] + 0.06
    write("ekv_no_strong.dat", vgs[early], nmos[early])


if __name__ == "__main__":
    main()
