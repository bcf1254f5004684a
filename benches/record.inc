* one run, then the converter's signals in the order that hestoa.conversion reads
.control
set num_threads=1
set numdgt=12
run
wrdata conversions.txt v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdda_src)
.endc
