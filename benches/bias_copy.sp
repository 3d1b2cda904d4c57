* bias_copy: currents of the stages that the bias block feeds
* ============================================================================
* bias_copy.sp  replica currents of the OTA, trim DAC and follower loads
* ============================================================================
* The replicas are the OTA's DC path with its inputs at the 1.6 V reset
* level and its output forced, the trim DAC at code 32 into the replica
* folding nodes, and the follower's current source with its drain forced.
* Every device on a bias line is therefore the device of the channel.
.include $ROOT/cells/kerint_bias.spice
.include $ROOT/cells/kerint_trimdac.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply_bias.inc

* ----------------------------------------------------------------------------
* OTA replica
* ----------------------------------------------------------------------------
* Each current is read by a 0 V source in series with its device: the tail
* at its source, the sinks at their sources and the NMOS cascodes at their
* drains. The pair's gates sit at the reset level, so the tail's drain is
* the pair's own source voltage.
vref    vref      0         1.6
vtail   vdd       tail_s    0
xtail   tail      vbp       tail_s    vdd   sg13_hv_pmos  w=9.6u  l=2u    ng=1
+       as=3.26p  ad=3.26p  ps=19.9u  pd=19.9u
* the same tail with its drain at vdd - 0.45 V, the least headroom budgeted
vtailh  vdd       tailh_s   0
vheadh  vdd       tailh_d   0.45
xtailh  tailh_d   vbp       tailh_s   vdd   sg13_hv_pmos  w=9.6u  l=2u    ng=1
+       as=3.26p  ad=3.26p  ps=19.9u  pd=19.9u
xinp    foldp     vref      tail      tail  sg13_hv_pmos  w=140u  l=1.5u  ng=14
+       as=29.6p  ad=26.6p  ps=166u  pd=145u
xinn    foldn     vref      tail      tail  sg13_hv_pmos  w=140u  l=1.5u  ng=14
+       as=29.6p  ad=26.6p  ps=166u  pd=145u

vsinkp  sinkp_s   0         0
xsinkp  foldp     vbn       sinkp_s   0     sg13_hv_nmos  w=19u   l=6u    ng=2
+       as=6.46p  ad=3.61p  ps=39.4u  pd=19.8u
vsinkn  sinkn_s   0         0
xsinkn  foldn     vbn       sinkn_s   0     sg13_hv_nmos  w=19u   l=6u    ng=2
+       as=6.46p  ad=3.61p  ps=39.4u  pd=19.8u
vcasnp  mirror    casnp_d   0
xcasnp  casnp_d   vbnc      foldp     0     sg13_hv_nmos  w=27u   l=4u    ng=3
+       as=6.48p  ad=6.48p  ps=37.4u  pd=37.4u
vcasnn  out       casnn_d   0
xcasnn  casnn_d   vbnc      foldn     0     sg13_hv_nmos  w=27u   l=4u    ng=3
+       as=6.48p  ad=6.48p  ps=37.4u  pd=37.4u

xtopp   topp      mirror    vdd       vdd   sg13_hv_pmos  w=3.2u  l=4u    ng=1
+       as=1.09p  ad=1.09p  ps=7.08u  pd=7.08u
xtopn   topn      mirror    vdd       vdd   sg13_hv_pmos  w=3.2u  l=4u    ng=1
+       as=1.09p  ad=1.09p  ps=7.08u  pd=7.08u
xcaspp  mirror    vbpc      topp      vdd   sg13_hv_pmos  w=4u    l=1u    ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xcaspn  out       vbpc      topn      vdd   sg13_hv_pmos  w=4u    l=1u    ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* the OTA output, swept over the channel's swing
vout    out       0         1.6

* ----------------------------------------------------------------------------
* Trim DAC at code 32
* ----------------------------------------------------------------------------
vtlow   tlow      0         0
rt0     tlow      t0        10k
rt1     tlow      t1        10k
rt2     tlow      t2        10k
rt3     tlow      t3        10k
rt4     tlow      t4        10k
rt5     vdd       t5        10k
xtrim   vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac

