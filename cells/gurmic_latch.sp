* gurmic_latch: StrongARM comparator and NAND set-reset latch (the trim search's sign detector)
*
* clk low : reset. The four inner nodes (xp xn on op) are precharged to vdd, the tail is off,
*           and the set-reset latch holds the last decision on q and qb.
* clk high: evaluate. The input pair discharges xp and xn, the cross-coupled inverters regenerate,
*           and the side with the higher gate falls: V(inp) > V(inn) pulls on low, which sets
*           q = 1 (through sb = on, buffered); V(inp) < V(inn) pulls op low and resets q = 0.
* No static current in either phase, leakage only: at reset the tail stack is off; after the
*   decision the high side's NMOS and the low side's PMOS are off. In power-down (clock low) the
*   cell leaks 0.3 nA at tt 27 C and 4 nA at fast 1.32 V 85 C (operating point, inputs at V_CM).
* Offset: the kit gives sigma(VT) = 3.9 mV*um/sqrt(W*L) for one NMOS (2.2 for PMOS). The input
*   pair (W*L = 20 um^2) gives 1.2 mV; the cross-coupled pairs reach the input divided by the
*   pair's integration gain, which the weak tail keeps high. Run (benches/latch.sp, 40 samples):
*   sigma 1.38 mV at tt, 1.41 at slow, 1.38 at fast; decision 3.7 to 5.7 ns at 1 mV overdrive.
* Inputs sit at V_CM (0.55 to 0.85 V over corners and supply): an NMOS pair with L = 1 um, whose
*   threshold is lower than a short device's in this kit.
* rst_n (always-on reset of the channel, low at en = 0) clears the set-reset latch to q = 0: without
*   it the NAND pair can rest at its balance point in power-down (seen in the pd bench: q = qb =
*   0.57 V and 18 uA through the keepers at fast, 85 C), and a wake-up would start from an unknown q.
* Ports: vdd vss inp inn clk rst_n q qb
.subckt gurmic_latch vdd vss inp inn clk rst_n q qb

* ---- StrongARM core ----
* tail switch: weak on purpose, two short narrow devices in series. A weak tail keeps the pair at
* high gm/ID while xp and xn fall, so the pair's integration gain divides the latch pairs' offset
* (a 2u/0.5u latch NMOS pair alone gave 5.1 mV sigma behind a 4u/0.13u tail; the 4u/1u pair below
* gives 0.3 mV behind this tail; tt, mismatch on that pair only). Short L and the stack: this
* kit's short NMOS has the higher threshold, and the stack cuts the reset-phase leakage through
* precharge, pair and tail (a single 0.5u/1u tail leaked 6 nA at fast, 85 C).
XM0  tail clk  t0   vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak tail, upper half of the stack
XM0B t0   clk  vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak tail, lower half (W/L 0.15/0.26)
* input pair: W*L = 20 um^2 a device, sigma(dVT) = 3.9 mV*um*sqrt(2)/sqrt(20) = 1.2 mV
XM1  xp   inp  tail vss sg13_lv_nmos w=20u l=1u    ng=4 $ input pair (+), 4 fingers of 5 um
XM2  xn   inn  tail vss sg13_lv_nmos w=20u l=1u    ng=4 $ input pair (-), 4 fingers of 5 um
* cross-coupled inverters: area for matching; speed is not needed (half a clock cycle to decide)
XM3  on   op   xp   vss sg13_lv_nmos w=4u  l=1u    ng=1 $ latch NMOS, W*L = 4 um^2 (0.3 mV at the input)
XM4  op   on   xn   vss sg13_lv_nmos w=4u  l=1u    ng=1 $ latch NMOS, matched to XM3
XM5  on   op   vdd  vdd sg13_lv_pmos w=2u  l=0.5u  ng=1 $ latch PMOS, W*L = 1 um^2 (0.1 mV at the input)
XM6  op   on   vdd  vdd sg13_lv_pmos w=2u  l=0.5u  ng=1 $ latch PMOS, matched to XM5
* reset switches: L = 0.5 um, since this kit's PMOS leaks 13x less off at 0.5 um than at 0.13 um
XM7  on   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge on (tens of fF in 250 ns)
XM8  op   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge op
XM9  xp   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge xp: no memory of the last decision
XM10 xn   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge xn

* ---- two inverters a side between the core and the set-reset latch ----
* The latch's state changes the gate load of whatever drives it; seen straight from on and op that
* load difference, through the first inverter's Miller charge while on and op fall together, made
* a 0.9 mV state-dependent offset (hysteresis) in a first sizing. Behind two inverters on and op
* see equal loads: the flip point no longer depends on the state held.
* Logic devices: NMOS 0.3u/0.13u (short NMOS leaks least here), PMOS 0.5u/0.5u (long PMOS does).
XM11 s1   on   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ s1 = !on, small load on the core
XM12 s1   on   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ low-leakage PMOS
XM13 r1   op   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ r1 = !op, same as XM11
XM14 r1   op   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ same as XM12
XM15 sb   s1   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ sb = on (active-low set)
XM16 sb   s1   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ as XM12
XM17 rb   r1   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ rb = op (active-low reset)
XM18 rb   r1   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ as XM12

* ---- NAND set-reset latch: q = nand(sb, qb), qb = nand(rb, q, rst_n); holds while sb = rb = 1 ----
XM19 q    sb   n1   vss sg13_lv_nmos w=0.3u l=0.13u $ series NMOS, low leakage; q has half a cycle
XM20 n1   qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ series NMOS
XM21 q    sb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ set: sb low drives q high
XM22 q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ keeper
XM23 qb   rb   n2   vss sg13_lv_nmos w=0.3u l=0.13u $ as XM19
XM24 n2   q    n3   vss sg13_lv_nmos w=0.3u l=0.13u $ as XM20
XM27 n3   rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ third input of the qb NAND: rst_n low opens the stack
XM28 qb   rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u  $ and pulls qb high, so q = 0 in power-down
XM25 qb   rb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ reset: rb low drives qb high, q low
XM26 qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ keeper
.ends gurmic_latch
