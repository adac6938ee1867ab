* ==================================================================================================
* gain_trim.inc  Gain-trim code of the corner, set at final test
* ==================================================================================================
* Final test measures the rhigh sheet resistance, which the kit's rsh_rhigh stands for, and sets
* g[3:0] nearest R_F = 1 MOhm a side:
*   R_F = rsh * (572 + (15 - g) * 27) squares of the model's effective width
*   g   = round(15 - (1e6/rsh - 572)/27), clipped to 0..15 (9 at tt, 14 at wcs, 0 at bcs)
* .param gain_trim_force = 0..15 before the include overrides the code.
.param gain_trim_force = -1
.param gain_trim_code = {gain_trim_force >= 0 ? gain_trim_force : max(0, min(15, floor(15.5 - (1e6/rsh_rhigh - 572)/27)))}
.param gain_trim_b3 = {floor(gain_trim_code/8)}
.param gain_trim_b2 = {floor(gain_trim_code/4) - 2*floor(gain_trim_code/8)}
.param gain_trim_b1 = {floor(gain_trim_code/2) - 2*floor(gain_trim_code/4)}
.param gain_trim_b0 = {gain_trim_code - 2*floor(gain_trim_code/2)}
* static levels from the microcontroller's register, on gtrim3..gtrim0
vgtrim3 gtrim3 0 {vdd*gain_trim_b3}
vgtrim2 gtrim2 0 {vdd*gain_trim_b2}
vgtrim1 gtrim1 0 {vdd*gain_trim_b1}
vgtrim0 gtrim0 0 {vdd*gain_trim_b0}
