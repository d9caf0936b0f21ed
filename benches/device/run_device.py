"""Runs the output-device deck at each corner and temperature and writes the figures table."""

import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
WIDTH_UM = 100.0


def run(process, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".lib {MODELS}/cornerMOShv.lib mos_{process}\n.temp {temp}\n")
    (folder / "device.sp").write_text((HERE / "device.sp").read_text())
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {path}\n" for path in sorted((MODELS.parent / "osdi").glob("*.osdi")))
        + f"setcs sourcepath = ( $sourcepath {MODELS} )\n")
    done = subprocess.run(["ngspice", "-b", "device.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^(Error|.*Timestep too small|.*failed)", text):
        sys.exit(f"device bench failed at {process} {temp} C, see {folder}")
    found = {}
    for name, length, key, tail, value in re.findall(r"(?m)^(vth|vgs2|vgs6) l=(\S+?)u?(?: (vds|vsb)=(\S+))? = (\S+)", text):
        found[(name, float(length.rstrip("u")), f"{key}{tail}")] = float(value)
    return found


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/device")
    rows = []
    for process, temp in itertools.product(PROCESSES, TEMPS):
        found = run(process, temp, out / f"{process}_{temp}")
        for length in (0.45, 0.6, 0.7):
            vth = found[("vth", length, "vds1.0")]
            vth_high = found[("vth", length, "vds2.7")]
            vth_replica = found[("vth", length, "vsb1.0")]
            rows.append((process, temp, length, vth, vth_replica, 1e3 * (vth - vth_high),
                         found[("vgs2", length, "")] - vth, found[("vgs6", length, "")] - vth))
    print(f"{'corner':>6} {'T/C':>4} {'L/um':>5} {'vth/V':>7} {'vth1/V':>7} {'dibl/mV':>8} {'vov2mA/V':>9} {'vov6mA/V':>9}")
    for process, temp, length, vth, vth_replica, dibl, vov2, vov6 in rows:
        print(f"{process:>6} {temp:>4} {length:>5.2f} {vth:7.3f} {vth_replica:7.3f} {dibl:8.1f} {vov2:9.3f} {vov6:9.3f}")


if __name__ == "__main__":
    main()
