* ----------------------------------------------------------------------------
* chopper.inc   OTA1 chopper phases at fs/2
* ----------------------------------------------------------------------------

* ch is high in even cycles, chb in odd ones. Both change in the gap after
* p2d falls (1005 ns) and before p1 rises (1012 ns), without overlap.
vch   chs   0 pulse({vdd} 0 1005.5n 1n 1n 1001.5n 2u)
vchb  chbs  0 pulse(0 {vdd} 1008n 1n 1n 996.5n 2u)
rch   chs   ch   100
rchb  chbs  chb  100
