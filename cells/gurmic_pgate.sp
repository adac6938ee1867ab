* ==================================================================================================
* gurmic_pgate.sp  Supply header of the control logic
* ==================================================================================================
.subckt gurmic_pgate vdd vss en vddl

* ---- enable inverter -----------------------------------------------------------------------------
XINVP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- header --------------------------------------------------------------------------------------
* 25 mV at 50 uA at slow; stacked for the off state. L = 0.3 um leaks 4 nA at ff 85 C against
* 10 nA at 0.13 um, and is smaller than 0.5 um at the same drop.
XMH1 mh enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
XMH2 vddl enb mh vdd sg13_lv_pmos w=20u l=0.3u ng=10
.ends gurmic_pgate
