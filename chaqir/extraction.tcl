# run by chaqir/extraction.py, which sets the environment below
crashbackups stop
drc off
gds read $env(REDUCED_GDS)
load $env(REDUCED_CELL)
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge $env(REDUCED_MERGE)

# capacitance
extract no resistance
extract all
ext2spice -o capacitance.spice

# resistance
# extresist also writes each node's coupling to ground, so its capacitors are not used.
# At a threshold of 0.1 ohm or more the VSSA port node is merged away and the port is left open,
# so VSSA must be among the lumped nets.
extresist simplify on
port makeall
extract all
extresist threshold $env(REDUCED_THRESHOLD)
extresist tolerance $env(REDUCED_TOLERANCE)
foreach net $env(REDUCED_LUMPED) {
    extresist ignore $net
}
extresist all
ext2spice extresist on
ext2spice -o resistance.spice
quit -noprompt
