* the drawn core with its bias, with fb, v1, v2 and VOUT held by sources: the circuit of the
* core_amp and core_gain decks, which sweep these sources

.include model_cells.inc
.include model_point.inc

vvin vin 0 {vdd}
vref vref 0 1.2
vrh rh 0 0
vrhb rhb 0 {vdd}
vfb fb 0 {fbq}
vv1 v1 0 {v1q}
vsg2 vin v2 {vsg2q}
vvout vout 0 1.8

xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core
