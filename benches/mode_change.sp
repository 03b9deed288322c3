camadsm settling after lp changes while the loop runs, zero input, code 3
.include cells/adsm.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vddref 0 {vdd}
iref vddref ibias 500n
rref vddref ibias 1g
xadsm vdd vss inp inn ibias trimhigh trimhigh trimlow pd lp outp outn adsm
cloadp outp 0 100f
cloadn outn 0 100f

* lp high from 150 us to 550 us, 5 ns edges, through 1k
vlp lpsource 0 pwl(0 0 150u 0 150.005u {vdd} 550u {vdd} 550.005u 0)
rlp lpsource lp 1k
rpd 0 pd 1k

* code 3
vtrimhigh trimsource 0 {vdd}
rtrimhigh trimsource trimhigh 1k
rtrimlow 0 trimlow 1k

* zero input
vin source 0 1.0
rinp source inp 1k
rinn source inn 1k

.control
option num_threads=1
save outp v(lpsource)
tran 100n 850u
wrdata mode_change.data v(outp) v(lpsource)
.endc
.end
