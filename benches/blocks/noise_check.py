"""Thermal noise of the kit's rppd and sg13_hv_nmos in .noise, against 4kT/R and 4kT gm."""
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from noomix import ngspice  # noqa: E402

BENCH = Path(__file__).resolve().parent / "noise_check.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
TOLERANCE = 0.10


def printed(folder, name):
    path = folder / name
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {name}")
    return {key: complex(found[-1]).real for key, found in ngspice.printed(path.read_text()).items()}


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
        result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
        if result.returncode != 0:
            print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
            raise RuntimeError(f"ngspice exited with {result.returncode}")
        ac = printed(folder, "check_ac.txt")
        resistor = printed(folder, "check_resistor.txt")["onoise_spectrum"] ** 2
        switch = printed(folder, "check_switch.txt")["onoise_spectrum"] ** 2
        sink = printed(folder, "check_sink.txt")["inoise_spectrum"] ** 2

    thermal = 4 * BOLTZMANN * KELVIN
    checks = {
        "rppd noise over 4kTR": resistor / (thermal * ac["r_resistor"]),
        "sg13_hv_nmos switch noise over 4kT/R_on": switch / (thermal * ac["r_switch"]),
    }
    failed = False
    for name, ratio in checks.items():
        good = math.isfinite(ratio) and abs(ratio - 1) <= TOLERANCE
        failed |= not good
        print(f"{name}: {ratio:.4f}" + ("" if good else f", outside 1 +- {TOLERANCE:g}"))

    # a saturated sink has no exact thermal reference, so only its sign and size are shown
    gamma = sink / (thermal * ac["v_sink"] / ac["z_sink"])
    good = math.isfinite(gamma) and gamma > 0
    failed |= not good
    print(f"sg13_hv_nmos sink drain noise over 4kT gm: {gamma:.3f}" + ("" if good else ", not positive"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
