count at 149 mV present from power-up, at the edge of the range
.param vin=0.149
.param chop=1
* the integrator leaves the supply ramp about 9 steps out, and near full scale it comes back by only
* about 0.008 of a step a clock (0.0075 to 0.0091 at tt, four samples), some 1300 clocks; then a zero
* arms the controller and the window follows: 1700 clocks hold them all with about 250 to spare
.param clocks=1700
.include $ROOT/benches/count_powerup.inc
.end
