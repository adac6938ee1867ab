* gurmic_latch: StrongARM comparator and NAND set-reset latch (the trim search's sign detector)
*
* clk low : reset. The four inner nodes (xp xn on op) are precharged to vdd, the tail is off,
*           and the set-reset latch holds the last decision on q and qb.
* clk high: evaluate. The input pair discharges xp and xn, the cross-coupled inverters regenerate,
*           and the side with the higher gate falls: V(inp) > V(inn) pulls on low, which sets
*           q = 1 (through sb = on, buffered); V(inp) < V(inn) pulls op low and resets q = 0.
* No static current in either phase: at reset every branch has an off device (tail or pair),
*   after the decision the high side's NMOS and the low side's PMOS are off.
* Offset: the kit gives sigma(VT) = 3.9 mV*um/sqrt(W*L) for one NMOS (2.2 for PMOS). The input
*   pair (W*L = 20 um^2) gives 1.2 mV; the latch pairs add 0.9 and 0.4 mV behind the pair's gain,
*   the reset switches and buffers 0.2 mV each (contributions run one group at a time, tt).
* Inputs sit at V_CM (0.55 to 0.8 V over corners and supply): an NMOS pair with long L (lower VT).
* Ports: vdd vss inp inn clk q qb
.subckt gurmic_latch vdd vss inp inn clk q qb

* ---- StrongARM core ----
* tail switch: long and narrow on purpose. A weak tail keeps the pair at high gm/ID while xp and xn
* fall, so the pair's integration gain divides the latch pairs' offset (with a 4u/0.13u tail the
* latch NMOS pair alone gave 5.1 mV sigma; with this one, 0.9 mV). Costs speed we don't need.
XM0  tail clk vss  vss sg13_lv_nmos w=0.5u l=1u  ng=1 $ weak tail: offset of XM3/XM4 divided ~3x
* input pair: W*L = 20 um^2 a device, sigma(dVT) = 3.9 mV*um*sqrt(2)/sqrt(20) = 1.2 mV; L = 1 um
* for its lower VT at V_CM = 0.55 V and slow, cold
XM1  xp   inp tail vss sg13_lv_nmos w=20u l=1u   ng=4 $ input pair (+), 4 fingers of 5 um
XM2  xn   inn tail vss sg13_lv_nmos w=20u l=1u   ng=4 $ input pair (-), 4 fingers of 5 um
* cross-coupled inverters: their offset reaches the input divided by the pair's integration gain
XM3  on   op   xp   vss sg13_lv_nmos w=4u  l=1u  ng=1 $ latch NMOS, W*L = 4 um^2: 0.9 mV at the input
XM4  op   on   xn   vss sg13_lv_nmos w=4u  l=1u  ng=1 $ latch NMOS, matched to XM3
XM5  on   op   vdd  vdd sg13_lv_pmos w=2u  l=0.5u ng=1 $ latch PMOS, 0.4 mV at the input
XM6  op   on   vdd  vdd sg13_lv_pmos w=2u  l=0.5u ng=1 $ latch PMOS, matched to XM5
* reset switches: short L (logic switches), small to keep the load on the inner nodes low
XM7  on   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 $ precharge on, <1 ns at slow
XM8  op   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 $ precharge op
XM9  xp   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 $ precharge xp: no memory of the last decision
XM10 xn   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 $ precharge xn

* ---- two inverters a side between the core and the set-reset latch ----
* The latch's state changes the gate load of whatever drives it; seen straight from on and op that
* load difference, through the first inverter's Miller charge while on and op fall together, made
* a 0.9 mV state-dependent offset (hysteresis). Behind two inverters on and op see equal loads.
XM11 s1   on   vss  vss sg13_lv_nmos w=0.5u l=0.13u $ s1 = !on, smallest load on the core
XM12 s1   on   vdd  vdd sg13_lv_pmos w=1u   l=0.13u $ PMOS 2x NMOS: threshold near mid-rail
XM13 r1   op   vss  vss sg13_lv_nmos w=0.5u l=0.13u $ r1 = !op, same as XM11
XM14 r1   op   vdd  vdd sg13_lv_pmos w=1u   l=0.13u $ same as XM12
XM15 sb   s1   vss  vss sg13_lv_nmos w=0.5u l=0.13u $ sb = on (active-low set), isolates the latch
XM16 sb   s1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u $ as XM12
XM17 rb   r1   vss  vss sg13_lv_nmos w=0.5u l=0.13u $ rb = op (active-low reset)
XM18 rb   r1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u $ as XM12

* ---- NAND set-reset latch: q = nand(sb, qb), qb = nand(rb, q); holds while sb = rb = 1 (reset) ----
XM19 q    sb   n1   vss sg13_lv_nmos w=1u l=0.13u $ series NMOS pair, 2x width for the stack
XM20 n1   qb   vss  vss sg13_lv_nmos w=1u l=0.13u $ series NMOS
XM21 q    sb   vdd  vdd sg13_lv_pmos w=1u l=0.13u $ set: sb low drives q high
XM22 q    qb   vdd  vdd sg13_lv_pmos w=1u l=0.13u $ keeper
XM23 qb   rb   n2   vss sg13_lv_nmos w=1u l=0.13u $ as XM19
XM24 n2   q    vss  vss sg13_lv_nmos w=1u l=0.13u $ as XM20
XM25 qb   rb   vdd  vdd sg13_lv_pmos w=1u l=0.13u $ reset: rb low drives qb high, q low
XM26 qb   q    vdd  vdd sg13_lv_pmos w=1u l=0.13u $ keeper
.ends gurmic_latch
