camadsm power-down and wake-up in low-power mode, at zero and full-scale input, code 3, a deck of 1.3 ms
.include cells/adsm.spice
.csparam supply={vdd}

* low-power mode, zero input
vddlow vddlow 0 {vdd}
xlow vddlow 0 inp inn ibiaslow trimhigh trimhigh trimlow pdlow modehigh outlowp outlown adsm
clowp outlowp 0 100f
clown outlown 0 100f

* low-power mode, full scale
vddlowfull vddlowfull 0 {vdd}
xlowfull vddlowfull 0 fullp fulln ibiaslowfull trimhigh trimhigh trimlow pdlowfull modehigh outlowfullp outlowfulln adsm
clowfullp outlowfullp 0 100f
clowfulln outlowfulln 0 100f

* references on their own supply
vref vddref 0 {vdd}
ireflow vddref ibiaslow 500n
rreflow vddref ibiaslow 1g
ireflowfull vddref ibiaslowfull 500n
rreflowfull vddref ibiaslowfull 1g

* pd high from 100 us to 160 us, 5 ns edges, each pin through 1k
* vpdhold adds a static high for the operating point
vpdstep pdstep 0 pwl(0 0 100u 0 100.005u {vdd} 160u {vdd} 160.005u 0)
vpdhold pdsource pdstep 0
rpdlow pdsource pdlow 1k
rpdlowfull pdsource pdlowfull 1k

* mode and trim pins through 1k, code 3
vpins pinhigh 0 {vdd}
rlphigh pinhigh modehigh 1k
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
wrdata powerdown_op.data i(vddlow) i(vddlowfull) v(pdlow)
alter vpdhold dc = 0

save v(pdsource) outlowp outlown outlowfullp outlowfulln i(vddlow) i(vddlowfull)
tran 100n 1300u
wrdata powerdown_pd.data v(pdsource)
wrdata powerdown_low.data v(outlowp) v(outlown) i(vddlow)
wrdata powerdown_low_full.data v(outlowfullp) v(outlowfulln) i(vddlowfull)
.endc
.end
