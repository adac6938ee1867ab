* gurmic_pgate: supply header of the control logic (vddl), off at en = 0.
*
* Two stacked PMOS from vdd to vddl, gates at !en from an own inverter on vdd. On (en = 1): 25 mV
* at 50 uA of logic current at ss, -20 C, 1.08 V (22 mV tt, 21 mV ff). Off (en = 0), ff, 85 C,
* 1.32 V, with twenty reset flip-flops (~420 nA of leakage as a wire) on vddl: vddl falls to ~4 mV
* and the cell draws 5.2 nA (header 4.3 nA, inverter 0.9 nA).
* L = 0.3 um: at the same 25 mV drop, L = 0.13 um leaks 10 nA (the kit's short PMOS leaks 4.3 nA/um
* at 85 C), L = 0.3 and 0.5 um about 4 nA; 0.3 um is the smaller device.
*
* Ports: vdd vss en vddl.
.subckt gurmic_pgate vdd vss en vddl
* own inverter: min logic; long-L PMOS and short-L NMOS leak least at 85 C
XINVP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* header: 2 x W = 20 um (10 fingers of 2 um) sets the 25 mV drop at 50 uA (slow); stacked for
* the off state (the lower device's gate is above its source)
XMH1 mh enb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=10
XMH2 vddl enb mh vdd sg13_lv_pmos w=20u l=0.3u ng=10
.ends gurmic_pgate
