camadsm power-down and wake-up in normal mode, at zero and full-scale input, code 3
.include cells/adsm.spice
.csparam supply={vdd}

* normal mode, zero input
vddnormal vddnormal 0 {vdd}
xnormal vddnormal 0 inp inn ibiasnormal trimhigh trimhigh trimlow pdnormal modelow outnormalp outnormaln adsm
cnormalp outnormalp 0 100f
cnormaln outnormaln 0 100f

* normal mode, full scale
vddnormalfull vddnormalfull 0 {vdd}
xnormalfull vddnormalfull 0 fullp fulln ibiasnormalfull trimhigh trimhigh trimlow pdnormalfull modelow outnormalfullp outnormalfulln adsm
cnormalfullp outnormalfullp 0 100f
cnormalfulln outnormalfulln 0 100f

* references on their own supply
vref vddref 0 {vdd}
irefnormal vddref ibiasnormal 500n
rrefnormal vddref ibiasnormal 1g
irefnormalfull vddref ibiasnormalfull 500n
rrefnormalfull vddref ibiasnormalfull 1g

* pd high from 100 us to 160 us, 5 ns edges, each pin through 1k
* vpdhold adds a static high for the operating point
vpdstep pdstep 0 pwl(0 0 100u 0 100.005u {vdd} 160u {vdd} 160.005u 0)
vpdhold pdsource pdstep 0
rpdnormal pdsource pdnormal 1k
rpdnormalfull pdsource pdnormalfull 1k

* mode and trim pins through 1k, code 3
vpins pinhigh 0 {vdd}
rlplow 0 modelow 1k
rtrimhigh pinhigh trimhigh 1k
rtrimlow 0 trimlow 1k

* zero input
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k

* full scale, +0.4 V differential
vfullp sourcefullp 0 1.2
vfulln sourcefulln 0 0.8
rfullp sourcefullp fullp 1k
rfulln sourcefulln fulln 1k

.control
option num_threads=1 reltol=4e-4

* operating point with pd high
alter vpdhold dc = $&supply
op
wrdata powerdown_op.data i(vddnormal) i(vddnormalfull) v(pdnormal)
alter vpdhold dc = 0

save v(pdsource) outnormalp outnormaln outnormalfullp outnormalfulln i(vddnormal) i(vddnormalfull)
tran 100n 550u
wrdata powerdown_pd.data v(pdsource)
wrdata powerdown_normal.data v(outnormalp) v(outnormaln) i(vddnormal)
wrdata powerdown_normal_full.data v(outnormalfullp) v(outnormalfulln) i(vddnormalfull)
.endc
.end
