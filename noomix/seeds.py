"""Operating-point seeds of the core bench, renamed from the whole macro's.

benches/core_gm.sp holds the bias and the core twice, the extracted core on xbias and a schematic copy on
xbias_ref, each wired as in the macro. Their seeds are the macro's seeds of benches/operating_point.inc, with the
macro's instance prefix taken off and, for the copy, each name given its _ref form.

    python3 -m noomix.seeds write    writes benches/core_gm_op.inc
    python3 -m noomix.seeds check    exits 1 when the file is not what write would make
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO_SEEDS = ROOT / "benches/operating_point.inc"
CORE_SEEDS = ROOT / "benches/core_gm_op.inc"

# top-level nets of benches/core_gm.sp that are nets of the macro too
CORE_NETS = {"dn", "dp", "e1", "e2", "en", "ep", "rfn", "rfp", "s1", "s2", "tail", "vb_gm", "vb_ptat", "vb_quad",
             "vb_ztc", "vg_sink"}
# nets inside the core, typical values: the gm collectors, the quad bases and collectors, the follower collectors
# and the sinks' emitters; the extracted core names them by their labels, the schematic copy by its instances
INNER = {"cp": "{vdd-0.93}", "cn": "{vdd-0.93}", "bp": "{vdd-1.33}", "bn": "{vdd-1.33}", "op": "{vdd-0.99}",
         "on": "{vdd-0.99}", "xload.cf1": "{vdd-0.87}", "xload.cf2": "{vdd-0.87}", "xgm.te": "0.16",
         "xquad.r1": "0.10", "xquad.r2": "0.10"}
OUTPUTS = {"ifp": "{vdd-1.83}", "ifn": "{vdd-1.83}"}
SEED = re.compile(r"v\(xdut\.([a-z0-9_.]+)\)=(\{[^}]*\}|[-+0-9.e]+)")


class SeedError(Exception):
    pass


def macro_seeds(text):
    seeds = {}
    for line in text.splitlines():
        if not line.startswith(".nodeset"):
            continue
        rest = line[len(".nodeset"):].split()
        found = [SEED.fullmatch(word) for word in rest]
        if not rest or not all(found):
            raise SeedError(f"unread seed line: {line}")
        seeds.update((match.group(1), match.group(2)) for match in found)
    if not seeds:
        raise SeedError("no .nodeset line")
    return seeds


def core_seeds(seeds):
    out = {}
    for net, value in seeds.items():
        if net.startswith("xbias."):
            out[net] = value
            out["xbias_ref." + net[len("xbias."):]] = value
        elif net in CORE_NETS:
            out[net] = value
            out[net + "_ref"] = value
    for net, value in INNER.items():
        out["xcore." + net.replace(".", "_")] = value
        out["xref." + net] = value
    for net, value in OUTPUTS.items():
        out[net] = value
        out[net + "_ref"] = value
    missing = {"xbias.nb", "tail", "vb_gm"} - set(out)
    if missing:
        raise SeedError(f"the macro's seeds lack {sorted(missing)}")
    return out


def text(seeds, per_line=4):
    names = sorted(seeds)
    lines = ["* seeds of benches/core_gm.sp, written by python3 -m noomix.seeds write from benches/operating_point.inc"]
    for start in range(0, len(names), per_line):
        lines.append(".nodeset " + " ".join(f"v({name})={seeds[name]}" for name in names[start:start + per_line]))
    return "\n".join(lines) + "\n"


def made():
    return text(core_seeds(macro_seeds(MACRO_SEEDS.read_text())))


def main(argv):
    if argv[1:] == ["write"]:
        CORE_SEEDS.write_text(made())
        return 0
    if argv[1:] == ["check"]:
        if not CORE_SEEDS.is_file() or CORE_SEEDS.read_text() != made():
            print(f"{CORE_SEEDS.relative_to(ROOT)} is not written from {MACRO_SEEDS.relative_to(ROOT)}")
            return 1
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
