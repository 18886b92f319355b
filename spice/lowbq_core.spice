* ============================================================================
* lowbq_core.spice  gm-C biquad core with open sense nets
* ============================================================================
* Hand-written top level. The sign-off configuration supplies lowbq_gm (its
* extraction), lowbq_dac, lowbq_caps and lowbq_tune; the wire loads estimate
* the top level.

.subckt lowbq_core inp inn outp outn v1p v1n s1p s1n s2p s2n vcm iref rng rng1
+ tune trim0 trim1 trim2 trim3 vdd vss

* ---------------------------------------------------------------- bias
* With tune low lowbq_tune passes iref to ibias; with tune high ibias is the
* tuning loop's current, and the code acts in lowbq_tune while the DAC holds
* its legs at code 8.
xtune    iref tune trim0 trim1 trim2 trim3 ibias vcm vdd vss lowbq_tune
xdac     ibias rng rng1 tune trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 en1 en2 vdd
+ vss lowbq_dac

* ---------------------------------------------------------------- integrators
* A sign change is a crossed input pair. The three V1 cells share one CMFB
* node, and only the input cell senses V1, so the V1 loop has the gain of
* one amplifier on the load of three. The other two sense vcm.
xinput   inp  inn  v1p  v1n  s1p s1n vcm cmfb1 ib1 en1 en2 vdd vss lowbq_gm
xdamping v1n  v1p  v1p  v1n  vcm vcm vcm cmfb1 ib2 en1 en2 vdd vss lowbq_gm
xfeedbk  outn outp v1p  v1n  vcm vcm vcm cmfb1 ib3 en1 en2 vdd vss lowbq_gm
xsecond  v1p  v1n  outp outn s2p s2n vcm cmfb2 ib4 en1 en2 vdd vss lowbq_gm

* ---------------------------------------------------------------- capacitors
xcaps    v1p  v1n  outp outn vss lowbq_caps

* ---------------------------------------------------------------- wire loads
xwires   v1p  v1n  outp outn ib1 ib2 ib3 ib4 vcm inp inn vss lowbq_wires

.ends lowbq_core
