* model fit: second stage of the drawn core and the window sink, v1, v2, fb and VOUT held,
* pass gate drives 1.6 to 3.0 V; the drives are split over three decks that run side by side

.include core_held.inc

.control
set num_threads=1
set wr_singlescale

* second stage: current into v2 against v1, at each pass gate drive
foreach drive 1.6 1.8 2.1 2.5 3.0
  alter vsg2 dc = $drive
  dc vv1 0 0.9 0.05
  wrdata gain_{$drive}_a.txt i(vsg2) i(vv1)
  dc vv1 0.9 1.5 0.005
  wrdata gain_{$drive}_b.txt i(vsg2) i(vv1)
  dc vv1 1.5 1.8 0.05
  wrdata gain_{$drive}_c.txt i(vsg2) i(vv1)
end

* window sink against its headroom, at the last drive
alter vfb dc = 2.0
dc vvout 0 1.8 0.01
wrdata sink_headroom.txt i(vvout)
.endc
.end
