camadsm whole modulator, one transient
* adsm.loop_runs fills in each @name@ and runs one copy of this deck for each case
.include @header@
.include @netlist@
.include @cells@

* reltol sets how far the integrator nodes, near 1.1 V, may be off at each step, so it
* bounds the sine's SNDR (doc/failures.rst, SNDR set by the simulator's tolerance)
.option num_threads=1 reltol=@reltol@

.param code=@code@
.param common_mode=1.0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 500n
rref vdd ibias 1g

* input through the source's 1k
vinp sourcep 0 @input_positive@
vinn sourcen 0 @input_negative@
rinp sourcep inp 1k
rinn sourcen inn 1k

* trim bits of code, CMOS levels through 1k
vtrim0 trimsource0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trimsource1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trimsource2 0 {vdd * floor(code / 4)}
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k

* mode pins, CMOS levels through 1k
vpd pdsource 0 @pd@
vlp lpsource 0 @lp@
rpd pdsource pd 1k
rlp lpsource lp 1k

xdut vdd vss inp inn ibias trim0 trim1 trim2 pd lp outp outn adsm
cloadp outp 0 100f
cloadn outn 0 100f

.control
set numdgt=15
save outp outn i(vdd) xdut.vcm xdut.intp xdut.intn
tran @step@ @stop@
wrdata @name@.outp v(outp)

meas tran vcm avg v(xdut.vcm) from=@settle@ to=@stop@
let integrator = (v(xdut.intp) + v(xdut.intn)) / 2
meas tran integrator_cm avg integrator from=@settle@ to=@stop@
meas tran idd avg i(vdd) from=@settle@ to=@stop@
meas tran intp_low min v(xdut.intp) from=@settle@ to=@stop@
meas tran intn_low min v(xdut.intn) from=@settle@ to=@stop@
print vcm integrator_cm idd intp_low intn_low

* a changed mismatch draw between runs shows here
print @m.xdut.xbias.@device@[delvto]
.endc
.end
