comparator
vdd vdd 0 {vdd}
* own supply for the comparator's current
vddcomp vddcomp 0 {vdd}
vss vss 0 0

* mode pins, CMOS levels through 1k
vpd pdsource 0 0
rpd pdsource pd 1k
vlp lpsource 0 0
rlp lpsource lp 1k

vhalf half 0 {vdd/2}
ibias vdd ibias 500n
rbias vdd ibias 1g
xbias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp adsm_bias
xcint intp intn vss adsm_cint
xcomp vddcomp vss intp intn outp outn vbn_comp pd adsm_comparator

* common mode held at vcm, far slower than the ramps
rholdp vcm intp 1g
rholdn vcm intn 1g

* differential current ramp
* 8 nA gives 2 mV/us for the trip points, then 160 nA gives the loop's 40 mV/us
iramp vss intp pwl(0 0 0.01u -8n 80u -8n 80.01u 8n 240u 8n 240.01u -8n 400u -8n 400.01u 160n 409u 160n 409.01u -160n 419u -160n 419.01u 0)
iramn intn vss pwl(0 0 0.01u -8n 80u -8n 80.01u 8n 240u 8n 240.01u -8n 400u -8n 400.01u 160n 409u 160n 409.01u -160n 419u -160n 419.01u 0)

* outputs load the dac on the integrator nodes, its switches' coupling and channel charge included
* the unit sources are held off, because i_dac would swamp the ramp
xdac vdd vss outp outn intp intn trim0 trim1 trim2 vdd vss pd adsm_dac
vtrim trimsource vss {vdd}
rtrim0 trimsource trim0 1k
rtrim1 trimsource trim1 1k
rtrim2 vss trim2 1k
cloadp outp vss 100f
cloadn outn vss 100f

.control
* at the default trtol an output edge falls inside one 10 ns step, and the skew read up to 8.6 ns
* the ramps between edges take steps of up to 50 ns, which moves the trip points by 0.4 mV at most
option num_threads=1 trtol=1
save v(vdd) v(intp) v(intn) v(outp) v(outn) v(half) v(vcm) i(vddcomp) @m.xbias.xmk2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmv2.msky130_fd_pr__pfet_01v8[id]
tran 10n 421u 0 50n
let vd = v(intp) - v(intn)

* trip points on the slow ramp
meas tran slow_rise when v(outp)=v(half) rise=1 from=80u to=240u
meas tran slow_fall when v(outp)=v(half) fall=1 from=240u to=400u
meas tran trip_rise find vd at=$&slow_rise
meas tran trip_fall find vd at=$&slow_fall

* edges on the loop-like slope
meas tran rise_p when v(outp)=v(half) rise=1 from=400u to=409u
meas tran rise_n when v(outn)=v(half) fall=1 from=400u to=409u
meas tran fall_p when v(outp)=v(half) fall=1 from=409u to=419u
meas tran fall_n when v(outn)=v(half) rise=1 from=409u to=419u
meas tran cross_rise when vd=$&trip_rise rise=1 from=400u to=409u
meas tran cross_fall when vd=$&trip_fall fall=1 from=409u to=419u

* kickback, the step beyond the ramp from 1 us before an edge to 0.5 us after it
let before_rise = rise_p - 1u
let early_rise = rise_p - 1.5u
let after_rise = rise_p + 0.5u
let before_fall = fall_p - 1u
let early_fall = fall_p - 1.5u
let after_fall = fall_p + 0.5u
meas tran vd_early_rise find vd at=$&early_rise
meas tran vd_before_rise find vd at=$&before_rise
meas tran vd_after_rise find vd at=$&after_rise
meas tran vd_early_fall find vd at=$&early_fall
meas tran vd_before_fall find vd at=$&before_fall
meas tran vd_after_fall find vd at=$&after_fall
let kick_rise = vd_after_rise - vd_before_rise - 3 * (vd_before_rise - vd_early_rise)
let kick_fall = vd_after_fall - vd_before_fall - 3 * (vd_before_fall - vd_early_fall)

* static current in each state
meas tran idd_low avg i(vddcomp) from=60u to=75u
meas tran idd_high avg i(vddcomp) from=220u to=235u
meas tran vcm_v avg v(vcm) from=60u to=75u

* tail line and vcm replica in adsm_bias, which serve the comparator alone
meas tran tail_line avg @m.xbias.xmk2.msky130_fd_pr__pfet_01v8[id] from=60u to=75u
meas tran supply avg v(vdd) from=60u to=75u
meas tran replica avg @m.xbias.xmv2.msky130_fd_pr__pfet_01v8[id] from=60u to=75u

let trip_rise_mv = 1000 * trip_rise
let trip_fall_mv = -1000 * trip_fall
let skew_ns = 1e9 * max(abs(rise_p - rise_n), abs(fall_p - fall_n))
let delay_ns = 1e9 * max(rise_p - cross_rise, fall_p - cross_fall)
* positive kick moves the integrator toward the opposite trip point
let kick_mv = 1000 * max(-kick_rise, kick_fall)
let idd_ua = -1e6 * min(idd_low, idd_high)
let bias_ua = 1e6 * (abs(tail_line) + abs(replica))
let power_uw = (idd_ua + bias_ua) * supply
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "idd_ua = $&idd_ua"
echo "vcm_v = $&vcm_v"
echo "bias_ua = $&bias_ua"
echo "power_uw = $&power_uw"
.endc
.end
