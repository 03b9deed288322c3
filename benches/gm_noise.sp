gm_noise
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
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp pd adsm_comparator
coutp outp vss 100f
coutn outn vss 100f

* differential source at 1.0 v common mode
vinput input 0 dc 0 ac 1
vcommon common 0 1.0
esignalp signalp common input 0 0.5
esignaln signaln common input 0 -0.5
rsourcep signalp inp 1k
rsourcen signaln inn 1k

* dc path across the integrator, noiseless, corner near 0.04 hz
rdc intp intn 1e12 noisy=0

* dac at code 3 with outp high, its units and bias lines into nodes held at the integrator common mode
* the held nodes' currents, differenced by a noiseless ccvs, are the dac's noise into the integrator
xdac vdd vss ctlhigh ctllow dacp dacn trimhigh trimhigh trimlow vbp_dac vbn_dac pd adsm_dac
vctlhigh ctlhighsource 0 {vdd}
rctlhigh ctlhighsource ctlhigh 1k
rctllow 0 ctllow 1k
vtrimhigh trimhighsource 0 {vdd}
rtrimhigh trimhighsource trimhigh 1k
rtrimlow 0 trimlow 1k
vdachold dachold 0 1.1
vholdp dacp dachold 0
vholdn dacn dachold 0
hsense sense 0 poly(2) vholdp vholdn 0 1 -1

* a second transconductor with its outputs held, for g_m
xgmheld vdd vss heldinp heldinn heldp heldn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
eheld held 0 vcm 0 1
vheldp held heldp 0
vheldn held heldn 0
vheld heldinput 0 0
eheldinp heldinp common heldinput 0 0.5
eheldinn heldinn common heldinput 0 -0.5

.control
option num_threads=1
noise v(intp,intn) vinput dec 20 1 1k 1
setplot noise2
let total = 1e6 * inoise_total
echo "noise_uvrms = $&total"

* dac noise referred to the input through twice g_m, the differential current a volt of input gives
dc vheld -0.01 0.01 0.02
let gm_held = abs((i(vheldn)[1] - i(vheldp)[1]) - (i(vheldn)[0] - i(vheldp)[0])) / 0.04
set gm_value = "$&gm_held"
noise v(sense) vinput dec 20 1 1k 1
setplot noise4
let dac_na = 1e9 * onoise_total
let dac_uvrms = 1e6 * onoise_total / (2 * $gm_value)
let with_dac_uvrms = sqrt(noise2.inoise_total^2 + (onoise_total / (2 * $gm_value))^2) * 1e6
echo "dac_noise_na = $&dac_na"
echo "dac_noise_uvrms = $&dac_uvrms"
echo "noise_with_dac_uvrms = $&with_dac_uvrms"
setplot noise2

* transconductor devices, input-referred
foreach device xm1 xm2 xms1 xms2 xms3 xms4
  let part = 1e6 * inoise_total.m.xgm.{$device}.msky130_fd_pr__nfet_01v8_lvt
  echo "contrib_{$device}_uvrms = $&part"
end
foreach device xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmt1b xmt2b xmt3b xmt4b xmt5b xmt6b xmt7b xmt8b xmk1 xmk2 xmk3 xmk4
  let part = 1e6 * inoise_total.m.xgm.{$device}.msky130_fd_pr__nfet_01v8
  echo "contrib_{$device}_uvrms = $&part"
end
foreach device xml1 xml2 xml3 xml4 xml5 xml6 xml7 xml8
  let part = 1e6 * inoise_total.m.xgm.{$device}.msky130_fd_pr__pfet_01v8
  echo "contrib_{$device}_uvrms = $&part"
end
foreach device xmc1 xmc2 xmc3 xmc4 xmd1 xmd2
  let part = 1e6 * inoise_total.m.xgm.{$device}.msky130_fd_pr__pfet_01v8_lvt
  echo "contrib_{$device}_uvrms = $&part"
end
foreach device xrd1 xrd2 xrd3 xrd4 xrd5 xrd6 xrd7 xrd8 xrd9 xrd10
  let part = 1e6 * sqrt(inoise_total_r.xgm.{$device}.rbody^2 + inoise_total_r.xgm.{$device}.rhead^2)
  echo "contrib_{$device}_uvrms = $&part"
end

* the same in lp
op
let lp_level = v(vdd)
alter vlp dc = $&lp_level
noise v(intp,intn) vinput dec 20 1 1k 1
let lp_total = 1e6 * inoise_total
echo "lp_noise_uvrms = $&lp_total"
.endc
.end
