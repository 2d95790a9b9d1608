* Drawn core: MGTR stage and its gate networks

.include wralin_mgtr.spice
.include wralin_gaterc.spice

.subckt wralin_core rfin rfout nbm nba nbc bypass vss
xstage rfout gm ga gc vss wralin_mgtr
xgates rfin rfin_inner gm ga gc nbm nba nbc bypass vss wralin_gaterc
.ends wralin_core
