* ============================================================================
* lowbq_core.spice  gm-C biquad core with open sense nets
* ============================================================================
* Hand-written top level. lowbq_gm runs its extracted netlist, with its own
* wiring in it, and lowbq_dac and lowbq_caps come from their xschem netlists.
* The wire loads are estimates of the undrawn top level and the caps.

.subckt lowbq_core inp inn outp outn v1p v1n s1p s1n s2p s2n vcm iref rng
+ trim0 trim1 trim2 trim3 vdd vss

* ---------------------------------------------------------------- bias
xdac     iref rng trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 vdd vss lowbq_dac

* ---------------------------------------------------------------- integrators
* A sign change is a crossed input pair.
xinput   inp  inn  v1p  v1n  s1p s1n vcm ib1 vdd vss lowbq_gm
xdamping v1n  v1p  v1p  v1n  s1p s1n vcm ib2 vdd vss lowbq_gm
xfeedbk  outn outp v1p  v1n  s1p s1n vcm ib3 vdd vss lowbq_gm
xsecond  v1p  v1n  outp outn s2p s2n vcm ib4 vdd vss lowbq_gm

* ---------------------------------------------------------------- capacitors
xcaps    v1p  v1n  outp outn vss lowbq_caps

* ---------------------------------------------------------------- wire loads
xwires   v1p  v1n  outp outn ib1 ib2 ib3 ib4 vcm inp inn vss lowbq_wires

.ends lowbq_core
