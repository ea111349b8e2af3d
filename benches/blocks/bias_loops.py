"""Loop gain of each bias feedback loop, broken at a base by a 1 MH choke and driven through a 1 F capacitor."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BIAS = HERE.parents[1] / "circuits" / "bias.spice"
BENCH = HERE / "bias.sp"

# instance, its broken pin, the node that closes the loop, the sign that makes the loop gain positive at dc
LOOPS = {
    "ptat_core": ("xmp1", 2, "xbias.pg", +1),
    "vbe_over_r": ("xqv", 2, "xbias.vbv", -1),
    "ptat_reference": ("xqp", 2, "vb_ptat", -1),
    "ztc_reference": ("xqz", 2, "vb_ztc", -1),
}
# the locked corners: name, mos, resistor, capacitor and hbt sections, supply, temperature
CORNERS = [("tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", 3.3, 27),
           ("ss_hot", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 3.0, 125),
           ("ss_cold", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 3.0, -40),
           ("ff_cold", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 3.6, -40)]


def corner_header(head, corner):
    _, mos, res, cap, hbt, _, _ = corner
    for library, section in (("cornerMOSlv", mos), ("cornerMOShv", mos), ("cornerRES", res), ("cornerCAP", cap),
                             ("cornerHBT", hbt)):
        head, count = re.subn(rf"({library}\.lib) \w+", rf"\1 {section}", head)
        if count != 1:
            raise RuntimeError(f"the block bench has {count} {library} sections")
    return head


def broken_bias(instance, pin, node):
    lines = []
    for line in BIAS.read_text().split("\n"):
        fields = line.split()
        if fields and fields[0] == instance:
            fields[pin] = "break_in"
            line = " ".join(fields)
        if line.startswith(".ends bias"):
            local = node.split(".")[-1]
            lines += [f"lbreak {local} break_in 1e6", "cbreak break_in break_source 1", "vbreak break_source gnd dc 0 ac 1"]
        lines.append(line)
    return "\n".join(lines)


def margin(folder, name, corner):
    instance, pin, node, sign = LOOPS[name]
    corner_name, supply, temperature = corner[0], corner[5], corner[6]
    (folder / "bias_broken.spice").write_text(broken_bias(instance, pin, node))
    head = BENCH.read_text()
    head = corner_header(head[:head.index(".control")], corner)
    head = head.replace(".include ../../circuits/bias.spice", ".include bias_broken.spice")
    deck = head + f""".control
set num_threads=1
alter vcc dc = {supply}
option temp = {temperature}
ac dec 40 1 100g
wrdata loop.txt v({node}) v(xbias.break_in)
.endc
.end
"""
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode != 0 or not (folder / "loop.txt").exists():
        raise RuntimeError(f"{name} at {corner_name}: ngspice failed")
    data = np.loadtxt(folder / "loop.txt")
    (folder / "loop.txt").unlink()
    frequency = data[:, 0]
    gain = sign * (data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    below = np.where((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))[0]
    if abs(gain[0]) < 1:
        return f"{name} {corner_name}: dc loop gain {abs(gain[0]):.3f}, below one"
    if not len(below):
        raise RuntimeError(f"{name} at {corner_name}: no unity crossing up to 100 GHz")
    # the phase is read absolutely: below 1 MHz the hbt self-heating turns the dc phase round in some runs
    index = below[0]
    phase = 180 + np.angle(gain[index], deg=True)
    return f"{name} {corner_name}: unity at {frequency[index] / 1e6:.0f} MHz, phase margin {phase:.1f} deg"


def main():
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
        try:
            for name in LOOPS:
                for corner in CORNERS:
                    print(margin(Path(folder), name, corner), flush=True)
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    main()
