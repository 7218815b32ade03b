* model fit: VIN-ready hold of the bias on a slow VIN ramp up and down

.include model_cells.inc

vvin vin0 0 pwl(0 0 360u 3.6 400u 3.6 560u 2.0)
rvin vin0 vin 1
vref vref0 0 1.2
rref vref0 vref 1k

xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
rv1 v1 0 1meg
rv2 v2 vin 1meg
cready ready 0 10f

.control
set num_threads=1
set wr_singlescale
tran 50n 560u
wrdata hold.txt v(vin) v(ready)
.endc
.end
