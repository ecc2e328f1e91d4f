* bench/fixture.spice -- the test fixture shared by every bench: one DUT
* instance, so one deck per corner simulates the block once per analysis.
*   supply  VDD = 1.8 V ideal source (benches alter it for 1.62 / 1.98 V)
*   IREF    10 uA drawn out of the pin (ideal source: bench only)
*   D0..D4  ideal CMOS drivers: DC value for operating-point benches, PWL
*           (tr_stim.spice, written by flow/char/stimulus.tcl) for the transient
*   CLK     (clocked blocks) bench clock, rising edges mid-period
*   loads   2 kOhm || 1 pF on each output; the 2 kOhm returns through a
*           0 V ammeter (vap/van) that the compliance bench sweeps
vvdd vdd 0 1.8
iiref iref 0 10u
* the pin's floor: a real sink cannot pull IREF below ground; without it
* Newton's method can settle with the pin tens of volts negative, carried
* by a junction's breakdown (flow/common.tcl ix::iref_sink). Off in use.
diiref_floor 0 iref dfloor
.model dfloor d
.include tr_stim.spice
@CLOCK@
@DUT@
Rp outp ap 2k
vap ap 0 0
Cp outp 0 1p
Rn outn an 2k
van an 0 0
Cn outn 0 1p
