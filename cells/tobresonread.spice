* tobresonread: ccii- read-out for a capacitive nems resonator
.include ccii_bias.spice
.include ccii_ea.spice
.include ccii_input.spice
.include ccii_pmirror.spice
.include ccii_nmirror.spice
.subckt tobresonread vdd vss ibias y x z zret
xbias vdd vss ibias x r nb ncas pb rb ia ccii_bias
xea   vdd vss y x g pb nb ncas ccii_ea
xin   vss x g d ccii_input
xpm   vdd vss d r nb ccii_pmirror
xnm   vdd vss r z zret ncas nb ia rb ccii_nmirror
.ends tobresonread
