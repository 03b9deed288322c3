camadsm start-up from a supply ramp, one case
* adsm.startup fills in each @name@ and runs one copy of this deck for each case, side by side
.include @header@
.include @netlist@
.include @cells@

* supply and reference ramp together
vdd vdd 0 pwl(0 0 10u 0 @ramp_end@ {vdd})
iref vdd ibias pwl(0 0 10u 0 @ramp_end@ 500n)
rref vdd ibias 1g

* input through the source's 1k
vinp sourcep 0 @input_positive@
vinn sourcen 0 @input_negative@
rinp sourcep inp 1k
rinn sourcen inn 1k

* trim pins through 1k, a high bit from the ramped supply
rtrim0 @trim0@ trim0 1k
rtrim1 @trim1@ trim1 1k
rtrim2 @trim2@ trim2 1k

* pd low through 1k, lp through 1k from its level
rpd 0 pd 1k
rlp @lp@ lp 1k

xdut vdd 0 inp inn ibias trim0 trim1 trim2 pd lp outp outn adsm
cloadp outp 0 100f
cloadn outn 0 100f

.control
option num_threads=1 @options@
save outp xdut.xbias.vx xdut.vbp_dac
tran 100n @stop@ uic
wrdata @name@.data v(outp)
wrdata @name@.vx v(xdut.xbias.vx)
wrdata @name@.vbp v(xdut.vbp_dac)
.endc
.end
