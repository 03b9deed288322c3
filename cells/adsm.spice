* adsm
.subckt adsm vdd vss inp inn ibias trim0 trim1 trim2 pd lp outp outn

xbias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp adsm_bias
xgm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp adsm_gm
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp pd adsm_comparator
xdac vdd vss outp outn intp intn trim0 trim1 trim2 vbp_dac vbn_dac pd adsm_dac

.ends
