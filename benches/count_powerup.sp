count at 135 mV present from power-up
.param vin=0.135
.param chop=1
* the run ends by a clock count, not by a result: 600 clocks, over twice the 246 that ff_hot takes to its first result
.param clocks=600
.include $ROOT/benches/count_powerup.inc
.end
