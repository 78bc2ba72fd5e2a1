# ==============================================================================
# gmid.py  --  gm/ID tables of sg13_lv devices
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from papwin import spice

LENGTHS_UM = (0.13, 0.3, 0.5, 1.0, 2.0)
TEMPERATURES_C = (-40, 27, 85)
WIDTH_UM = 2.0
VDS = 0.6
VARIABLES = ("ids", "gm", "gds", "cgg", "vdss")
COLUMNS = ("vgs_v", "id_per_w_ua_um", "gm_id_per_v", "ft_ghz", "gds_id_per_v", "vdsat_mv")


def deck(device, length_um, temp_c):
    instance = f"@n.xm.n{device}"
    sign = -1 if "pmos" in device else 1
    vectors = " ".join(f"{instance}[{name}]" for name in VARIABLES)
    return f"""* gm/ID sweep {device} l={length_um}u at {temp_c} C
{spice.corner_libs()}
.temp {temp_c}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {device} w={WIDTH_UM}u l={length_um}u
.control
save {vectors}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata sweep.txt {vectors}
.endc
.end
"""


def table(raw):
    columns = raw[:, 1::2]
    vgs = np.abs(raw[:, 0])
    ids, gm, gds, cgg, vdss = (np.abs(columns[:, index]) for index in range(len(VARIABLES)))
    keep = ids > 1e-12
    vgs, ids, gm, gds, cgg, vdss = (array[keep] for array in (vgs, ids, gm, gds, cgg, vdss))
    return np.column_stack([vgs, ids / WIDTH_UM * 1e6, gm / ids, gm / (2 * math.pi * cgg) * 1e-9, gds / ids, vdss * 1e3])


def sweep(device, length_um, temp_c, folder):
    run_folder = Path(folder, f"{device}_l{length_um}_t{temp_c}")
    run_folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(run_folder)
    (run_folder / "sweep.sp").write_text(deck(device, length_um, temp_c))
    spice.run(run_folder / "sweep.sp")
    raw = np.loadtxt(run_folder / "sweep.txt", ndmin=2)
    if raw.shape[1] != 2 * len(VARIABLES) or len(raw) < 100:
        raise spice.SimulationError(f"{run_folder}: sweep.txt has {raw.shape} values")
    return table(raw)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv devices")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    out = Path(args.out)
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for length_um in LENGTHS_UM:
            for temp_c in TEMPERATURES_C:
                rows = sweep(device, length_um, temp_c, out / "runs")
                name = out / f"{device}_l{length_um}_t{temp_c}.tsv"
                header = f"{device} l={length_um}u w={WIDTH_UM}u vds={VDS} tt {temp_c} C\n" + "\t".join(COLUMNS)
                np.savetxt(name, rows, fmt="%.5g", delimiter="\t", header=header)
    print(f"gm/ID tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
