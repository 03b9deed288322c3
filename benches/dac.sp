dac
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
vdacsupply vdd vdddac 0
xdac vdddac vss ctlp ctln intp intn trim0 trim1 trim2 vbp_dac vbn_dac pd adsm_dac

* integrator nodes held as ammeters
.param hold = 1.2
vintp intp 0 {hold}
vintn intn 0 {hold}

* comparator outputs, outp high
vctlp ctlpsource 0 {vdd}
vctln ctlnsource 0 0
rctlp ctlpsource ctlp 1k
rctln ctlnsource ctln 1k

* trim pins
vtrim0 trimsource0 0 0
vtrim1 trimsource1 0 0
vtrim2 trimsource2 0 0
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k

.control
option num_threads=1

* results live in the constants plot, because every op makes a new plot
op
set supplyvoltage = "$&v(vdd)"
setplot const
let high = $supplyvoltage
let idac = vector(8) * 0
let source = vector(8) * 0
let sink = vector(8) * 0
let biasp = vector(8) * 0
let biasn = vector(8) * 0
let sign = 1
let supply = 0
let supplyall = 0

let code = 0
while code < 8
  let level0 = high * (code - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * floor(code / 4)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2

  alter vctlp dc = $&high
  alter vctln dc = 0
  op
  set highp = "$&i(vintp)"
  set highn = "$&i(vintn)"
  set vbp = "$&v(vbp_dac)"
  set vbn = "$&v(vbn_dac)"
  set dacsupply = "$&i(vdacsupply)"
  set allsupply = "$&i(vdd)"
  setplot const
  let highp = $highp
  let highn = $highn
  if highp >= 0 or highn <= 0
    let sign = 0
  end
  let source[code] = highn
  let sink[code] = -highp
  let biasp[code] = $vbp
  let biasn[code] = $vbn
  if code = 3
    let supply = 1e9 * $dacsupply
    let supplyall = -1e9 * $allsupply
  end

  alter vctlp dc = 0
  alter vctln dc = $&high
  op
  set lowp = "$&i(vintp)"
  set lown = "$&i(vintn)"
  setplot const
  let lowp = $lowp
  let lown = $lown
  if lowp <= 0 or lown >= 0
    let sign = 0
  end
  let idac[code] = 1e9 * (highn - highp + lowp - lown) / 4
  let code = code + 1
end

* code 3 at 1.7, 1.8 and 1.9 V, the corner's process and temperature kept
let idacsupply = vector(3) * 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
let point = 0
while point < 3
  let level = 1.7 + 0.1 * point
  alter vdd dc = $&level
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vctlp dc = $&level
  alter vctln dc = 0
  op
  set highp = "$&i(vintp)"
  set highn = "$&i(vintn)"
  setplot const
  alter vctlp dc = 0
  alter vctln dc = $&level
  op
  set lowp = "$&i(vintp)"
  set lown = "$&i(vintn)"
  setplot const
  let idacsupply[point] = ($highn - $highp + $lowp - $lown) / 4
  let point = point + 1
end
let supplypct = 100 * (idacsupply[2] - idacsupply[0]) / idacsupply[1]

let step = 100 * (idac[7] - idac[0]) / 7 / idac[3]
let mismatch = 1e9 * (source[3] - sink[3])
let shiftp = 1e6 * (vecmax(biasp) - vecmin(biasp))
let shiftn = 1e6 * (vecmax(biasn) - vecmin(biasn))

let value = idac[0]
echo "idac_code0_na = $&value"
let value = idac[1]
echo "idac_code1_na = $&value"
let value = idac[2]
echo "idac_code2_na = $&value"
let value = idac[3]
echo "idac_code3_na = $&value"
let value = idac[4]
echo "idac_code4_na = $&value"
let value = idac[5]
echo "idac_code5_na = $&value"
let value = idac[6]
echo "idac_code6_na = $&value"
let value = idac[7]
echo "idac_code7_na = $&value"
echo "step_pct = $&step"
echo "mismatch_na = $&mismatch"
echo "sign_ok = $&sign"
echo "bias_shift_p_uv = $&shiftp"
echo "bias_shift_n_uv = $&shiftn"
echo "dac_supply_na = $&supply"
echo "total_supply_na = $&supplyall"
echo "idac_supply_pct = $&supplypct"
.endc
.end
