gm_thd
vdd vdd 0 {vdd}
vss vss 0 0

* mode pins, CMOS levels through 1k
vpd pdsource 0 0
rpd pdsource pd 1k
vlp lpsource 0 0
rlp lpsource lp 1k

ibias vdd ibias 500n
rbias vdd ibias 1g
xbias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp adsm_bias
xgm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm

* outputs held at vcm
ehold hold 0 vcm 0 1
vholdp hold intp 0
vholdn hold intn 0

* input, 0.8 vpp differential at 1.0 v
vsignalp signalp 0 dc 1.0 sin(1.0 0.2 1k)
vsignaln signaln 0 dc 1.0 sin(1.0 -0.2 1k)
rsourcep signalp inp 1k
rsourcen signaln inn 1k

.control
option num_threads=1
save i(vholdp) i(vholdn) v(vcm) v(xgm.sp)
tran 1u 5m 3m
linearize i(vholdp) i(vholdn)

* two whole cycles, one endpoint dropped
let last = length(time) - 2
let t = time[0,last]
let iout = (i(vholdn)[0,last] - i(vholdp)[0,last]) / 2
let phase = 2 * pi * 1k * (t - t[0])
let a1 = 2 * mean(iout * sin(phase))
let b1 = 2 * mean(iout * cos(phase))
let fundamental = sqrt(a1^2 + b1^2)
let harmonics = 0
let k = 2
while k <= 7
  let ak = 2 * mean(iout * sin(k * phase))
  let bk = 2 * mean(iout * cos(k * phase))
  let harmonics = harmonics + ak^2 + bk^2
  let k = k + 1
end
let thd = 100 * sqrt(harmonics) / fundamental
let gm = 1e9 * fundamental / 0.4
echo "thd_pct = $&thd"
echo "gm_na_per_v = $&gm"
.endc
.end
