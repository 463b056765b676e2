* ----------------------------------------------------------------------------
* pins.inc   clk and rst pins of the whole modulator
* ----------------------------------------------------------------------------

* Each pin is driven through 100 ohm and carries 1 pF of pad and chip wiring
rclk  clk_s  clk  100
rrst  rst_s  rst  100
cclk  clk    0    1p
crst  rst    0    1p
