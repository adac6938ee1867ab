* ==================================================================================================
* gurmic_latch.sp  StrongARM comparator with NAND set-reset latch
* ==================================================================================================
* clk low resets and holds the last decision; clk high decides, and V(inp) > V(inn) gives q = 1.
.subckt gurmic_latch vdd vss inp inn clk rst_n q qb

* ---- StrongARM core ------------------------------------------------------------------------------
* The tail is weak on purpose. It keeps the pair at high gm/ID while xp and xn fall, so the pair's
* integration gain divides the latch pairs' offset. A 2u/0.5u latch pair gave 5.1 mV sigma behind
* a 4u/0.13u tail, the 4u/1u pair below 0.3 mV behind this one. Two short devices in series leak
* less in reset than one 0.5u/1u tail, which leaked 6 nA at fast 85 C.
XM0  tail clk  t0   vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak tail, upper half
XM0B t0   clk  vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak tail, lower half
* input pair: L = 1 um for its lower threshold at V_CM down to 0.55 V; 1.2 mV sigma
XM1  xp   inp  tail vss sg13_lv_nmos w=20u l=1u    ng=4 $ input pair (+), 4 fingers of 5 um
XM2  xn   inn  tail vss sg13_lv_nmos w=20u l=1u    ng=4 $ input pair (-), 4 fingers of 5 um
* cross-coupled inverters: area for matching, since half a clock cycle is ample to decide
XM3  on   op   xp   vss sg13_lv_nmos w=4u  l=1u    ng=1 $ 0.3 mV at the input
XM4  op   on   xn   vss sg13_lv_nmos w=4u  l=1u    ng=1 $ matched to XM3
XM5  on   op   vdd  vdd sg13_lv_pmos w=2u  l=0.5u  ng=1 $ 0.1 mV at the input
XM6  op   on   vdd  vdd sg13_lv_pmos w=2u  l=0.5u  ng=1 $ matched to XM5
* precharge: L = 0.5 um, since this kit's PMOS leaks 13 times less there than at 0.13 um
XM7  on   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge on
XM8  op   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge op
XM9  xp   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge xp, no memory
XM10 xn   clk  vdd  vdd sg13_lv_pmos w=1u  l=0.5u  ng=1 $ precharge xn

* ---- buffers -------------------------------------------------------------------------------------
* Two inverters a side keep the set-reset latch's state off on and op. Driven straight from them,
* the state-dependent gate load gave a 0.9 mV hysteresis.
XM11 s1   on   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ s1 = !on
XM12 s1   on   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
XM13 r1   op   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ r1 = !op
XM14 r1   op   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
XM15 sb   s1   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ sb = on, active-low set
XM16 sb   s1   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u
XM17 rb   r1   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ rb = op, active-low reset
XM18 rb   r1   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u

* ---- NAND set-reset latch ------------------------------------------------------------------------
* rst_n clears q to 0 in power-down. Without it the NAND pair rested at its balance point there
* (q = qb = 0.57 V, 18 uA at fast 85 C in the pd bench) and woke to an unknown q.
XM19 q    sb   n1   vss sg13_lv_nmos w=0.3u l=0.13u $ q = nand(sb, qb)
XM20 n1   qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u
XM21 q    sb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ set
XM22 q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ keeper
XM23 qb   rb   n2   vss sg13_lv_nmos w=0.3u l=0.13u $ qb = nand(rb, q, rst_n)
XM24 n2   q    n3   vss sg13_lv_nmos w=0.3u l=0.13u
XM27 n3   rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XM28 qb   rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XM25 qb   rb   vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ reset
XM26 qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.5u  $ keeper
.ends gurmic_latch
