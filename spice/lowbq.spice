* ============================================================================
* lowbq.spice  lowbq filter, sense nets tied to their nodes
* ============================================================================
* Hand-written top level.

.subckt lowbq inp inn outp outn vcm iref rng rng1 tune trim0 trim1 trim2 trim3
+ vdd vss
xcore inp inn outp outn v1p v1n v1p v1n outp outn vcm iref rng rng1 tune
+ trim0 trim1 trim2 trim3 vdd vss lowbq_core
.ends lowbq
