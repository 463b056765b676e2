# ----------------------------------------------------------------------------
# extract.tcl   capacitance extraction of integrator1
# ----------------------------------------------------------------------------

drc off
load integrator1
select top cell

# The pins are drawn as plain labels, so they are made ports here. The
# inner nets then get their schematic names from the labels that the
# drawing script wrote beside the layout.
port makeall
source integrator1_labels.tcl

extract all

ext2spice cthresh 0
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o integrator1_magic.spice
quit -noprompt
