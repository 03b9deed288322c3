vx_loop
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

* test current into the top of r_x
iinject vss xbias.vx dc 0 ac 1

* ac short on the follower's gate, open at dc
cbreak xbias.vx_drive vss 1e-21

.control
option num_threads=1

op
let headroom = v(xbias.vx_sink) - v(xbias.vx)
echo "vx_v = $&v(xbias.vx)"
echo "follower_vds_v = $&headroom"

* closed loop
ac dec 40 1 1g
let zclosed = v(xbias.vx)

* loop held at the follower's gate
alter cbreak capacitance=1
ac dec 40 1 1g
let zopen = v(xbias.vx)

* return ratio from the two node impedances
let loop = zopen / ac1.zclosed - 1
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
let dcgain = 20 * log10(loopmag[0])
meas ac unity when loopmag=1 fall=1
meas ac phase find loopphase at=unity
let margin = 180 + phase
let unity_khz = unity / 1k
echo "vx_loop_gain_db = $&dcgain"
echo "vx_unity_khz = $&unity_khz"
echo "vx_phase_margin_deg = $&margin"
.endc
.end
