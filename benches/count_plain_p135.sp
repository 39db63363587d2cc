count at 135 mV over 128 clocks, plain mode
.param vin=0.135
.param chop=0
.include $ROOT/benches/count.inc
.end
