* Gurmic dac bench
* ==================================================================================================
* dac.sp  Offset step of one trim code at mid code
* ==================================================================================================
.include core_run.inc

.control
* ---- codes 31 and 33 -----------------------------------------------------------------------------
alterparam dcode = 31
reset
tran 20n 30u 0 50n uic
let vd = v(outp) - v(outn)
meas tran v31 avg vd from=26u to=30u
set s_v31 = $&v31
alterparam dcode = 33
reset
tran 20n 30u 0 50n uic
let vd = v(outp) - v(outn)
meas tran v33 avg vd from=26u to=30u
set s_v33 = $&v33
* positive, since a larger code lowers the output
let lsb_mv = ($s_v31 - $s_v33) / 2 * 1e3
print lsb_mv
.endc
