# rc extraction of a flattened block with magic's high-resistance style (vias 20 ohm, contacts 20 and
# 22 ohm); writes flat.spice in the working folder
drc off
gds read flat.gds
load flat
select top cell
expand
extract style ngspice(hrhc)
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice
quit -noprompt
