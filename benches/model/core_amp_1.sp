* model fit: first stage and output window of the drawn core against fb, v1, v2 and VOUT held,
* pass gate drives up to 1.0 V; the drives are split over three decks that run side by side

.include core_held.inc

.control
set num_threads=1
set wr_singlescale
op
print v(ready) > core_amp_op.txt

* first stage and window: current into v1 and out of VOUT against fb, at each pass gate drive
foreach drive 0 0.6 0.8 0.85 0.9 0.95 1.0
  alter vsg2 dc = $drive
  dc vfb 0.4 1.1 0.02
  wrdata amp_{$drive}_a.txt i(vv1) i(vvout)
  dc vfb 1.1 1.35 0.0025
  wrdata amp_{$drive}_b.txt i(vv1) i(vvout)
  dc vfb 1.35 2.0 0.02
  wrdata amp_{$drive}_c.txt i(vv1) i(vvout)
end
.endc
.end
