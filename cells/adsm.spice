* adsm
.subckt adsm vdd vss inp inn ibias trim0 trim1 trim2 outp outn

xbias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac adsm_bias
xgm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm adsm_gm
xcint intp intn vss adsm_cint
xcomp vdd vss intp intn outp outn vbn_comp adsm_comparator
xdac vdd vss outp outn intp intn trim0 trim1 trim2 vbp_dac vbn_dac adsm_dac

.ends
