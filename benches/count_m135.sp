count at -135 mV over 128 clocks
.param vin=-0.135
.include $ROOT/benches/count.inc
.end
