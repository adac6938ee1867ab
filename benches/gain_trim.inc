* Gurmic gain-trim code, as final test sets it once at 27 C.
* Final test measures the sheet resistance of rhigh (the kit's corner parameter rsh_rhigh stands
* for that measurement) and picks the code g[3:0] that brings R_F per side nearest 1 MOhm:
*   R_F = rsh * (N_fix + (15 - g) * N_u),  N_fix = 572 squares, N_u = 27 squares (of the model's effective width, 0.42 um at W = 0.5 um)
*   g   = round(15 - (1e6/rsh - N_fix)/N_u), clipped to 0..15   (tt 1360: 9, wcs 1700: 14, bcs 1020: 0)
* A bench includes this file and ties the TIA's g3..g0 to the nodes gtrim3..gtrim0 below.
* gain_trim_code may be set before the include (.param gain_trim_force = 0..15) to override the code.
.param gain_trim_force = -1
.param gain_trim_code = {gain_trim_force >= 0 ? gain_trim_force : max(0, min(15, floor(15.5 - (1e6/rsh_rhigh - 572)/27)))}
.param gain_trim_b3 = {floor(gain_trim_code/8)}
.param gain_trim_b2 = {floor(gain_trim_code/4) - 2*floor(gain_trim_code/8)}
.param gain_trim_b1 = {floor(gain_trim_code/2) - 2*floor(gain_trim_code/4)}
.param gain_trim_b0 = {gain_trim_code - 2*floor(gain_trim_code/2)}
* The code is held in the microcontroller's register: static logic levels at the TIA's pins.
vgtrim3 gtrim3 0 {vdd*gain_trim_b3}
vgtrim2 gtrim2 0 {vdd*gain_trim_b2}
vgtrim1 gtrim1 0 {vdd*gain_trim_b1}
vgtrim0 gtrim0 0 {vdd*gain_trim_b0}
