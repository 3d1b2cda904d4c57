* ============================================================================
* kerint_lvlshift.spice  vddd to vdd level shifter with preset rest state
* ============================================================================
* rest=1 makes out rise with vdd while vddd is absent, rest=0 keeps it low.
* The latch is a full cross-coupled inverter pair skewed by unequal device
* strengths, and inverters on vdd buffer it, so that the switch gate load on
* out_b cannot steer it. With both input devices off, a vdd ramp settles the
* latch in the rest state.

.subckt kerint_lvlshift vdd vddd vss in out out_b rest=1

* ----------------------------------------------------------------------------
* Skew
* ----------------------------------------------------------------------------
* The side that rests high gets the short PMOS and the long NMOS. Strength is
* set by length and not by width, because the gate of each latch device
* couples the opposite node to its source rail while vdd ramps. The larger
* gates of the weak devices then pull the rest-high node up and the rest-low
* node down, with the skew and not against it.

.param diffusion  = 0.34u
.param pq_length  = {rest > 0.5 ? 1u    : 2u}
.param pqb_length = {rest > 0.5 ? 2u    : 1u}
.param nq_width   = {rest > 0.5 ? 0.3u  : 0.5u}
.param nqb_width  = {rest > 0.5 ? 0.5u  : 0.3u}
.param nq_length  = {rest > 0.5 ? 2u    : 0.45u}
.param nqb_length = {rest > 0.5 ? 0.45u : 2u}

* ----------------------------------------------------------------------------
* Input complement on vddd
* ----------------------------------------------------------------------------

XMPI  in_b  in   vddd vddd sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low overdrive at 1.08 V
XMNI  in_b  in   vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; one input gate to drive

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

XMNS  q_b   in   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; beats the short PMOS at 1.08 V
XMNR  q     in_b vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

XMPQ  q     q_b  vdd  vdd  sg13_hv_pmos w=0.5u        l={pq_length}  ng=1 as=0.17p                 ad=0.17p                 ps=1.68u                      pd=1.68u                       ; long, loses to the input pair
XMPQB q_b   q    vdd  vdd  sg13_hv_pmos w=0.5u        l={pqb_length} ng=1 as=0.17p                 ad=0.17p                 ps=1.68u                      pd=1.68u
XMNQ  q     q_b  vss  vss  sg13_hv_nmos w={nq_width}  l={nq_length}  ng=1 as={nq_width*diffusion}  ad={nq_width*diffusion}  ps={2*(nq_width+diffusion)}  pd={2*(nq_width+diffusion)}   ; holds only, sized for skew
XMNQB q_b   q    vss  vss  sg13_hv_nmos w={nqb_width} l={nqb_length} ng=1 as={nqb_width*diffusion} ad={nqb_width*diffusion} ps={2*(nqb_width+diffusion)} pd={2*(nqb_width+diffusion)}

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

XMPO  out   q_b  vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switch gates of about 40 fF
XMNO  out   q_b  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPOB out_b q    vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNOB out_b q    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kerint_lvlshift
