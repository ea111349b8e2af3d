"""The core extracted with Magic's high-resistance style, as a netlist that signoff can simulate.

prep: flattens the drawn GDS and keeps only the core's own port and node labels, because the
labels inside the generated cells make Magic's resistance extraction crash.
mend: the raw netlist leaves every npn13G2 emitter on a node of its own, so each emitter is put on
its net by the unit's collector and base (and side, for the follower diodes), as in the schematic;
the ports take the schematic's order, and the resistors postsim=1, because the extraction gives
their heads.
"""
import re
import sys

PORTS = ("rfp rfn lop lon ifp ifn ep en tail dp dn e1 e2 s1 s2 mon vcc gnd "
         "vb_gm vb_ptat vb_quad vb_ztc vg_sink").split()
NODES = {"te", "cp", "cn", "op", "on", "bp", "bn", "r1", "r2"}

# emitter net of each unit by collector and base, from circuits/*.spice
EMITTERS = {
    ("cp", "rfp"): "ep", ("cn", "rfn"): "en", ("tail", "vb_ptat"): "te",
    ("dp", "dp"): "cp", ("dn", "dn"): "cn",
    ("op", "bp"): "e1", ("on", "bn"): "e1", ("op", "bn"): "e2", ("on", "bp"): "e2",
    ("s1", "vb_ztc"): "r1", ("s2", "vb_ztc"): "r2",
}


def prep(source, target):
    import klayout.db as db
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(-1, True)
    keep = set(PORTS) | NODES
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.shapes(index)
        if (info.layer, info.datatype) in ((8, 2), (10, 2)):
            shapes.clear()
            continue
        for shape in [s for s in shapes.each() if s.is_text() and s.text_string not in keep]:
            shapes.erase(shape)
    top.name = "flat"
    layout.write(target)


def base_net(node):
    return node.split(".")[0]


def mend(source, target):
    lines = open(source).read().replace("\n+", " ").splitlines()
    header = next(k for k, line in enumerate(lines) if line.startswith(".subckt flat"))
    ports = lines[header].split()[2:]
    if set(ports) != set(PORTS) | NODES:
        sys.exit(f"{source}: ports {ports} are not the core's")

    # the followers' collector nets have no label; each takes the name magic gave it
    collectors = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5] == "npn13g2" and base_net(fields[2]) in ("op", "on"):
            if base_net(fields[1]) not in ("op", "on"):
                collectors[base_net(fields[2])] = fields[1]
    if len(collectors) != 2:
        sys.exit(f"{source}: follower collectors not found")

    out = ["* mixer_core, extracted by magic with its high-resistance style (make core-hires)",
           ".subckt mixer_core " + " ".join(PORTS)]
    for line in lines[header + 1:]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            out.append(".ends mixer_core")
            break
        if len(fields) > 5 and fields[5] == "npn13g2":
            collector, base, emitter, substrate = fields[1:5]
            key = (base_net(collector), base_net(base))
            if key[0] == "gnd" and key[1] == "gnd":
                net = "gnd"
            elif key == ("vcc", "vcc"):
                x = int(re.match(r"a_(n?)(\d+)_", emitter).group(1) == "n")
                net = collectors["op"] if x else collectors["on"]
            elif key in EMITTERS:
                net = EMITTERS[key]
            elif key[1] in ("op", "on"):
                net = "ifp" if key[1] == "op" else "ifn"
            else:
                sys.exit(f"{source}: no emitter net for {line}")
            fields = [fields[0], collector, base, net, substrate, "npn13g2", "nx=1"]
        elif len(fields) > 4 and fields[4] in ("rppd", "rsil"):
            fields.append("postsim=1")
        elif len(fields) > 5 and fields[5] == "sg13_hv_nmos":
            fields.append("pre_layout=0")
        out.append(" ".join(fields))
    # floating pieces of resistor poly keep only capacitors, which leave the dc matrix singular
    pins = {}
    for line in out[2:]:
        fields = line.split()
        if fields and fields[0][0] in "RX":
            for node in fields[1:]:
                if "=" not in node:
                    pins[node] = True
    out = [line for line in out if not (line.startswith("C") and
           any(node not in pins and node not in PORTS for node in line.split()[1:3]))]
    text = "\n".join(out).replace("#", "_h") + "\n"
    open(target, "w").write(text)


if __name__ == "__main__":
    {"prep": prep, "mend": mend}[sys.argv[1]](*sys.argv[2:])
