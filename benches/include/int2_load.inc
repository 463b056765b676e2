* ----------------------------------------------------------------------------
* int2_load.inc   stages after the second integrator
* ----------------------------------------------------------------------------

* ffsum takes x1 (ip/in) and x2 (op/on), the comparator takes the sum
xloads 0 ip in op on p1 p2d vcmi vocm sp sn ffsum
xloadc vdd 0 sp sn cmp d db comparator
cd    d   0 20f
cdb   db  0 20f

* routing between the blocks, as estimated in the top cell
cwx1p ip  0 20f
cwx1n in  0 20f
cwx2p op  0 20f
cwx2n on  0 20f
cwsp  sp  0 5f
cwsn  sn  0 5f
