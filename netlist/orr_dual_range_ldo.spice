* orr_dual_range_ldo: dual-range LDO, 1.8 V or 2.8 V from a 3.1 to 3.6 V rail

.include ldo_core.spice

.subckt orr_dual_range_ldo VIN VDDL VSS VREF RANGE VOUT
xbias VIN VSS VREF pbias nbias v1 v2 ready ldo_bias
xshift VIN VDDL VSS RANGE range_h range_hb ldo_level_shifter
xcore VIN VSS pbias nbias VREF fb v1 v2 VOUT range_h range_hb ready ldo_core
xpass VIN v2 VOUT ldo_pass
xdiv VOUT VSS fb range_h range_hb ldo_divider
xcout VOUT VSS ldo_cout
.ends orr_dual_range_ldo
