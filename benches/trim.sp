* Gurmic trim bench
* ==================================================================================================
* trim.sp  Raw offset and trim DAC range, running state
* ==================================================================================================
.include core_run.inc

.control
* ---- codes 32, 0 and 63 on one mismatch sample ---------------------------------------------------
tran 20n 30u 0 50n uic
let vd = v(outp) - v(outn)
meas tran vmid avg vd from=26u to=30u
set s_vmid = $&vmid
alterparam dcode = 0
reset
tran 20n 30u 0 50n uic
let vd = v(outp) - v(outn)
meas tran vlow avg vd from=26u to=30u
set s_vlow = $&vlow
alterparam dcode = 63
reset
tran 20n 30u 0 50n uic
let vd = v(outp) - v(outn)
meas tran vhigh avg vd from=26u to=30u
set s_vhigh = $&vhigh
* ---- raw offset against the DAC's half range -----------------------------------------------------
let vos_raw_mv = $s_vmid * 1e3
let half_range_mv = ($s_vlow - $s_vhigh) / 2 * 1e3
let vos_over_range = vos_raw_mv / half_range_mv
print vos_raw_mv half_range_mv vos_over_range
.endc
