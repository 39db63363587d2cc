# Design failures

Each failure met while building the circuit, with its cause and the fix that stands.

## BIT never moved in the first modulator run
The first count run, in a scratch deck with a behavioural stand-in for the OTA, showed the integrator
switching every clock while BIT sat at 0 and the controller never armed. The modulator's BIT port was
not connected: the retime output was an internal net named Y. The retime output is now the BIT net
itself, and the DAC's Y input takes it.

## CMFB phase margin read 434 degrees
The first OTA, with a 1 um tail, gave cmfb_ac a phase that rose through the crossover. With the CMFB
broken at CMO/CMI, a second common-mode path from the outputs through Cint to the summing nodes and
the tail's output conductance had a gain of about 1.6. The tail is now 74u/4u, about 2.5 times less
output conductance, which leaves the outer path below unity gain, and the phase falls normally.

## Servo operating point fell back to a transient op
With a linear bench servo of gain 1e4, the offset bench's operating point failed at one mismatch
sample (gmin and source stepping both failed), and the post script rejected the run as it should. A
tanh-bounded servo then failed ota_ac at ss_cold the same way and settled 0.36 V away from balance,
since a servo capacitor cannot charge in a transient op. The servo now starts from a preset of
+/-150 mV that follows the held DAC state, adds a gain of 100 on OUTP - OUTN, and has its pole at
1e-6 Hz. Every corner and all 30 offset samples converge with residues below 0.05 mV.

## Count measurement found no vectors
ngspice writes wrdata headers with the case of the deck's names (v(VALID), v(xmod.OUTP)), and the
count measurement looked for lower case names. The reader now keeps every name in lower case and looks
names up the same way, as ngspice itself does.

## Comparator hysteresis above 1 mV
In comparator_tran at tt, +1 mV read as Q = 0 right after a 0 decision. The NAND latch's gates loaded
the StrongARM's two output nodes differently depending on the latch's state, so the side that won last
was favoured. Each output now drives two small inverters before the latch, and these sit in the same
state on both sides during reset.

## The count runs at +/-135 mV ended before the first result
count_p135 and count_m135 gave no valid strobe. At +/-135 mV the bit changes once in 20 clocks, so
arming after the 64-clock blank can take 20 clocks, and the window then ended after the run's 136 us.
The runs now end at 150 us.

## count_p40 stalled at ss_cold during the supply ramp
At ss_cold the count run stopped at 6.7 us with "timestep too small". During the ramp, before the
clock starts, the comparator's SR latch powers up with both NAND inputs high, and the symmetric latch
sat at mid-rail (Q = QB = 0.355 V) until the simulator could not resolve it. A 6 fF cmim on QB now
makes Q win at power-up. The retime samples the latch half a clock after it switches, so the slower QB
edge costs nothing.
