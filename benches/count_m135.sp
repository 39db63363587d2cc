count at -135 mV over 128 clocks
.param vin=-0.135
.param chop=1
.include $ROOT/benches/count.inc
.end
