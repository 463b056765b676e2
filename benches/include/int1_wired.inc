* ----------------------------------------------------------------------------
* int1_wired.inc   feedback nodes joined to the outputs
* ----------------------------------------------------------------------------

vwirep fp op 0
vwiren fn on 0
