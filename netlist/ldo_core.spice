* ldo_core: error amplifier, second stage, switched compensation, output window and fast path, the drawn core

.subckt ldo_core VIN VSS pbias nbias vref fb v1 v2 VOUT range_h range_hb ready
xea VIN VSS pbias vref fb v1 d v2 ldo_ea
xgain VIN VSS pbias v1 v2 ldo_gain
xcomp VIN VSS pbias nbias VOUT v1 v2 d range_h range_hb ldo_comp
xclamp VIN VSS pbias nbias vref fb v1 VOUT d ready hi lo ldo_clamp
xfast VIN VSS pbias nbias VOUT v1 v2 hi lo ldo_fast
.ends ldo_core
