cmfb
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

* inputs at 1.0 v
vcommon common 0 1.0
rsourcep common inp 1k
rsourcen common inn 1k

* dc path across the integrator, corner near 0.04 hz
rdc intp intn 1e12

* common-mode current injected into both nodes
iinjectp vss intp dc 0 ac 1
iinjectn vss intn dc 0 ac 1

* ac short on the cmfb control node, open at dc
cbreak xgm.cmfb vss 1e-21

.control
option num_threads=1

* output common mode against vcm
op
let offset = 1000 * ((v(intp) + v(intn)) / 2 - v(vcm))
echo "vcm = $&v(vcm)"
echo "cm_offset_mv = $&offset"

* closed loop
ac dec 40 0.1 100meg
let zclosed = v(intp)

* loop held at its control node
alter cbreak capacitance=1
ac dec 40 0.1 100meg
let zopen = v(intp)

* return ratio from the two node impedances
let loop = zopen / ac1.zclosed - 1
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
let dcgain = 20 * log10(loopmag[0])
meas ac unity when loopmag=1 fall=1
meas ac phase find loopphase at=unity
let margin = 180 + phase
let unity_khz = unity / 1k
echo "cm_loop_gain_db = $&dcgain"
echo "cm_unity_khz = $&unity_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
