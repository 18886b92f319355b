* ============================================================================
* lowbq_wires.spice  estimated wire loads of the lowbq core
* ============================================================================
* Hand-written. The core and the model filter both place it, so the two see
* the same estimate of the undrawn top level and the caps.

.subckt lowbq_wires v1p v1n outp outn ib1 ib2 ib3 ib4 vcm inp inn vss

* MIM bottom plates at about 0.03 fF/um2 over field, plus routing
cwv1p    v1p   vss  110f
cwv1n    v1n   vss  110f
cwoutp   outp  vss  180f
cwoutn   outn  vss  180f
cwib1    ib1   vss  20f
cwib2    ib2   vss  20f
cwib3    ib3   vss  20f
cwib4    ib4   vss  20f
cwvcm    vcm   vss  60f
cwinp    inp   vss  20f
cwinn    inn   vss  20f

.ends lowbq_wires
