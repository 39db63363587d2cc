khulomb ota: input offset of the front end, from the servo's null at y = 0 and y = 1

.param vdd=1.2
.param vcm=0.025
.param ylevel=0
.include $ROOT/benches/ota_fixture.inc

vjoinp OTAP OUTP 0
vjoinn OTAN OUTN 0
vjoincm CMO CMI 0

* the dac is stepped from y = 0 to y = 1, so both nulls come from one draw of the mismatch
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ysel)
op
dc vysel 0 1 0.1
wrdata offset_op.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