* ----------------------------------------------------------------------------
* Follower current source replica
* ----------------------------------------------------------------------------
* its drain is the follower output, swept over the aout range
vsrc    src_d     0         2.0
xsrc    src_d     vbp       vdd       vdd   sg13_hv_pmos  w=16u   l=2u    ng=4
+       as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Design currents: tail 12 uA, each sink 8.5 uA (6 from the pair, 2.1 from
* the cascode and 0.4 from the DAC), each NMOS cascode 2.1 uA, follower
* source 20 uA. The sweeps are apart, since only gates join the replicas to
* the bias lines.
.control
set num_threads=1

* OTA output over the swing, figures kept as variables across the plots
save i(vtail) i(vtailh) i(vsinkp) i(vsinkn) i(vcasnp) i(vcasnn) v(tail) v(out)
save v(foldp) v(foldn) v(mirror)
dc vout 0.44 1.6 0.01
let points    = length(v(out))
let tail_e    = vecmax(abs(i(vtail)/12u - 1))
let tail_h    = vecmax(abs(i(vtailh)/12u - 1))
let sink      = vecmax(abs(i(vsinkp)/8.5u - 1))
let sink_n    = vecmax(abs(i(vsinkn)/8.5u - 1))
let cascode   = vecmax(abs(i(vcasnp)/2.1u - 1))
let cascode_n = vecmax(abs(i(vcasnn)/2.1u - 1))
set ota_points = $&points
set tail_err = "$&tail_e $&tail_h"
set sink_err = "$&sink $&sink_n"
set cascode_err = "$&cascode $&cascode_n"
let tail_ua        = mean(i(vtail))*1e6
let tail_low_ua    = mean(i(vtailh))*1e6
let tail_v_min     = vecmin(v(tail))
let tail_v_max     = vecmax(v(tail))
let sink_ua_min    = vecmin(i(vsinkn))*1e6
let sink_ua_max    = vecmax(i(vsinkn))*1e6
let cascode_ua_min = vecmin(i(vcasnn))*1e6
let cascode_ua_max = vecmax(i(vcasnn))*1e6
let fold_v_min     = vecmin(v(foldn))
let fold_v_max     = vecmax(v(foldn))
let mirror_v       = mean(v(mirror))
echo "tail_ua = $&tail_ua"
echo "tail_low_ua = $&tail_low_ua"
echo "tail_v_min = $&tail_v_min"
echo "tail_v_max = $&tail_v_max"
echo "sink_ua_min = $&sink_ua_min"
echo "sink_ua_max = $&sink_ua_max"
echo "cascode_ua_min = $&cascode_ua_min"
echo "cascode_ua_max = $&cascode_ua_max"
echo "fold_v_min = $&fold_v_min"
echo "fold_v_max = $&fold_v_max"
echo "mirror_v = $&mirror_v"

* follower output over the aout range
save i(vsrc) v(src_d)
dc vsrc 1.1 2.6 0.01
let points   = length(v(src_d))
let follower = vecmax(abs(i(vsrc)/20u - 1))
let follower_ua_min = vecmin(i(vsrc))*1e6
let follower_ua_max = vecmax(i(vsrc))*1e6
echo "follower_ua_min = $&follower_ua_min"
echo "follower_ua_max = $&follower_ua_max"

* A sweep that stopped short reads as an error of 1000 %.
compose tails values $tail_err
let tail_pct     = 100*vecmax(tails)
compose sinks values $sink_err
let sink_pct     = 100*vecmax(sinks)
compose cascodes values $cascode_err
let cascode_pct  = 100*vecmax(cascodes)
let follower_pct = 100*follower
compose errors values $&tail_pct $&sink_pct $&cascode_pct $&follower_pct
let bias_copy_error_pct = vecmax(errors)
if ($ota_points ne 117) or (points ne 151)
  echo "bias_copy: a sweep stopped short"
  let bias_copy_error_pct = 1000
end
echo "bias_copy_error_pct = $&bias_copy_error_pct"
echo "tail_pct = $&tail_pct"
echo "sink_pct = $&sink_pct"
echo "cascode_pct = $&cascode_pct"
echo "follower_pct = $&follower_pct"
.endc

.end
