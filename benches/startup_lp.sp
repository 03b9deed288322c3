camadsm start-up in low-power mode from a supply ramp of 1 us, at zero and full-scale input and codes 3 and 2, a deck of 1.2 ms
.include cells/adsm.spice

* low-power mode, fast ramp, zero input
vddlow vddlow 0 pwl(0 0 10u 0 11u {vdd})
ireflow vddlow ibiaslow pwl(0 0 10u 0 11u 500n)
rreflow vddlow ibiaslow 1g
xlow vddlow 0 inp inn ibiaslow trimlow trimlow 0 pd lplow outlowp outlown adsm
clowp outlowp 0 100f
clown outlown 0 100f

* low-power mode, fast ramp, full scale
vddlowfull vddlowfull 0 pwl(0 0 10u 0 11u {vdd})
ireflowfull vddlowfull ibiaslowfull pwl(0 0 10u 0 11u 500n)
rreflowfull vddlowfull ibiaslowfull 1g
xlowfull vddlowfull 0 fullp fulln ibiaslowfull trimlowfull trimlowfull 0 pd lplowfull outlowfullp outlowfulln adsm
clowfullp outlowfullp 0 100f
clowfulln outlowfulln 0 100f

* low-power mode, fast ramp, full scale, code 2
vddlowcodetwo vddlowcodetwo 0 pwl(0 0 10u 0 11u {vdd})
ireflowcodetwo vddlowcodetwo ibiaslowcodetwo pwl(0 0 10u 0 11u 500n)
rreflowcodetwo vddlowcodetwo ibiaslowcodetwo 1g
xlowcodetwo vddlowcodetwo 0 fullp fulln ibiaslowcodetwo 0 trimlowcodetwo 0 pd lplowcodetwo outlowcodetwop outlowcodetwon adsm
clowcodetwop outlowcodetwop 0 100f
clowcodetwon outlowcodetwon 0 100f

* mode pins through 1k, pd low, lp high from its own instance's ramped supply
vmodes modesource 0 0
rpd modesource pd 1k
rlplow vddlow lplow 1k
rlplowfull vddlowfull lplowfull 1k
rlplowcodetwo vddlowcodetwo lplowcodetwo 1k

* zero input, code 3
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k

* full scale, +0.4 V differential
vfullp sourcefullp 0 1.2
vfulln sourcefulln 0 0.8
rfullp sourcefullp fullp 1k
rfulln sourcefulln fulln 1k

* trim pins high through 1k from their own instance's ramped supply
rtrimlow vddlow trimlow 1k
rtrimlowfull vddlowfull trimlowfull 1k
rtrimlowcodetwo vddlowcodetwo trimlowcodetwo 1k

.control
option num_threads=1 reltol=4e-4
save outlowp outlowfullp outlowcodetwop
tran 100n 1200u uic
wrdata startup_low.data v(outlowp)
wrdata startup_low_full.data v(outlowfullp)
wrdata startup_low_full_code2.data v(outlowcodetwop)
.endc
.end
