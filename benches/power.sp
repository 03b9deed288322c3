power
* each leaf on its own supply through a 0 V ammeter, wired as in adsm
vdd vdd 0 {vdd}
vss vss 0 0

* mode pins, CMOS levels through 1k
vpd pdsource 0 0
rpd pdsource pd 1k
vlp lpsource 0 0
rlp lpsource lp 1k

vbiassupply vdd vddbias 0
vgmsupply vdd vddgm 0
vcompsupply vdd vddcomp 0
vdacsupply vdd vdddac 0
vrefsupply vdd vddref 0
iref vddref ibias 500n
rref vddref ibias 1g

xbias vddbias vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp adsm_bias
xgm vddgm vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
xcint intp intn vss adsm_cint
xcomp vddcomp vss intp intn outp outn vbn_comp pd adsm_comparator
xdac vdddac vss outp outn intp intn trim0 trim1 trim2 vbp_dac vbn_dac pd adsm_dac
cloadp outp 0 100f
cloadn outn 0 100f

* zero input
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k

* code 3
vtrimhigh trimhigh 0 {vdd}
rtrim0 trimhigh trim0 1k
rtrim1 trimhigh trim1 1k
rtrim2 0 trim2 1k

.control
option num_threads=1
save i(vbiassupply) i(vgmsupply) i(vcompsupply) i(vdacsupply) i(vrefsupply) i(vdd) outp vdd
tran 100n 400u

* averages over ten whole periods once the loop has settled
let half = v(vdd)[0] / 2
let start = 0
let stop = 0
meas tran start when v(outp)=$&half rise=1 td=200u
meas tran stop when v(outp)=$&half rise=11 td=200u
if stop <= start
  echo "power: no limit cycle"
  quit 1
end
meas tran bias avg i(vbiassupply) from=$&start to=$&stop
meas tran gm avg i(vgmsupply) from=$&start to=$&stop
meas tran comparator avg i(vcompsupply) from=$&start to=$&stop
meas tran dac avg i(vdacsupply) from=$&start to=$&stop
meas tran reference avg i(vrefsupply) from=$&start to=$&stop
meas tran supply avg i(vdd) from=$&start to=$&stop
let period = (stop - start) / 10
let bias_na = 1e9 * bias
let gm_na = 1e9 * gm
let comparator_na = 1e9 * comparator
let dac_na = 1e9 * dac
let reference_na = 1e9 * reference
let total_uw = -1e6 * supply * v(vdd)[0]
echo "bias_na = $&bias_na"
echo "gm_na = $&gm_na"
echo "comparator_na = $&comparator_na"
echo "dac_na = $&dac_na"
echo "reference_na = $&reference_na"
echo "total_uw = $&total_uw"
let carrier_khz = 1 / period / 1000
echo "carrier_khz = $&carrier_khz"
.endc
.end
