* Gurmic bench fixtures: the sensor bridge and the next-stage load.
*
* gurmic_bridge: a full capacitive bridge, 1 pF an arm, delta of +-10 fF full scale (parameter delta),
* 1 pF parasitic per input, 2 kOhm of electrode resistance after each always-on driver.
*   excp --Rs--+-- C0+delta --> inp     an edge of excp (up) and excn (down) by V moves the charge
*              +-- C0-delta --> inn     2*delta*V into inp and out of inn, and no common mode.
*   excn --Rs--+-- C0-delta --> inp
*              +-- C0+delta --> inn
* The MEMS sensor and its wiring are outside the IP, so its arms are ideal capacitors.
.subckt gurmic_bridge excp excn inp inn vss delta=0
rsp excp ep 2k
rsn excn en 2k
c1 ep inp {1p + delta}
c2 ep inn {1p - delta}
c3 en inp {1p - delta}
c4 en inn {1p + delta}
cpp inp vss 1p
cpn inn vss 1p
.ends gurmic_bridge

* gurmic_load: the next stage (demodulator and filter, later work) as 0.5 pF on each output.
.subckt gurmic_load outp outn vss
clp outp vss 0.5p
cln outn vss 0.5p
.ends gurmic_load
