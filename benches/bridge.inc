* ==================================================================================================
* bridge.inc  Sensor bridge and ADC input for the benches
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

* ---- sensor bridge with a moving mass -----------------------------------------------------------
* delta ramps from delta1 to delta2 over tramp from tstep. Each arm is a fixed 1 pF, and its delta
* part is a 1 pF capacitor on each plate whose far end a behavioural source holds delta/1 pF times
* the arm's voltage away from the plate. Each plate then holds exactly (1 pF +- delta) * v at every
* instant, by the simulator's own charge, and the step moves only the charge that a moving mass
* would, delta's change times the arm's voltage. A ddt() current source put 29 to 60% more charge
* than delta * v into its node over a carrier period, and a switched capacitor adds its own charge.
.subckt gurmic_bridge_step excp excn inp inn vss delta1=-10f delta2=10f tstep=100u tramp=0.1u
rsp excp ep 2k
rsn excn en 2k
* delta in fF as a voltage
vdl dl vss pwl(0 {delta1*1e15} {tstep} {delta1*1e15} {tstep+tramp} {delta2*1e15})

* arm ep to inp, 1 pF + delta
c1  ep  inp 1p
b1i x1i vss v = v(inp) + v(dl) * 1e-3 * v(ep, inp)
c1i x1i inp 1p
b1e x1e vss v = v(ep) - v(dl) * 1e-3 * v(ep, inp)
c1e ep  x1e 1p

* arm ep to inn, 1 pF - delta
c2  ep  inn 1p
b2i x2i vss v = v(inn) - v(dl) * 1e-3 * v(ep, inn)
c2i x2i inn 1p
b2e x2e vss v = v(ep) + v(dl) * 1e-3 * v(ep, inn)
c2e ep  x2e 1p

* arm en to inp, 1 pF - delta
c3  en  inp 1p
b3i x3i vss v = v(inp) - v(dl) * 1e-3 * v(en, inp)
c3i x3i inp 1p
b3e x3e vss v = v(en) + v(dl) * 1e-3 * v(en, inp)
c3e en  x3e 1p

* arm en to inn, 1 pF + delta
c4  en  inn 1p
b4i x4i vss v = v(inn) + v(dl) * 1e-3 * v(en, inn)
c4i x4i inn 1p
b4e x4e vss v = v(en) - v(dl) * 1e-3 * v(en, inn)
c4e en  x4e 1p

cpp inp vss 1p
cpn inn vss 1p
.ends gurmic_bridge_step

* ---- ADC input -----------------------------------------------------------------------------------
.subckt gurmic_adc inp inn vss
cap inp vss 2p
can inn vss 2p
.ends gurmic_adc
