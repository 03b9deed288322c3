camadsm start-up from supply ramps of 1 us and 100 us, at zero and full-scale input and codes 3 and 2
.include cells/adsm.spice

* fast ramp
vddfast vddfast 0 pwl(0 0 10u 0 11u {vdd})
ireffast vddfast ibiasfast pwl(0 0 10u 0 11u 500n)
rreffast vddfast ibiasfast 1g
xfast vddfast 0 inp inn ibiasfast trimfast trimfast 0 pd lp outfastp outfastn adsm
cfastp outfastp 0 100f
cfastn outfastn 0 100f

* slow ramp
vddslow vddslow 0 pwl(0 0 10u 0 110u {vdd})
irefslow vddslow ibiasslow pwl(0 0 10u 0 110u 500n)
rrefslow vddslow ibiasslow 1g
xslow vddslow 0 inp inn ibiasslow trimslow trimslow 0 pd lp outslowp outslown adsm
cslowp outslowp 0 100f
cslown outslown 0 100f

* fast ramp, full scale
vddfastfull vddfastfull 0 pwl(0 0 10u 0 11u {vdd})
ireffastfull vddfastfull ibiasfastfull pwl(0 0 10u 0 11u 500n)
rreffastfull vddfastfull ibiasfastfull 1g
xfastfull vddfastfull 0 fullp fulln ibiasfastfull trimfastfull trimfastfull 0 pd lp outfastfullp outfastfulln adsm
cfastfullp outfastfullp 0 100f
cfastfulln outfastfulln 0 100f

* fast ramp, full scale, code 2, which a die at ss_cold can pick and which starts slowest
vddcodetwo vddcodetwo 0 pwl(0 0 10u 0 11u {vdd})
irefcodetwo vddcodetwo ibiascodetwo pwl(0 0 10u 0 11u 500n)
rrefcodetwo vddcodetwo ibiascodetwo 1g
xcodetwo vddcodetwo 0 fullp fulln ibiascodetwo 0 trimcodetwo 0 pd lp outcodetwop outcodetwon adsm
ccodetwop outcodetwop 0 100f
ccodetwon outcodetwon 0 100f

* mode pins low through 1k
vmodes modesource 0 0
rpd modesource pd 1k
rlp modesource lp 1k

* zero input, code 3
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k

* full scale, +0.4 V differential, the slowest start in the loop runs
vfullp sourcefullp 0 1.2
vfulln sourcefulln 0 0.8
rfullp sourcefullp fullp 1k
rfulln sourcefulln fulln 1k

* trim pins high through 1k from their own instance's ramped supply
rtrimfast vddfast trimfast 1k
rtrimslow vddslow trimslow 1k
rtrimfastfull vddfastfull trimfastfull 1k
rtrimcodetwo vddcodetwo trimcodetwo 1k

.control
option num_threads=1
save outfastp outslowp outfastfullp outcodetwop xfast.xbias.vx xslow.xbias.vx xfastfull.xbias.vx xcodetwo.xbias.vx xfast.vbp_dac xslow.vbp_dac xfastfull.vbp_dac xcodetwo.vbp_dac
tran 100n 700u uic
wrdata startup_fast.data v(outfastp)
wrdata startup_slow.data v(outslowp)
wrdata startup_fast_full.data v(outfastfullp)
wrdata startup_fast_full_code2.data v(outcodetwop)
wrdata startup_fast.vx v(xfast.xbias.vx)
wrdata startup_slow.vx v(xslow.xbias.vx)
wrdata startup_fast_full.vx v(xfastfull.xbias.vx)
wrdata startup_fast_full_code2.vx v(xcodetwo.xbias.vx)
wrdata startup_fast.vbp v(xfast.vbp_dac)
wrdata startup_slow.vbp v(xslow.vbp_dac)
wrdata startup_fast_full.vbp v(xfastfull.vbp_dac)
wrdata startup_fast_full_code2.vbp v(xcodetwo.vbp_dac)
.endc
.end
