* the front end (rin, rref and cint) is the leaf ip/frontend.spice, drawn by layout/frontend.py; like every
* other leaf, signoff brings its netlist (extracted, as listed in signoff/khulomb.toml) into each deck

.subckt modulator VDD VSS INP INN REFP REFN CLK CHOP BIT
xfrontend VSS INP INN TP TN XP XN OUTP OUTN frontend

* xp drives the ota's inverting input, so current into xp pulls outp down
xota VDD VSS XN XP OUTP OUTN IB CM CM CH CHB ota
xbias VDD VSS IB bias

* comparator sees outn on its inp: a positive input gives q = 1
xcomparator VDD VSS CK OUTN OUTP Q QB comparator
* the chop phase is retimed with the bit, so the chopper moves on the dac's edge
xretime VDD VSS CKB Q QB CHOP BIT YB CH CHB retime
xdac VDD VSS BIT YB REFP REFN TP TN dac
xclkbuf VDD VSS CLK CK CKB clkbuf

* bit is the retimed y; yb carries a dummy equal to the controller's input
cbitb YB VSS 5f

* estimated wire loads between cells
cwck CK VSS 10f
cwckb CKB VSS 10f
cwq Q VSS 5f
cwqb QB VSS 5f
cwy BIT VSS 15f
cwyb YB VSS 15f
cwtp TP VSS 10f
cwtn TN VSS 10f
cwib IB VSS 5f
cwcm CM VSS 3f
cwchop CHOP VSS 5f
cwch CH VSS 20f
cwchb CHB VSS 20f
.ends modulator
