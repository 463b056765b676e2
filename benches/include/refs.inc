* ----------------------------------------------------------------------------
* refs.inc   bias cell for block benches
* ----------------------------------------------------------------------------

* ibias1, ibias2, vcmi and vocm come from the chip's own bias cell
xbias vdd 0 ibias1 ibias2 vcmi vocm bias
