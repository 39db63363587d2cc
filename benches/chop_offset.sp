khulomb ota: static residue of the chopped offset, from the servo's nulls in both chopper phases

.param vdd=1.2
.param vcm=0.025
.param ylevel=0
.include $ROOT/benches/ota_fixture.inc

vjoinp OTAP OUTP 0
vjoinn OTAN OUTN 0
vjoincm CMO CMI 0

* each phase steps the dac from y = 0 to y = 1; one draw of the mismatch serves all four nulls
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(ysel)
dc vysel 0 1 0.1
wrdata chop_offset_ch.txt v(inp) v(inn) v(outp) v(outn)
alter vchsel dc=0
dc vysel 0 1 0.1
wrdata chop_offset_chb.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
