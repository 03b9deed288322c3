camadsm start-up from supply ramps of 1 us and 100 us
.include cells/adsm.spice

* fast ramp
vddfast vddfast 0 pwl(0 0 10u 0 11u {vdd})
ireffast vddfast ibiasfast 500n
rreffast vddfast ibiasfast 1g
xfast vddfast 0 inp inn ibiasfast trimhigh trimhigh 0 outfastp outfastn adsm
cfastp outfastp 0 100f
cfastn outfastn 0 100f

* slow ramp
vddslow vddslow 0 pwl(0 0 10u 0 110u {vdd})
irefslow vddslow ibiasslow 500n
rrefslow vddslow ibiasslow 1g
xslow vddslow 0 inp inn ibiasslow trimhigh trimhigh 0 outslowp outslown adsm
cslowp outslowp 0 100f
cslown outslown 0 100f

* zero input, code 3
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k
vtrim trimsource 0 {vdd}
rtrim trimsource trimhigh 1k

.control
save outfastp outslowp
tran 100n 560u uic
wrdata startup_fast.data v(outfastp)
wrdata startup_slow.data v(outslowp)
.endc
.end
