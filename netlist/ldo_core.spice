* ldo_core: error amplifier, second stage and switched compensation, the drawn core

.subckt ldo_core VIN VSS pbias nbias vref fb v1 v2 VOUT range_h range_hb
xea VIN VSS pbias vref fb v1 d ldo_ea
xgain VIN VSS pbias v1 v2 ldo_gain
xcomp VIN VSS pbias nbias VOUT v1 v2 d range_h range_hb ldo_comp
.ends ldo_core
