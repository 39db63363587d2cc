count at 40 mV over 128 clocks
.param vin=0.040
.param chop=1
.include $ROOT/benches/count.inc
.end
