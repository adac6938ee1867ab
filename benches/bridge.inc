* ==================================================================================================
* bridge.inc  Sensor bridge and next-stage load for the benches
* ==================================================================================================
* ---- sensor bridge -------------------------------------------------------------------------------
* 1 pF an arm, +-10 fF full scale, 1 pF parasitic on each input, 2 kOhm after each driver. An
* edge of excp up and excn down by V moves 2*delta*V into inp and out of inn, with no common mode.
* The MEMS sensor is outside the IP, so its arms are ideal capacitors.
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

* ---- next stage ----------------------------------------------------------------------------------
.subckt gurmic_load outp outn vss
clp outp vss 0.5p
cln outn vss 0.5p
.ends gurmic_load
