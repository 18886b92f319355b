lowbq raw reader reference, raw files written by the rlc fixture of tests/conftest.py
* ------------------------------------------------------------------
* rlc.cir  differential RLC low-pass of ideal elements
* ------------------------------------------------------------------

* Sources
vinp inp_src 0 dc 0.9 ac 0.5
vinn inn_src 0 dc 0.9 ac 0.5 180

* Filter
rp   inp_src midp 2.2k
rn   inn_src midn 2.2k
lp   midp    outp 1m
ln   midn    outn 1m
cd   outp    outn 200p

.control
set num_threads=1

* AC sweep, complex data
ac dec 10 10k 10meg
set filetype=binary
write rlc_ac_binary.raw v(outp) v(outn) v(inp_src) v(inn_src)
set filetype=ascii
write rlc_ac_ascii.raw v(outp) v(outn) v(inp_src) v(inn_src)

* DC sweep, real data
dc vinp 0.8 1.0 0.05
set filetype=binary
write rlc_dc_binary.raw v(outp) v(outn) v(inp_src) v(inn_src)
set filetype=ascii
write rlc_dc_ascii.raw v(outp) v(outn) v(inp_src) v(inn_src)
.endc

.end
