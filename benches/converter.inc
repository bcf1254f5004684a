* converter under test: the core fixture with the logic

.include core.inc
.include controller.inc

.save v(run) v(done) v(ovf)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
