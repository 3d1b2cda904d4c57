* ============================================================================
* kerint_lvlshift_rest_high.spice  vddd to switch-gate shifter, rests high
* ============================================================================
* Drawn in layout/kerint_lvlshift_rest_high.tcl. Its extracted wiring
* replaces the estimated wire loads, so this file carries none.
* out rises with vdd while vddd is absent, so the reset switch, whose sw_b
* hangs on out_b, rests closed. kerint_lvlshift_rest_low is the same cell
* with the latch skewed the other way.
* The latch is a full cross-coupled inverter pair skewed by unequal device
* strengths, and inverters buffer it, so that the switch gate load on out_b
* cannot steer it. With both input devices off, a vdd ramp settles the latch
* in the rest state.
*
* The latch and the output inverters run from rail, one PMOS diode below
* vdd, and their n-well is rail too. No gate oxide of the cell then sees more
* than rail, 2.95 to 3.0 V at 3.6 V over 0 to 70 C, and the switch gates
* swing from vss to rail, so S1b sees at most rail on its gate-drain oxide
* when the OTA output sits at the bottom rail. At slow_cold the rail is
* 2.4 V, which holds the switches 0.8 V beyond off against the 1.6 V reset
* level. A stack of three NMOS diodes bleeds the rail so that its level holds
* against leakage. It draws the only static current of the cell, 0.12 uA at
* fast and 0 C, 0.17 uA at fast and 70 C, 40 nA at typical and 3 nA at
* slow_cold.

.subckt kerint_lvlshift_rest_high vdd vddd vss in out out_b

* ----------------------------------------------------------------------------
* Rail
* ----------------------------------------------------------------------------
* The decoupling capacitor gives the charge of one edge, the switch gates and
* the crossover current of the latch and the inverters. The rail then droops
* by at most 0.7 V and recovers within a few hundred nanoseconds, and an open
* switch's gate stays above the 1.6 V reset level at slow_cold throughout.

XMPR  rail   rail   vdd    vdd  sg13_hv_pmos w=1u   l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.6 V drop at 0.17 uA, fast 70 C
XMNB1 rail   rail   bleed1 vss  sg13_hv_nmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long diodes, 0.17 uA at fast
XMNB2 bleed1 bleed1 bleed2 vss  sg13_hv_nmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three, so 3 nA at slow_cold
XMNB3 bleed2 bleed2 vss    vss  sg13_hv_nmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 V each at fast
XCR   rail   vss    cap_cmim  w=18u  l=18u                                                         ; 0.49 pF decoupling

* ----------------------------------------------------------------------------
* Input complement on vddd
* ----------------------------------------------------------------------------

XMPI  in_b  in   vddd vddd sg13_hv_pmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low overdrive at 1.08 V
XMNI  in_b  in   vss  vss  sg13_hv_nmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; one input gate to drive

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

XMNS  q_b   in   vss  vss  sg13_hv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; beats the short PMOS at 1.08 V, slow enough for no undershoot
XMNR  q     in_b vss  vss  sg13_hv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the same on the other side

* ----------------------------------------------------------------------------
* Latch, skewed so that q rests high
* ----------------------------------------------------------------------------
* The side that rests high gets the short PMOS and the long NMOS. Strength is
* set by length and not by width, because the gate of each latch device
* couples the opposite node to its source rail while vdd ramps. The larger
* gates of the weak devices then pull the rest-high node up and the rest-low
* node down, with the skew and not against it.

XMPQ  q     q_b  rail rail sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; short, q rests high
XMPQB q_b   q    rail rail sg13_hv_pmos w=0.5u l=2u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; long, loses to the input pair
XMNQ  q     q_b  vss  vss  sg13_hv_nmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds only, long and narrow for skew
XMNQB q_b   q    vss  vss  sg13_hv_nmos w=0.5u l=0.6u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; holds only, short for skew

* An input edge that pulls one latch node down quickly couples the other node
* below vss, onto the gates of the PMOS devices on rail. The capacitors keep
* that undershoot to about 0.1 V.
XCQ   q     vss  cap_cmim  w=4u  l=4u    ; 24 fF each
XCQB  q_b   vss  cap_cmim  w=4u  l=4u

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

XMPO  out   q_b  rail rail sg13_hv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch gates of about 60 fF in 5 ns, small for the rail
XMNO  out   q_b  vss  vss  sg13_hv_nmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pulls the gates down in 3 ns
XMPOB out_b q    rail rail sg13_hv_pmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the same on out_b
XMNOB out_b q    vss  vss  sg13_hv_nmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; the same on out_b

.ends kerint_lvlshift_rest_high
