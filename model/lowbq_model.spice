* ============================================================================
* lowbq_model.spice  lowbq filter on the transconductor model
* ============================================================================
* Hand-written. The same loop, capacitors and wire loads as lowbq_core, with
* each lowbq_gm replaced by the Verilog-A model under the card gm_fit, which
* the deck supplies. The model holds no bias, so the ib wire loads go to vss.

.subckt lowbq_model inp inn outp outn vcm vss

* ---------------------------------------------------------------- integrators
* A sign change is a crossed input pair.
ninput   inp  inn  v1p  v1n  vcm vss gm_fit
ndamping v1n  v1p  v1p  v1n  vcm vss gm_fit
nfeedbk  outn outp v1p  v1n  vcm vss gm_fit
nsecond  v1p  v1n  outp outn vcm vss gm_fit

* ---------------------------------------------------------------- capacitors
xcaps    v1p  v1n  outp outn vss lowbq_caps

* ---------------------------------------------------------------- wire loads
xwires   v1p  v1n  outp outn vss vss vss vss vcm inp inn vss lowbq_wires

.ends lowbq_model
